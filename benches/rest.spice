* rest: armed macro with no strike and no noise, lines and FLAG after a reset
.include ../netlist/jords_core.spice
.include wells.spice

.param vdd=1.8

Vdd VDD 0 {vdd}
Vwell VDDW 0 {vdd}

* armed, with a 3 ns reset from the operating point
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

.save v(vdd) v(flag) v(xcore.ln) v(xcore.lp) i(vdd)

.control
set num_threads=1
tran 100p 30n
meas tran vsup find v(vdd) at=1n

* A failed measure keeps the value set before it.
let ln_low = -1
let lp_high = -1
let flag_high = -1
let iavg = 1
meas tran ln_low min v(xcore.ln) from=10n to=30n
meas tran lp_high max v(xcore.lp) from=10n to=30n
meas tran flag_high max v(flag) from=10n to=30n
meas tran iavg avg i(vdd) from=10n to=30n

* A bias that never started draws leakage alone, and its heads say nothing.
if ln_low >= 0 and lp_high >= 0 and flag_high >= 0 and -iavg > 0.5e-6 and time[length(time) - 1] > 29.999e-9
  let lines_asserted = 0
  let rest_flag = 0
  if ln_low < 0.5*vsup
    let lines_asserted = lines_asserted + 1
  end
  if lp_high > 0.5*vsup
    let lines_asserted = lines_asserted + 1
  end
  if flag_high > 0.5*vsup
    let rest_flag = 1
  end
  print lines_asserted rest_flag
else
  echo "rest run void: a measure failed, the bias is off or the transient stopped"
end
.endc
.end
