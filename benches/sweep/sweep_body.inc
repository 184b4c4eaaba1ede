* Shared body of the co-sizing decks. The including deck sets the parameter
* lshunt and the shell variable shunt_length to the same Nh1 length in um, and
* the shell variable loads to its list of well scales.

* Paths are written from the repository root two levels up, so they resolve the
* same from this folder and from the run folder build/sweep.
.include ../../build/sweep/kit.spice
.include ../../netlist/jords_core.spice
.include ../../benches/wells.spice

.options method=gear maxord=2
.temp 27

.param vdd=1.8 wscale=1
.param qstrike=0 tr_strike=10p tf_strike=100p
.param nscale_white=0 nscale_lp=0 tsample=1u

* supplies (the well loads have their own so that VDD carries only the macro)
Vdd VDD 0 {vdd}
Vwell VDDW 0 {vdd}

* control: reset released at 0.2 ns, armed, through a 1 kohm source
Vrst rst_src 0 pwl(0 {vdd} 0.15n {vdd} 0.2n 0)
Rrst rst_src RST 1k
Ven en_src 0 {vdd}
Ren en_src EN 1k
Vpd pd_src 0 0
Rpd pd_src PD 1k

* macro, wells and FLAG load
Xcore VDD 0 PD PW NW RST EN FLAG jords_core
Xpw PW VDDW 0 well_pw wscale={wscale}
Xnw NW VDDW 0 well_nw wscale={wscale}
Cflag FLAG 0 20f

* small-signal probe of the p-well, 1 A so that v(pw) reads the impedance
Iprobe 0 PW dc 0 ac 1

* lone copy of Nh1 with its drain held at 0 V, PW's idle level
Xshunt_probe shunt_drain VDD 0 nh1_probe
Vshunt_probe shunt_drain 0 dc 0 ac 1

* double-exponential strike into the p-well at 6 ns
Istrike 0 PW exp(0 {qstrike/(tf_strike-tr_strike)} 6n {tr_strike} 6n {tf_strike})

