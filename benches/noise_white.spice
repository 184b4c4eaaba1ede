* noise_white: FLAG rises over three seeds of 500 ns of 25 uA RMS white noise on both wells, and each head's trip against its window
.include ../netlist/jords_core.spice
.include wells.spice
.include noise_body.inc

.model noise_pw1 filesource (file="$ROOT/build/noise/white25_pw_1.pwl" amploffset=[0] amplscale=[{scale1*level}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_pw2 filesource (file="$ROOT/build/noise/white25_pw_2.pwl" amploffset=[0] amplscale=[{scale2*level}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_pw3 filesource (file="$ROOT/build/noise/white25_pw_3.pwl" amploffset=[0] amplscale=[{scale3*level}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_nw1 filesource (file="$ROOT/build/noise/white25_nw_1.pwl" amploffset=[0] amplscale=[{scale1*level}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_nw2 filesource (file="$ROOT/build/noise/white25_nw_2.pwl" amploffset=[0] amplscale=[{scale2*level}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_nw3 filesource (file="$ROOT/build/noise/white25_nw_3.pwl" amploffset=[0] amplscale=[{scale3*level}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* Head window stimuli, all off while the records run
.param qpw=0 qnw=0 tr_strike=10p tf_strike=100p

* strikes: into the p-well at 6 ns, out of the n-well at 16 ns
Istrike_pw 0 PW exp(0 {qpw/(tf_strike-tr_strike)} 6n {tr_strike} 6n {tf_strike})
Istrike_nw NW 0 exp(0 {qnw/(tf_strike-tr_strike)} 16n {tr_strike} 16n {tf_strike})

.control
* Excursions are in mV from the quiet rest, upward at G_n and downward at G_p.
set window_broken = 0

* Quiet rest, records off. The bench-side clear is off from here on: a line
* held past the trip would make it pulse RST every 4 ns, in small time steps.
alterparam clear=0
alterparam tsample=1u
alterparam scale1=0
alterparam scale2=0
alterparam scale3=0
reset
op
let gn_rest = v(xcore.xhead_n.g)
let gp_rest = v(xcore.xhead_p.g)
set gn_rest = "$&gn_rest"
set gp_rest = "$&gp_rest"

* largest noise excursions, from the records above
if $runs = 3
  let noise_peak_n = ($gn_top - $gn_rest)*1e3
  let noise_peak_p = ($gp_rest - $gp_bottom)*1e3
  set noise_peak_n = "$&noise_peak_n"
  set noise_peak_p = "$&noise_peak_p"
  print noise_peak_n noise_peak_p
else
  set window_broken = 1
end

* strike peaks: 20 fC on PW, 30 fC out of NW
alterparam qpw=20e-15
alterparam qnw=30e-15
reset
tran 2p 26n 0 5p
let gn_strike = -1e3
let gp_strike = 1e3
meas tran gn_strike max v(xcore.xhead_n.g) from=6n to=16n
meas tran gp_strike min v(xcore.xhead_p.g) from=16n to=26n
if gn_strike > -1e3 and gp_strike < 1e3 and time[length(time) - 1] > 25.999e-9
  let strike_peak_n = (gn_strike - $gn_rest)*1e3
  let strike_peak_p = ($gp_rest - gp_strike)*1e3
  set strike_peak_n = "$&strike_peak_n"
  set strike_peak_p = "$&strike_peak_p"
  print strike_peak_n strike_peak_p
else
  set window_broken = 1
  echo "strike run void: a measure failed or the transient stopped early"
end
alterparam qpw=0
alterparam qnw=0
.endc

* each head's trips, with the bench-side clear and the records still off
.include trip_search.inc

.control
* each head's pulse trip in its window
foreach head n p
  strcmp versus_p $head p
  if $versus_p <> 0
    set pulse = $trip_pulse_n
  else
    set pulse = $trip_pulse_p
  end
  * 0 at the white-noise peak and 1 at the strike's
  if $window_broken = 0 and $pulse > 0
    if $versus_p <> 0
      let window_low = $noise_peak_n
      let window_high = $strike_peak_n
    else
      let window_low = $noise_peak_p
      let window_high = $strike_peak_p
    end
    if window_high > window_low
      let pulse_window_$head = ($pulse - window_low)/(window_high - window_low)
      print pulse_window_$head
    else
      echo "window of head_$head void: the strike peak does not clear the noise peak"
    end
  else
    echo "window of head_$head void: a run above was void"
  end
end
.endc
.end
