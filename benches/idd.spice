* idd: mean analog supply current when armed and idle
.include ../netlist/jords_core.spice
.include wells.spice

.param vdd=1.8

* The wells and the FLAG load sit on their own supplies, so Vdd carries the macro alone.
Vdd VDD 0 {vdd}
Vwell VDDW 0 {vdd}

* The latch is reset first: a failed operating point would leave it metastable.
Vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
Rrst rst_src RST 1k
Ven en_src 0 {vdd}
Ren en_src EN 1k
Vpd pd_src 0 0
Rpd pd_src PD 1k

Xcore VDD 0 PD PW NW RST EN FLAG jords_core
Xpw PW VDDW 0 well_pw
Xnw NW VDDW 0 well_nw
Cflag FLAG 0 20f

.control
set num_threads=1
tran 10p 210n
meas tran iavg avg i(vdd) from=10n to=210n
meas tran vsup find v(vdd) at=1n
let fmax = -1
meas tran fmax max v(flag) from=10n to=210n

* a set latch or a stopped transient is not the idle state
if fmax >= 0 and fmax < vsup/2 and time[length(time) - 1] > 209.999e-9
  let armed_ua = -iavg*1e6
  print armed_ua
else
  echo "idle current void: FLAG set or the transient stopped"
end
.endc
.end
