* Trip search of the head window benches, included by head_window and
* noise_white: each head's slow-ramp and 300 ps pulse trips at its sense gate and
* the delay from a pulse just over the trip to its line. It sets the shell
* variables trip_ramp_n, trip_pulse_n and line_delay_n (and _p), -1 where void.

.param cinj=0 ramp_n=0 ramp_p=0 pulse_n=0 pulse_p=0
.param ramp_span=480n pulse_start=2n

* Ramp or 300 ps pulse at each sense gate through 100 pF from an ideal source,
* so that the operating point is untouched; zero outside the trip runs.
Vramp_n base_n 0 pwl(0 0 {ramp_span} {ramp_n})
Vpulse_n inj_n base_n pulse(0 {pulse_n} {pulse_start} 10p 10p 300p 1)
Cinj_n xcore.xhead_n.g inj_n {cinj}
Vramp_p base_p 0 pwl(0 0 {ramp_span} {ramp_p})
Vpulse_p inj_p base_p pulse(0 {pulse_p} {pulse_start} 10p 10p 300p 1)
Cinj_p xcore.xhead_p.g inj_p {cinj}

.control
set num_threads=1

* rest of each gate, with every stimulus off
op
let gn_rest = v(xcore.xhead_n.g)
let gp_rest = v(xcore.xhead_p.g)
let vsup = v(vdd)
set gn_rest = "$&gn_rest"
set gp_rest = "$&gp_rest"
set vsup = "$&vsup"

* Slow-ramp trip: G ramps 0.3 V in 480 ns (0.625 mV/ns) and the trip is read
* where the line crosses mid-supply. LN must start high and fall, LP start low
* and rise. Rb carries the ramp into R, which follows G within Rb Cr.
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
  let line_start = -1
  let line_far = -1
  meas tran line_start find v(xcore.l$head) at=1n
  if $versus_p <> 0
    meas tran line_far min v(xcore.ln) from=1n to=480n
  else
    meas tran line_far max v(xcore.lp) from=1n to=480n
  end
  let half = $vsup/2
  set crossed = 0
  if $vsup > 0 and line_start > -1 and line_far > -1 and time[length(time) - 1] > 479.999e-9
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
end
alterparam ramp_n=0
alterparam ramp_p=0

* Pulse trip: the least 300 ps pulse that makes the line cross, by seven
* geometric halvings of 0.5 to 8 times the slow-ramp trip; the figure is G's own
* peak in the run at the upper bound. A last run at 1.1 times that amplitude
* gives the delay from the pulse's onset to the line at mid-supply.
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
  set delay = -1
  if $trip > 0
    let amp = 0.5e-3*$trip
    set amp_lo = "$&amp"
    let amp = 8e-3*$trip
    set amp_hi = "$&amp"
    set step = -2
    while $step < 8
      if $step = -2
        set amp = $amp_hi
      end
      if $step = -1
        set amp = $amp_lo
      end
      if $step >= 0 and $step < 7
        let amp = sqrt($amp_lo*$amp_hi)
        set amp = "$&amp"
      end
      if $step = 7
        let amp = 1.1*$amp_hi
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
      let tline = -1
      let half = $vsup/2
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
          meas tran tline when v(xcore.ln)=$&half fall=1 from=2n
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
          meas tran tline when v(xcore.lp)=$&half rise=1 from=2n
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
      if $step >= 0 and $step < 7
        if $fired = 1
          set amp_hi = $amp
          set peak_hi = "$&peak"
        else
          set amp_lo = $amp
        end
      end
      if $step = 7
        if $fired = 1 and tline > 2e-9
          let delay = (tline - 2e-9)*1e9
          set delay = "$&delay"
        else
          set broken = 1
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
    set line_delay_$head = $delay
  else
    set trip_pulse_$head = -1
    set line_delay_$head = -1
  end
end

* figures of each head
foreach head n p
  strcmp versus_p $head p
  if $versus_p <> 0
    set trip = $trip_ramp_n
    set pulse = $trip_pulse_n
    set delay = $line_delay_n
  else
    set trip = $trip_ramp_p
    set pulse = $trip_pulse_p
    set delay = $line_delay_p
  end
  if $trip > 0
    let trip_ramp_$head = $trip
    print trip_ramp_$head
  else
    echo "ramp run of head_$head void: the line did not cross or a measure failed"
  end
  if $trip > 0 and $pulse > 0 and $delay > 0
    let trip_pulse_$head = $pulse
    let line_delay_$head = $delay
    print trip_pulse_$head line_delay_$head
  else
    echo "pulse search of head_$head void: no bracket, a measure failed or the ramp was void"
  end
end
.endc
