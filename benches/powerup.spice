* powerup: supply ramp with PD high, PD released after the minimum PD-high time, strike just after READY
.include ../netlist/jords_core.spice
.include wells.spice

.param vdd=1.8
.param tramp=1u tpdhigh=15u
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
.option method=gear maxord=1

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

.control
set num_threads=1
tran 1n 16.02u 0 1n
meas tran vsup find v(vdd) at=2u
let half = vsup/2
let high = 0.9*vsup
let failures = 0

* no FLAG before the strike's onset at 16.013 us, FLAG within 2 ns of it
let early = -1
let tflag = -1
meas tran early max v(flag) from=1u to=16.013u
meas tran tflag when v(flag)=$&high rise=1 from=16.013u
if early < 0 or early > half
  echo "FLAG before the strike"
  let failures = failures + 1
end
if tflag < 0
  echo "strike missed after power-up"
  let failures = failures + 1
else
  if tflag - 16.013e-6 > 2e-9
    echo "strike late after power-up"
    let failures = failures + 1
  end
end
if time[length(time) - 1] < 16.0199e-6
  echo "power-up run void: the transient stopped early"
else
  print failures
end
.endc
.end
