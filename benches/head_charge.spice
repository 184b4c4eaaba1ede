* head_charge: swing of head_n's node X for a strike and for a noise peak
.include ../netlist/jords_core.spice
.include wells.spice

.param vdd=1.8
.param qstrike=20f ipeak=0
.param tr_strike=10p tf_strike=100p

Vdd VDD 0 {vdd}
Vwell VDDW 0 {vdd}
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

Istrike 0 PW exp(0 {qstrike/(tf_strike-tr_strike)} 6n {tr_strike} 6n {tf_strike})

* A 4.5 sigma white-noise peak is taken as two consecutive 50 ps samples at
* 4.5 times 25 uA, with the generator's 5 ps ramps.
Ipeak 0 PW pwl(0 0 6n 0 6.005n {ipeak} 6.1n {ipeak} 6.105n 0)

* Slow ramp at the sense gate for the comparator's static trip, through 100 pF
* from an ideal source in that run alone, so that the other runs see no load.
.param cinj=0 ramp=0 ramp_span=200n
Vramp ramp_src 0 pwl(0 0 10n 0 {10n + ramp_span} {ramp})
Cinj xcore.xhead_n.g ramp_src {cinj}

.control
set num_threads=1

* Results are carried in shell variables, since each analysis starts a new plot.

* Comparator trip: X where the comparator output crosses mid-supply while G
* ramps 0.3 V in 200 ns. A fast strike would read X already past the trip,
* since Y lags X.
alterparam qstrike=0
alterparam cinj=100p
alterparam ramp=0.3
reset
tran 0.1n 210n 0 0.2n
meas tran vsup find v(vdd) at=1n
let half = vsup/2
let x0 = -1
let xtrip = -1
meas tran x0 find v(xcore.xhead_n.x) at=9n
meas tran xtrip find v(xcore.xhead_n.x) when v(xcore.xhead_n.y)=$&half rise=1
set x0 = "$&x0"
set xtrip = "$&xtrip"
set ramp_ended = 1
if time[length(time) - 1] < 209.999e-9
  set ramp_ended = 0
end
alterparam cinj=0
alterparam ramp=0

* 20 fC strike
alterparam qstrike=20f
reset
tran 2p 9n
let xmin_strike = 1e3
meas tran xmin_strike min v(xcore.xhead_n.x) from=6n to=9n
set xmin_strike = "$&xmin_strike"
set strike_ended = 1
if time[length(time) - 1] < 8.999e-9
  set strike_ended = 0
end

* noise peak, no strike
alterparam qstrike=0
alterparam ipeak=112.5u
reset
tran 2p 9n
let xmin_noise = 1e3
meas tran xmin_noise min v(xcore.xhead_n.x) from=6n to=9n

if $ramp_ended = 0 or $xtrip < 0 or $x0 - $xtrip <= 0
  echo "trip run void: the comparator did not switch or the transient stopped early"
else
  let qx_strike_ratio = ($x0 - $xmin_strike)/($x0 - $xtrip)
  let qx_noise_ratio = ($x0 - xmin_noise)/($x0 - $xtrip)
  if $strike_ended = 1 and $xmin_strike < 1e3
    print qx_strike_ratio
  else
    echo "strike run void: a measure failed or the transient stopped early"
  end
  if time[length(time) - 1] > 8.999e-9 and xmin_noise < 1e3
    print qx_noise_ratio
  else
    echo "noise run void: a measure failed or the transient stopped early"
  end
end
.endc
.end
