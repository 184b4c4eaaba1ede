* Shared body of strike_pw and strike_nw: supplies, control pins, macro, wells
* and the bisection. The including deck defines the strike source Istrike and
* the parameter qstrike, whose first value is the charge of the delay run.

* supplies (the well loads have their own so that VDD carries only the macro)
Vdd VDD 0 {vdd}
Vwell VDDW 0 {vdd}

* control: reset released at 3 ns, armed, through a 1 kohm source
Vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
Rrst rst_src RST 1k
Ven en_src 0 {vdd}
Ren en_src EN 1k
Vpd pd_src 0 0
Rpd pd_src PD 1k

* macro, wells and FLAG load
Xcore VDD 0 PD PW NW RST EN FLAG jords_core
Xpw PW VDDW 0 well_pw
Xnw NW VDDW 0 well_nw
Cflag FLAG 0 20f

.control
set num_threads=1

* Bookkeeping lives in shell variables: vectors made by let belong to the
* plot of the last analysis and vanish with the next one.
set broken = 0

* delay at the deck's charge, strike onset to FLAG at 90 % of VDD: the first
* run, before any alterparam
tran 2p 9n 0 10p
meas tran vsup find v(vdd) at=1n
let thr = 0.9*vsup
let tflag = -1
meas tran tflag when v(flag)=$&thr rise=1 from=5.9n
set tflag = "$&tflag"
let rnow_n = -1
let rnow_p = -1
meas tran rnow_n find v(xcore.xhead_n.r) at=5.5n
meas tran rnow_p find v(xcore.xhead_p.r) at=5.5n
set rref_n = "$&rnow_n"
set rref_p = "$&rnow_p"
if rnow_n < 0 or rnow_p < 0.1
  set broken = 1
end

* bracket: the top of the range must set FLAG and the bottom must not
alterparam qstrike=40e-15
reset
tran 2p 9n 0 10p
let fmax = -1
meas tran fmax max v(flag) from=5.9n to=9n
meas tran vsup find v(vdd) at=1n
let vhalf = vsup/2
set vhalf = "$&vhalf"
set vsup = "$&vsup"
* a transient that stopped early reads as no flag, so it voids the search
if fmax < $vhalf or time[length(time) - 1] < 8.999e-9
  set broken = 1
end
alterparam qstrike=4e-15
reset
tran 2p 9n 0 10p
let fmax = -1
meas tran fmax max v(flag) from=5.9n to=9n
if fmax < 0 or fmax > $vhalf or time[length(time) - 1] < 8.999e-9
  set broken = 1
end

* Seven halvings of 4 to 40 fC. Both heads' replica gates are read before each
* strike and must keep their values of the first run, so that every run judges
* the same mismatch sample.
set qlo = 4e-15
set qhi = 40e-15
set steps = 0
while $steps < 7
  let qmid = ($qlo + $qhi)/2
  set qmid = "$&qmid"
  alterparam qstrike=$qmid
  reset
  tran 2p 9n 0 10p
  let fmax = -1
  let rnow_n = -1
  let rnow_p = -1
  meas tran fmax max v(flag) from=5.9n to=9n
  meas tran rnow_n find v(xcore.xhead_n.r) at=5.5n
  meas tran rnow_p find v(xcore.xhead_p.r) at=5.5n
  if fmax < 0 or rnow_n < 0 or rnow_p < 0.1 or time[length(time) - 1] < 8.999e-9
    set broken = 1
  end
  if abs(rnow_n - $rref_n) > 1e-5 or abs(rnow_p - $rref_p) > 1e-5
    set broken = 1
  end
  if fmax > $vhalf
    set qhi = $qmid
  else
    set qlo = $qmid
  end
  let steps = $steps + 1
  set steps = "$&steps"
end

if $broken = 0
  let qmin_fc = $qhi*1e15
  print qmin_fc
  if $tflag > 0
    let flag_delay_ns = ($tflag - 6e-9)*1e9
    print flag_delay_ns
  end
else
  echo "bisection void: a measure failed, the bracket did not hold or the sample moved"
end
.endc
