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
.param cinj=0 ramp_n=0 ramp_p=0 pulse_n=0 pulse_p=0
.param ramp_span=480n pulse_start=2n

* strikes: into the p-well at 6 ns, out of the n-well at 16 ns
Istrike_pw 0 PW exp(0 {qpw/(tf_strike-tr_strike)} 6n {tr_strike} 6n {tf_strike})
Istrike_nw NW 0 exp(0 {qnw/(tf_strike-tr_strike)} 16n {tr_strike} 16n {tf_strike})

* Ramp or 300 ps pulse at each sense gate, through a capacitor from an ideal
* source so that the operating point is untouched. The capacitor is 100 pF in
* the trip runs, against about 0.2 pF at the gate, and zero otherwise. Note that
* during the slow ramp Rb carries G's excursion into R, which follows G within
* Rb Cr, so for a head that compares G with R this trip is not a static one.
Vramp_n base_n 0 pwl(0 0 {ramp_span} {ramp_n})
Vpulse_n inj_n base_n pulse(0 {pulse_n} {pulse_start} 10p 10p 300p 1)
Cinj_n xcore.xhead_n.g inj_n {cinj}
Vramp_p base_p 0 pwl(0 0 {ramp_span} {ramp_p})
Vpulse_p inj_p base_p pulse(0 {pulse_p} {pulse_start} 10p 10p 300p 1)
Cinj_p xcore.xhead_p.g inj_p {cinj}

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

* Static trip: G ramps 0.3 V in 480 ns (0.625 mV/ns, so 1.6 ns of comparator
* delay adds 1 mV) and is read where the line crosses mid-supply. LN must start
* high and fall, LP start low and rise. Every run here ends before the records'
* last point at 501 ns, because a filesource read past it stops the transient.
alterparam cinj=100e-12
foreach head n p
  strcmp versus_p $head p
  if $versus_p <> 0
    alterparam ramp_n=0.3
    alterparam ramp_p=0
    set rest = $gn_rest
  else
    alterparam ramp_n=0
    alterparam ramp_p=-0.3
    set rest = $gp_rest
  end
  reset
  tran 0.1n 480n 0 0.5n
  let vsup = -1
  let line_start = -1
  let line_far = -1
  meas tran vsup find v(vdd) at=1n
  meas tran line_start find v(xcore.l$head) at=1n
  if $versus_p <> 0
    meas tran line_far min v(xcore.ln) from=1n to=480n
  else
    meas tran line_far max v(xcore.lp) from=1n to=480n
  end
  let half = vsup/2
  set crossed = 0
  if vsup > 0 and line_start > -1 and line_far > -1 and time[length(time) - 1] > 479.999e-9
    if $versus_p <> 0 and line_start > half and line_far < half
      set crossed = 1
    end
    if $versus_p = 0 and line_start < half and line_far > half
      set crossed = 1
    end
  end
  set trip = -1
  if $crossed = 1
    let gtrip = -1e3
    if $versus_p <> 0
      meas tran gtrip find v(xcore.xhead_n.g) when v(xcore.ln)=$&half fall=1
      let trip = (gtrip - $rest)*1e3
    else
      meas tran gtrip find v(xcore.xhead_p.g) when v(xcore.lp)=$&half rise=1
      let trip = ($rest - gtrip)*1e3
    end
    if gtrip > -1e3 and trip > 0
      set trip = "$&trip"
    end
  end
  set trip_ramp_$head = $trip
  set vsup = "$&vsup"
end
alterparam ramp_n=0
alterparam ramp_p=0

* Pulse trip: the least 300 ps pulse that makes the line cross, by seven
* geometric halvings of 0.5 to 8 times the static trip. The figure is G's
* own peak in the run at the upper bound.
foreach head n p
  strcmp versus_p $head p
  if $versus_p <> 0
    set trip = $trip_ramp_n
    set rest = $gn_rest
  else
    set trip = $trip_ramp_p
    set rest = $gp_rest
  end
  set broken = 0
  set peak_hi = -1
  if $trip > 0
    let amp = 0.5e-3*$trip
    set amp_lo = "$&amp"
    let amp = 8e-3*$trip
    set amp_hi = "$&amp"
    set step = -2
    while $step < 7
      if $step = -2
        set amp = $amp_hi
      end
      if $step = -1
        set amp = $amp_lo
      end
      if $step >= 0
        let amp = sqrt($amp_lo*$amp_hi)
        set amp = "$&amp"
      end
      if $versus_p <> 0
        alterparam pulse_n=$amp
      else
        alterparam pulse_p=-$amp
      end
      reset
      tran 1p 12n 0 10p
      let line_before = -1
      let line_far = -1
      let gpeak = -1e3
      set idle = 0
      set fired = 0
      meas tran line_before find v(xcore.l$head) at=1.9n
      if $versus_p <> 0
        meas tran line_far min v(xcore.ln) from=2n to=12n
        meas tran gpeak max v(xcore.xhead_n.g) from=2n to=2.32n
        let peak = (gpeak - $rest)*1e3
        if line_before > $vsup/2
          set idle = 1
        end
        if line_far > -1 and line_far < $vsup/2
          set fired = 1
        end
      else
        meas tran line_far max v(xcore.lp) from=2n to=12n
        let gpeak = 1e3
        meas tran gpeak min v(xcore.xhead_p.g) from=2n to=2.32n
        let peak = ($rest - gpeak)*1e3
        if line_before > -1 and line_before < $vsup/2
          set idle = 1
        end
        if line_far > $vsup/2
          set fired = 1
        end
      end
      if $idle = 0 or abs(gpeak) = 1e3 or line_far = -1 or time[length(time) - 1] < 11.999e-9
        set broken = 1
      end
      if $step = -2
        if $fired = 0
          set broken = 1
        end
        set peak_hi = "$&peak"
      end
      if $step = -1 and $fired = 1
        set broken = 1
      end
      if $step >= 0
        if $fired = 1
          set amp_hi = $amp
          set peak_hi = "$&peak"
        else
          set amp_lo = $amp
        end
      end
      let step = $step + 1
      set step = "$&step"
    end
    alterparam pulse_n=0
    alterparam pulse_p=0
  else
    set broken = 1
  end
  if $broken = 0
    set trip_pulse_$head = $peak_hi
  else
    set trip_pulse_$head = -1
  end
end

* figures of each head
foreach head n p
  strcmp versus_p $head p
  if $versus_p <> 0
    set trip = $trip_ramp_n
    set pulse = $trip_pulse_n
  else
    set trip = $trip_ramp_p
    set pulse = $trip_pulse_p
  end
  if $trip > 0
    let trip_ramp_$head = $trip
    print trip_ramp_$head
  else
    echo "ramp run of head_$head void: the line did not cross or a measure failed"
  end
  if $trip > 0 and $pulse > 0
    let trip_pulse_$head = $pulse
    print trip_pulse_$head
  else
    echo "pulse search of head_$head void: no bracket, a measure failed or the ramp was void"
  end

  * where the pulse trip sits in the window, 0 at the white-noise peak and 1 at the strike's
  if $window_broken = 0 and $trip > 0 and $pulse > 0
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
