* head_ac: coupling and high-pass corner from the p-well to head_n's sense gate
.include ../netlist/jords_core.spice
.include wells.spice

.param vdd=1.8

Vdd VDD 0 {vdd}
Vwell VDDW 0 {vdd}
Vrst rst_src 0 0
Rrst rst_src RST 1k
Ven en_src 0 {vdd}
Ren en_src EN 1k
Vpd pd_src 0 0
Rpd pd_src PD 1k

Xcore VDD 0 PD PW NW RST EN FLAG jords_core
Xpw PW VDDW 0 well_pw
Xnw NW VDDW 0 well_nw
Cflag FLAG 0 20f

* small-signal current into the p-well
Iac 0 PW dc 0 ac 1u

.control
set num_threads=1
ac dec 40 1meg 10g
let ratio = mag(v(xcore.xhead_n.g))/mag(v(pw))
meas ac coupling find ratio at=1g

* The corner is taken against the plateau above 1 GHz, which 1 GHz has not quite reached.
meas ac plateau max ratio from=1g to=10g
let hp_level = 0.7071*plateau
meas ac fhp when ratio=$&hp_level rise=1
let hp_corner_mhz = fhp/1e6
print coupling hp_corner_mhz
.endc
.end
