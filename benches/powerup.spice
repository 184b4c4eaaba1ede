* powerup: supply ramp with PD high, PD released after the minimum PD-high time, strike just after READY
.include ../netlist/jords_core.spice
.include wells.spice

.param vdd=1.8
.param tramp=1u tpdhigh=9u
.param tpd={tramp + tpdhigh}
.param tready={tpd + 12n}
.param tstrike={tready + 1n}
.param tr_strike=10p tf_strike=100p

* The well loads' supply ramps after the macro's. Ramped together, NW lags VDD
* until the shunt turns on, the kit's p+ diodes at VDDW go forward, their charge
* steps and the transient stops at ss_cold.
Vdd VDD 0 pwl(0 0 {tramp} {vdd})
Vwell VDDW 0 pwl(0 0 {tramp} 0 {2*tramp} {vdd})

* PD follows the supply until it is released. RST and EN stand in for the
* sequencer at its slowest wake-up: READY three edges (12 ns) after PD falls.
Vpd pd_src 0 pwl(0 0 {tramp} {vdd} {tpd} {vdd} {tpd + 50p} 0)
Rpd pd_src PD 1k
Vrst rst_src 0 pwl(0 0 {tramp} {vdd} {tready} {vdd} {tready + 50p} 0)
Rrst rst_src RST 1k
Ven en_src 0 pwl(0 0 {tready} 0 {tready + 50p} {vdd})
Ren en_src EN 1k

* This bench alone integrates with backward Euler (first-order Gear). While
* VDD ramps, PW and NW float until the clamps turn on and the kit's well diodes
* go a little forward; their charge steps near 0.1 V (doc/design_notes.md, "Well
* diode steps its charge at 0.1 V"), and second-order Gear stopped at ss_cold
* with "timestep too small" on PW. The heap overflow of first-order Gear was
* seen only in decks with XSPICE bridges, and this deck has none.
* gmin is lowered from 1e-12 to 1e-15: with the svt cascode in head_p the
* ff_cold run stopped at 179 ns of the ramp with "timestep too small" on PW.
.option method=gear maxord=1 gmin=1e-15

Xcore VDD 0 PD PW NW RST EN FLAG jords_core
Xpw PW VDDW 0 well_pw
Xnw NW VDDW 0 well_nw
Cflag FLAG 0 20f

Ipw 0 PW exp(0 {20f/(tf_strike-tr_strike)} {tstrike} {tr_strike} {tstrike} {tf_strike})

* The long settling runs at up to 1 ns a step. This pulse train puts a
* breakpoint every 2.5 ps from just before READY, so the wake-up and the strike
* are resolved.
Vstep step 0 pulse(0 1 {tready - 0.5n} 2.5p 2.5p 2.5p 10p)
Rstep step 0 1k

* the bench's times, read back by the control block
Vt_ramp t_ramp 0 {tramp}
Vt_pd t_pd 0 {tpd}
Vt_strike t_strike 0 {tstrike}

.control
set num_threads=1
op
let stop = v(t_strike) + 7n
set stop = "$&stop"
tran 1n $stop 0 1n
meas tran vsup find v(vdd) at=2u
let tramp = v(t_ramp)[0]
let tpd = v(t_pd)[0]
let tstrike = v(t_strike)[0]
let half = vsup/2
let high = 0.9*vsup
let failures = 0

* no FLAG before the strike's onset, FLAG within 2 ns of it
let early = -1
let tflag = -1
meas tran early max v(flag) from=1u to=$&tstrike
meas tran tflag when v(flag)=$&high rise=1 from=$&tstrike
if early < 0 or early > half
  echo "FLAG before the strike"
  let failures = failures + 1
end
if tflag < 0
  echo "strike missed after power-up"
  let failures = failures + 1
else
  if tflag - tstrike > 2e-9
    echo "strike late after power-up"
    let failures = failures + 1
  end
end
if time[length(time) - 1] < $stop - 1e-12
  echo "power-up run void: the transient stopped early"
else
  print failures
end

* Replica nodes when PD falls: the last time each left a 2 mV band around its
* value then, from VDD valid. A node still drifting by 1 mV over the last
* microsecond has not settled, and leaves the figure unprinted.
let t_early = tpd - 1u
let rn_pd = -1
let rp_pd = -1
let rn_early = -1
let rp_early = -1
meas tran rn_pd find v(xcore.xhead_n.r) at=$&tpd
meas tran rp_pd find v(xcore.xhead_p.r) at=$&tpd
meas tran rn_early find v(xcore.xhead_n.r) at=$&t_early
meas tran rp_early find v(xcore.xhead_p.r) at=$&t_early
let drift = max(abs(rn_pd - rn_early), abs(rp_pd - rp_early))
let off_n = abs(v(xcore.xhead_n.r) - rn_pd)
let off_p = abs(v(xcore.xhead_p.r) - rp_pd)
let tn = -1
let tp = -1
meas tran tn when off_n=2m cross=LAST from=0 to=$&tpd
meas tran tp when off_p=2m cross=LAST from=0 to=$&tpd
if rn_pd > 0 and rp_pd > 0 and drift < 1m and tn > 0 and tp > 0
  let replica_n_us = (tn - tramp)*1e6
  let replica_p_us = (tp - tramp)*1e6
  let replica_settle_us = max(replica_n_us, replica_p_us)
  print replica_n_us replica_p_us replica_settle_us
else
  echo "replica settling void: a node was still moving when PD fell, or a measure failed"
end
.endc
.end
