* pd_clamp: well offsets in power-down with 10 uA of DC well current
.include ../netlist/jords_core.spice
.include wells.spice

.param vdd=1.8
.param iwell=10u

Vdd VDD 0 {vdd}
Vwell VDDW 0 {vdd}

* power-down, tail held in reset, FLAG masked
Vpd pd_src 0 {vdd}
Rpd pd_src PD 1k
Vrst rst_src 0 {vdd}
Rrst rst_src RST 1k
Ven en_src 0 0
Ren en_src EN 1k

Xcore VDD 0 PD PW NW RST EN FLAG jords_core
Xpw PW VDDW 0 well_pw
Xnw NW VDDW 0 well_nw
Cflag FLAG 0 20f

* DC well current: into the p-well, out of the n-well
Ipw 0 PW {iwell}
Inw NW 0 {iwell}

.control
set num_threads=1
op
let pw_offset_mv = v(pw)*1e3
let nw_offset_mv = (v(vdd) - v(nw))*1e3
print pw_offset_mv nw_offset_mv
.endc
.end