* Noise records of 1 uA RMS and 200 ns, one seed a well, scaled in uA. The
* filesource sets no breakpoints, so the sawtooth on a spare node puts one at
* every 50 ps sample; runs without noise move it out of their span.
.model white_pw filesource (file="../../build/sweep/noise/white_pw.pwl" amploffset=[0] amplscale=[{nscale_white}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model white_nw filesource (file="../../build/sweep/noise/white_nw.pwl" amploffset=[0] amplscale=[{nscale_white}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model lp_pw filesource (file="../../build/sweep/noise/lp_pw.pwl" amploffset=[0] amplscale=[{nscale_lp}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model lp_nw filesource (file="../../build/sweep/noise/lp_nw.pwl" amploffset=[0] amplscale=[{nscale_lp}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
a_white_pw [%id(0 PW)] white_pw
a_white_nw [%id(0 NW)] white_nw
a_lp_pw [%id(0 PW)] lp_pw
a_lp_nw [%id(0 NW)] lp_nw
Vsamples samples 0 pwl(0 0 {tsample} 1) r=0
Rsamples samples 0 1k

.save v(flag) v(vdd) v(pw) i(vshunt_probe)

.control
set num_threads=1

foreach load $loads
  alterparam lshunt=$shunt_length
  alterparam wscale=$load
  alterparam qstrike=0
  alterparam nscale_white=0
  alterparam nscale_lp=0
  alterparam tsample=1u
  set void = 0

  * R of Nh1 from its copy at the operating point, 10 kHz, and C at PW at
  * 1 GHz, above the sense gate's high-pass, so that Cc counts in series with
  * the gate as a strike sees it. R at PW itself moves by up to 8 percent with
  * the well load, because the kit's junction diodes conduct near 0 V.
  set r_ohm = -1
  set c_ff = -1
  reset
  ac lin 1 10k 10k
  let r_nh1 = -1
  let r_nh1 = -1/real(i(vshunt_probe))
  set r_ohm = "$&r_nh1"
  ac lin 1 1g 1g
  let c_pw = -1
  let c_pw = imag(1/v(pw))/(2*pi*real(frequency))*1e15
  set c_ff = "$&c_pw"
  if $r_ohm <= 0 or $c_ff <= 0
    set void = 1
  end
  let tau = $r_ohm*$c_ff*1e-3
  set tau_ps = "$&tau"

  * Least strike: 40 fC must set FLAG and 4 fC must not, then seven halvings.
  * A transient that stopped early reads as no flag, so it voids the point.
  set q_low = 4
  set q_high = 40
  set q_bound = 0
  foreach charge 40 4 halve halve halve halve halve halve halve
    strcmp fixed $charge halve
    if $fixed <> 0
      set q_try = $charge
    else
      let middle = ($q_low + $q_high)/2
      set q_try = "$&middle"
    end
    if $void = 0 and $q_bound = 0
      let charge_c = $q_try*1e-15
      set charge_c = "$&charge_c"
      alterparam qstrike=$charge_c
      reset
      tran 2p 9n 0 10p
      let vsup = -1
      let fmax = -1
      let fbefore = -1
      meas tran vsup find v(vdd) at=1n
      meas tran fbefore max v(flag) from=0.3n to=5.9n
      meas tran fmax max v(flag) from=5.9n to=9n
      if vsup < 0 or fmax < 0 or fbefore < 0 or time[length(time) - 1] < 8.999e-9
        set void = 1
      end
      if fbefore > vsup/2
        set void = 1
      end
      let hit = fmax gt vsup/2
      if $fixed <> 0
        if $charge = 40 and hit = 0
          set q_bound = 1
        end
        if $charge = 4 and hit = 1
          set q_bound = -1
        end
      else
        if hit = 1
          set q_high = $q_try
        else
          set q_low = $q_try
        end
      end
    end
  end
  alterparam qstrike=0
  set qmin_fc = $q_high
  if $q_bound = -1
    set qmin_fc = $q_low
  end

  * Least noise: the same RMS on both wells, bisected geometrically on FLAG
  * over 10 to 80 uA (white, 5 steps) and 1 to 32 uA (low-passed, 7 steps).
  * A search in which FLAG never rose gives the largest RMS tried with bound 1
  * (the threshold is above it), one in which FLAG always rose the least RMS
  * tried with bound -1 (at or below it), and bound 0 is a threshold inside.
  alterparam tsample=50p
  foreach kind white lp
    strcmp is_white $kind white
    if $is_white = 0
      set n_low = 10
      set n_high = 80
      set n_steps = 5
    else
      set n_low = 1
      set n_high = 32
      set n_steps = 7
    end
    set hits = 0
    set misses = 0
    set step = 0
    while $step < $n_steps
      let middle = sqrt($n_low*$n_high)
      set n_try = "$&middle"
      if $void = 0
        if $is_white = 0
          alterparam nscale_white=$n_try
        else
          alterparam nscale_lp=$n_try
        end
        reset
        tran 50p 199.5n
        let vsup = -1
        let fmax = -1
        let fbefore = -1
        meas tran vsup find v(vdd) at=0.1n
        meas tran fbefore max v(flag) from=0.2n to=0.3n
        meas tran fmax max v(flag) from=0.3n to=199.5n
        if vsup < 0 or fmax < 0 or fbefore < 0 or time[length(time) - 1] < 199.499e-9
          set void = 1
        end
        if fbefore > vsup/2
          set void = 1
        end
        if fmax > vsup/2
          set n_high = $n_try
          let hits = $hits + 1
          set hits = "$&hits"
        else
          set n_low = $n_try
          let misses = $misses + 1
          set misses = "$&misses"
        end
      end
      let step = $step + 1
      set step = "$&step"
    end
    set bound = 0
    set least = $n_high
    if $hits = 0
      set bound = 1
      set least = $n_low
    end
    if $misses = 0
      set bound = -1
    end
    if $is_white = 0
      set white_ua = $least
      set white_bound = $bound
      alterparam nscale_white=0
    else
      set lp_ua = $least
      set lp_bound = $bound
      alterparam nscale_lp=0
    end
  end

  echo "SWEEP length_um=$shunt_length well_scale=$load r_ohm=$r_ohm c_ff=$c_ff tau_ps=$tau_ps qmin_fc=$qmin_fc qmin_bound=$q_bound white_ua=$white_ua white_bound=$white_bound lp_ua=$lp_ua lp_bound=$lp_bound void=$void"
end
echo "SWEEP END"
.endc
