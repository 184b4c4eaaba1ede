* Shared body of the noise benches: macro, wells, control, bench-side clear and
* six noise sources. The including deck defines the models noise_pw1..3 and noise_nw1..3.

.param vdd=1.8
.param scale1=1 scale2=0 scale3=0 clear=1 tsample=50p
* level scales every record, for the margin runs of make margins
.param level=1

Vdd VDD 0 {vdd}
Vwell VDDW 0 {vdd}

* Reset is released at 0.2 ns, inside the first noise sample, so the whole
* 500 ns record is judged.
Vrst rst_start 0 pwl(0 {vdd} 0.15n {vdd} 0.2n 0)
Brst rst_src 0 v = max(v(rst_start), v(rst_clear))
Rrst rst_src RST 1k
Ven en_src 0 {vdd}
Ren en_src EN 1k
Vpd pd_src 0 0
Rpd pd_src PD 1k

Xcore VDD 0 PD PW NW RST EN FLAG jords_core
Xpw PW VDDW 0 well_pw
Xnw NW VDDW 0 well_nw
Cflag FLAG 0 20f

* Bench-side clear: RST is pulsed about 2 ns after each FLAG rise and falls
* about 2 ns after FLAG does, so that a later event can set FLAG again within
* the record. The delay is an RC on a copy of FLAG, which leaves FLAG's load
* alone. It is analog: with an XSPICE delay the stand-in bench hung as the clear rose.
Eclear_copy flag_copy 0 FLAG 0 1
Rclear_delay flag_copy flag_late 100k
Cclear_delay flag_late 0 29f
Bclear rst_clear 0 v = {clear*vdd}*0.5*(1 + tanh((v(flag_late) - {vdd}/2)/20m))*0.5*(1 - tanh((v(cleared) - 30m)/2m))

* The clear gives up once its pulses have charged Ccleared to 30 mV, about 80
* pulses in a record in the whole run of c366127. A head whose line stays
* asserted would otherwise set FLAG every few nanoseconds for the rest of the
* record. Any count above zero still fails its row.
Bcleared 0 cleared i = 1u*0.5*(1 + tanh((v(rst_clear) - {vdd}/2)/20m))
Ccleared cleared 0 1p
Rcleared cleared 0 1T

* The filesource model sets no breakpoints. This sawtooth on a spare node puts
* one at the start of every 50 ps noise sample, so the transient can take long
* steps inside a sample without stepping across its corners (as in the wake
* bench, doc/design_notes.md, "Wake run time"). Runs without records move it
* out of their span (tsample 1 us), since its breakpoints cost them time points.
Vsamples samples 0 pwl(0 0 {tsample} 1) r=0
Rsamples samples 0 1k

* one seed pair at a time: the other scales are zero
a_pw1 [%id(0 PW)] noise_pw1
a_pw2 [%id(0 PW)] noise_pw2
a_pw3 [%id(0 PW)] noise_pw3
a_nw1 [%id(0 NW)] noise_nw1
a_nw2 [%id(0 NW)] noise_nw2
a_nw3 [%id(0 NW)] noise_nw3

.save v(flag) v(vdd) v(xcore.ln) v(xcore.lp)
.save v(xcore.xhead_n.g) v(xcore.xhead_p.g) v(xcore.xhead_n.r) v(xcore.xhead_p.r)

.control
set num_threads=1
set false_flags = 0
set runs = 0

* Largest excursions of the sense gates, kept for benches that judge the head
set gn_top = -1e3
set gp_bottom = 1e3

foreach seed 1 2 3
  alterparam scale1=0
  alterparam scale2=0
  alterparam scale3=0
  alterparam scale$seed=1
  reset
  tran 50p 500n
  let vsup = -1
  let gn_max = -1e3
  let gp_min = 1e3
  meas tran vsup find v(vdd) at=0.1n
  meas tran gn_max max v(xcore.xhead_n.g) from=0 to=500n
  meas tran gp_min min v(xcore.xhead_p.g) from=0 to=500n

  * FLAG rises, with FLAG already high at the first point counted as one
  let high = v(flag) gt (vsup/2)
  let count = length(high)
  let steps = high[1,count - 1] - high[0,count - 2]
  let ups = steps gt 0
  let rises = high[0] + floor(mean(ups)*(count - 1) + 0.5)

  if vsup > 0 and gn_max > -1e3 and gp_min < 1e3 and time[length(time) - 1] > 499.999e-9
    let runs = $runs + 1
    set runs = "$&runs"
    let false_flags = $false_flags + rises
    set false_flags = "$&false_flags"
    if gn_max > $gn_top
      set gn_top = "$&gn_max"
    end
    if gp_min < $gp_bottom
      set gp_bottom = "$&gp_min"
    end
  end
end
if $runs = 3
  let false_flags = $false_flags
  print false_flags
else
  echo "noise record void: a measure failed"
end
.endc
