* head_window: each head's slow-ramp and 300 ps pulse trips at its sense gate and its line delay
.include ../netlist/jords_core.spice
.include wells.spice

.param vdd=1.8

Vdd VDD 0 {vdd}
Vwell VDDW 0 {vdd}

* reset released at 0.2 ns, armed
Vrst rst_src 0 pwl(0 {vdd} 0.15n {vdd} 0.2n 0)
Rrst rst_src RST 1k
Ven en_src 0 {vdd}
Ren en_src EN 1k
Vpd pd_src 0 0
Rpd pd_src PD 1k

Xcore VDD 0 PD PW NW RST EN FLAG jords_core
Xpw PW VDDW 0 well_pw
Xnw NW VDDW 0 well_nw
Cflag FLAG 0 20f

.save v(vdd) v(xcore.ln) v(xcore.lp) v(xcore.xhead_n.g) v(xcore.xhead_p.g)

.include trip_search.inc
.end
