# Design failures met in the first cut

Each note gives what failed, why, and what was changed. Figures are from the schematic at tt unless a corner is named, taken from `signoff sim` and whole `signoff run signoff/jords.toml` runs, or, while the heads were being sized, from plain ngspice runs of the macro at one corner outside the sign-off tool.

## Common-source sense starved of charge

The head was first built as the plan draws it: Nh2 biased just below turn-on by the replica, loaded by a current source of k times I0 at node X, with X driving an inverter. A 20 fC strike moved X by only 0.1 to 0.2 V with I0 up to 0.6 uA. The sense devices run at about 41 mV per e-fold in this kit, not 26, so a 100 mV gate step raises the current about tenfold, and the sense drains and the inverter's gate put 5 to 10 fF on X. We cascoded the sense so its drains stay off X, made the comparator a single pfet against a sink, and raised I0 to 0.7 uA. A common-gate pfet sense was also tried, since a source-driven device should see 1/Vt, but with its body at VDD the pfet showed 46 mV per e-fold and gave nothing extra.

## Low-threshold comparator on at ff_hot

With a pfet_01v8_lvt comparator in head_n, FLAG was set at the operating point at ff_hot (1.98 V, 125 C). X rests 90 mV below VDD, and the lvt pfet carried 0.7 uA there, more than the comparator's sink. The comparators are now pfet_01v8 and nfet_01v8, at a cost of about 1 fC in sensitivity.

## head_p tripped by a mismatch sample

A mismatch sample at tt drew 56 uA from VDD, with LP held high against the keeper. head_p's X load was set only 5 percent above the sense current to gain sensitivity, so the sample's mismatch turned it below. Both heads now load X with about twice the sense current, and X rests within 80 mV of its rail.

## Line held for 50 ns after a strike

The comparator's node Y is discharged only by its sink, which first was a few tens of nA, so LN stayed low for 50 ns and a read-clear 10 ns after the strike set FLAG again as RST fell. The sink is now one replica unit, which releases LN about 20 ns after the strike. The main bench reads the flag 30 ns after each strike.

## Bisection state lost between analyses

In the strike and charge benches, vectors made with `let` before a `tran` were gone after it, because each analysis makes a new plot and `let` writes into the current one. The bookkeeping now lives in shell variables (`set`), which outlast the plots.

## Strike skipped by a long transient

In the power-up bench the 20 fC strike gave 1 mV on PW. With a 1 ns step limit over 16 us, ngspice sets no breakpoint for an EXP source and stepped over the 100 ps pulse. A pulse source on a spare node now puts a breakpoint every 2.5 ps from just before READY.

## Timestep too small in long runs

Six of ten wake runs and three noise runs stopped with "timestep too small" on the well diodes or VDDW, at a clock's falling edge or at the very end of a noise record. The end of the record is fixed in the generator: each noise file closes with a 5 ps ramp to zero and 1 ns of zero, so the transient never reads past the record. The clock-edge stops had another cause, below ("Noise without breakpoints beside the co-simulation"). For a while every run integrated with first-order Gear to get past them, which led to the heap overflow below; runs now use second-order Gear.

## Heap overflow under first-order Gear

With `method=gear maxord=1` the main bench at tt aborted with "corrupted size vs. prev_size" in every run by hand, and in CI with exit codes -11 and -6; earlier whole runs lost wake runs to a fault in malloc. Under valgrind, ngspice 45 writes past the end of a state vector at the first time point of the transient, in the main thread, not in the Icarus thread. A likely cause, inferred from the report and not checked in ngspice's source: the state vectors are sized for the devices, then grown when the XSPICE bridges add their states, and with maxord=1 one vector that the transient still fills at its first point is not grown. The strike and noise benches have no bridge. With maxord=2 the same deck runs clean under valgrind. Fix: second-order Gear for every run (signoff/jords.toml); the project keeps no workaround in ngspice.

## Noise without breakpoints beside the co-simulation

Under second-order Gear and under the trapezoidal rule, wake runs still stopped with "timestep too small" at the start of a CLK edge (25.975 ns, 333.975 ns, 459.975 ns and others; the node named varied between vwell#branch, vpd#branch and a keeper device), in 4 of the 10 wake runs of a whole run (CI clone of 0f7ca43). A run of tt sample 1 cut to 30 ns showed it in 4 s. It went away with the p-well noise off, but stayed with the n-well noise off, with other bridge delays, other DAC ramps, a finer print step, another ABSTOL or VNTOL; it also went away with CHGTOL = 1e-16, with the co-simulation delay at 10 ps and with the noise records shifted by 12.5 ps, each for that one run only (the shift lost other runs in the whole run). The filesource model sets no breakpoint at the corners of its record, so the solver steps across them, and the d_cosim model, which cannot abandon a timestep, runs beside it. Fix: the generator also writes each record as a subcircuit with a PWL current source (NAME.inc, same points as NAME.pwl), whose corners are breakpoints, and the wake bench uses those. All ten wake runs of that whole run then ran through by hand (ngspice with the sign-off tool's start-up file), at about three times the run time, so the bench's time-out is now 20 minutes. In the whole run of 4330467 every wake run finished. The noise benches, which have no co-simulation and have not stopped this way, still use filesource. The PWL subcircuits have since made way for a breakpoint source beside the filesource ("Wake run time", below).

## Wake run time

In the whole run of 4330467 the ten wake runs took about 8,300 s of the 14,100 s of all runs. The cost was the number of time points, not the evaluation of the 20,000-point PWL sources. Each breakpoint makes ngspice drop to first order and cut the next step to a tenth of the gap to the following breakpoint, so the two corners of every 50 ps noise sample gave about 16 time points a sample. The print step of 5 ps also capped every step at 5 ps, since ngspice takes the print step as the step limit when it is the smaller. A whole wake run at tt (schematic, nominal devices) had 153,600 time points and took 198 s with the PWL sources, and 171 s with the filesource and a breakpoint at both corners, so the PWL evaluation cost about 15 percent.

The wake bench now reads the records with the filesource model, a sawtooth on a spare node (PWL repeated every 50 ps) puts one breakpoint at the start of each sample, and the transient runs with a 50 ps step. The end of each 5 ps ramp is crossed inside a step. The table compares the noise sources on the wake bench with its transient cut to 60 ns (schematic, nominal devices, tt, `signoff sim` once for each, on a machine shared with other runs):

| Noise source | Step limit | Time points | Seconds | PW peak (mV) | NW lowest (V) |
|---|---|---|---|---|---|
| PWL subcircuits, as before | 5 ps | 19,484 | 19 to 27 | 70.23 | 1.7098 |
| filesource, breakpoints at both corners | 50 ps | 13,002 | 16 | 70.91 | 1.7097 |
| filesource, breakpoint at each sample's start | 50 ps | 5,895 | 7 to 8 | 70.57 | 1.7088 |
| filesource, no breakpoint | 5 ps | 12,250 | 12 | | |

The well RMS over the cut moved by 0.2 percent and the peaks by 0.5 percent (PW) and 1 mV (NW). All ten wake runs of the locked rows then ran through with `signoff sim signoff/jords.toml wake --corner C` at each corner (schematic, the bench as in commit 1613bd5), both samples side by side, in 53 to 70 s a run (tt 70, ss_hot 53, ss_cold 57, ff_cold 54, ff_hot 63), with figures in line with that whole run: READY at 12.04 to 12.12 ns, and spurious flags 0 at tt and ss_hot, 3 and 4 at ss_cold, 1 and 4 at ff_cold, 1 and 2 at ff_hot. The generator no longer writes the PWL subcircuits.

## Well diode steps its charge at 0.1 V

The grounded n+ diffusion of the p-well load made the transient stop as PW passed 0.1 V. ngspice builds the forward sidewall charge with the area junction's term, and with this card the charge steps by about 1 fC there. The grounded half's sidewall is now a capacitor at the card's density, within 0.2 percent of the diode's.

## Noise record starts with a step

The first white-noise sample was held at the operating point, which put 93 mV on the well at t = 0, about four times the noise RMS. The generator now starts each record at zero and ramps into the first sample over 5 ps.

## Tail not in reset at the operating point

ngspice solves the operating point before Icarus has given any output, so every output bridge started at 0 and RST was low at t = 0. The sequencer now drives RST inverted through an inverting bridge, so the operating point is the power-down state.

## One co-simulation per ngspice session

A second `tran` after `reset`, or a second sequencer instance, finds Icarus already finished and gets no outputs. The wake bench therefore makes its four wake-ups inside one transient.

## Long devices fail at ss

nfet and pfet_01v8 at W=0.42 L=20 stop ngspice at the ss corner with "Pclm is not positive". The keeper's reference uses 14 devices of L=15 in series.

## Mirror ratios by width

A W=2 L=4 pfet has a 43 mV higher threshold than a W=1 one in these models, so a 2:1 mirror by width gave half the current. The keeper's outputs repeat W=1 units.

## outdrv slow at ss_cold

With a W=2 output pfet, FLAG reached 90 percent in 304 ps at ss_cold. The output pfet is now W=3 and the NAND's nfets 1.26, which gives 226 ps.

## Co-simulation crash at the start of a wake run

In each of three whole sign-off runs, two wake runs stopped within a second of starting with a fault inside malloc. The likely cause is the heap overflow under first-order Gear above, which corrupts the heap in ngspice's own transient, so that malloc fails later or not at all depending on the heap's layout; it was not traced run by run. In the whole runs with second-order Gear (CI clones of 0f7ca43 and 4330467) no run crashed.

## Sweep's noise figure set by head_p

The sweep first bisected FLAG with the same noise on both wells, and head_p set almost every false flag, so the white-noise figure did not move with Nh1's length. The sweep now moves each well's noise on its own and judges it against its own head's line, then checks FLAG at the lower of the two.

## Sense drains follow the gate

A peak comparator was tried in head_n with the sense current as the tail of a cross-coupled nfet pair, so that the latch would draw current only while a strike lifts G. It detected nothing, not even a 100 mV step held 300 ps at G. In these models the sense devices' drain charge follows their gate: a step at G lifted the shared drain node by 0.7 times the step for W = 2, L = 0.5 units and by up to 1.8 times for W = 0.42, L = 2.4 units, and the sense current first had to pull that node back down before the pair could steer any current. With a cascode between the sense and the pair the drain node still jumped 80 mV and fell at about 0.4 V/ns at 0.23 uA of standing current. The committed head keeps the first cut's cascoded sense into X. Figures from `signoff sim` runs of a bench that steps G through a 20 pF capacitor, on commit a745659 with the variant in place of head_n (not committed), tt, schematic.

## Faster high-pass starves the comparator

With Rb cut from 20 um to 6 um of high_po (high-pass near 160 MHz instead of 50 MHz), the least detected p-well charge at tt rose from 17.8 to 22.3 fC with the first cut's comparator (doc/attempts/detect_pw_20fc.md, attempt 4). The comparator sums the sense current on X, and the faster high-pass cuts both the peak at G (104 mV instead of 114 mV for 20 fC) and its tail. The committed heads keep Rb at 20 um, so the own row head_highpass stays open until the comparator stops summing charge.

## Matched replicas double the standing current

Four replica units at the sense's current density (design review R4) match the sense's 4 um2, but the replica then draws as much as the sense. The armed current rose from 1.95 to 2.89 uA at tt (`signoff sim signoff/jords.toml idd --corner tt --samples 0` on 536b6bb). Feeding the replica less current lowers the sense's current with it, and detection at tt moved to 20.0 and 22.8 fC for two smaller feeds (doc/attempts/idd_armed.md).

## head_p's Cr on the wrong rail

head_p's replica node R sits one pfet gate-source voltage below VDD, but its decoupling Cr returned to VSS. A supply rise then raised the sense pfets' source-gate voltage until R caught up through the replica's microsecond time constant. With Cr on VSS, a 50 mV rise of VDD over 20 ns set FLAG at tt, ss_hot and ff_cold; with Cr on VDD it did not (`signoff sim` of benches/supply_step.spice on 536b6bb and on the same tree with the fault patch applied, schematic). Cr now returns to VDD, the own row supply_step_quiet holds it, and the planted fault tests/faults/head_p_cr_to_vss.patch puts it back on VSS.

## Bias that followed the supply

The keeper first took IBN and IBP from 14 long pfets in series with their gates at VSS, so both currents went roughly as (VDD - Vt) squared. On its schematic (commit af98e45) the keeper_bias bench gives 103 nA at tt but 58 nA at ss_cold and 181 nA at ff_cold, and 65 to 151 nA over 1.62 to 1.98 V at tt. The heads' standing current, and with it the least detected charge, moved with the supply and the process rather than with the well.

The keeper now has a beta-multiplier reference in weak inversion. MNdiode is one nfet unit and MNk1 to MNk8 are eight units with their sources on RS, and MPmir and MPdiode mirror one branch's current into the other. The loop settles where the gate-source voltages of the two sides differ by n Vt ln 8, about 75 mV at tt, and that difference sits across R, so Iref = n Vt ln 8 / R, about 52 nA at tt. IBN comes from two more nfet units and IBP from two more pfet units, both 2 Iref. Nothing in that expression depends on VDD, and Vt = kT/q makes the current proportional to absolute temperature. A bias that is flat in process and supply lets the heads' standing current move only with temperature, which is what the detection window does (architecture, "The detection window": its centre splits by temperature, not by the shunt).

Every ratio is a count of identical units, W = 3, L = 6 for the nfets and W = 2, L = 8 for the pfets, because the threshold moves with W. The pfet mirror's mismatch dominates the output spread, so its units are the larger ones. Larger nfet units (W = 4, L = 8) were tried too, but they put 350 um2 of gate on NBIAS, and on the schematic the currents still moved by 2 percent between 12 and 20 us after start-up at ss_cold. R is 20 res_high_po_0p35 strips of L = 68 in series (1.54 Mohm with their ends). The kit's res_xhigh_po would be about six times shorter, but it does not simulate properly in ngspice.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IBN at the corner's supply (nA) | 104.7 | 116.8 | 74.6 | 101.0 | 152.5 |
| IBP at the corner's supply (nA) | 102.6 | 115.2 | 75.1 | 97.6 | 146.9 |
| largest change of IBN or IBP at 1.62 and 1.98 V against 1.8 V | 2.6 % | 1.9 % | 3.3 % | 3.3 % | 1.9 % |
| start of the supply ramp to 90 % of IBN and IBP, the later (us) | 2.06 | 1.93 | 3.85 | 1.98 | 1.30 |

The currents and the supply figure come from `signoff run signoff/keeper.toml` on a clean copy of commit 2920d22 (bench keeper_bias, extracted keeper), and the start-up times from `signoff sim signoff/jords.toml bias_startup --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0` on commit 633481f, which has the same circuit and layout (extracted keeper). The keeper's own supply current without IBP is 102.6 nA at tt, about what the chain drew. Over 30 mismatch samples at tt (`signoff sim signoff/keeper.toml keeper_bias --corner tt --samples 30`) IBN has a sigma of 6.5 nA and IBP of 4.1 nA. The chain gave 5.0 and 9.1 nA over 20 samples of the same bench on its schematic (commit af98e45).

These corners did not stay inside 0.75 to 1.4 times the typical value. The reference alone spans about 0.8 to 1.27 from -40 to 125 C, and the sign-off pairs ss with high resistors and ff with low ones, which moves the res_high_po sheet by 13.8 percent and the current by as much in the other direction. "Keeper bias over the corners" below describes the change that brought both bands in.

### Start-up

The loop also balances with no current at all, so MPstart feeds NBIAS whenever SU is low. With no current in the loop, SU is held low by MNleak, whose gate is at VSS. Its leakage is far above that of MPsense, a pfet unit whose gate is on PBIAS, and MNcap keeps SU near VSS while VDD ramps. Once the loop runs, MPsense lifts SU to VDD and MPstart turns off. After start-up it draws only MNleak's leakage, about 2 pA at tt and 0.2 nA at ff and 125 C (plain ngspice on an earlier sizing of the loop, with the same MNleak). The zero-current state is therefore unstable only while MNleak out-leaks MPsense. We rely on MNleak's short channel and 1 um width for that, and the start-up bench shows the loop starting at all five corners. With MPstart's drain moved to VDD, the loop stayed at 16 pA after the same ramp (plain ngspice at tt on an earlier sizing, a check that is not kept).

MPstart is short (L = 0.5) on purpose. A weaker kick gave less overshoot but a longer tail. With L = 4 (and nfet units of W = 2, L = 4) the bias took 9.5 us to reach 90 percent at ss_cold on the schematic. The bias_startup bench checks the final values between 12 and 20 us (row bias_settled), which would show a slow oscillation.

### Effect on the heads

| strike_pw, extracted keeper and tail | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| least p-well charge with this reference (fC) | 17.8 | 19.5 | 18.9 | none, FLAG set before the strike | 14.7 |
| flag delay at 20 fC with this reference (ns) | 1.361 | 2.105 | 2.283 | none | 0.915 |
| least p-well charge with the chain (fC) | 17.8 | 23.7 | 20.9 | 15.3 | 14.4 |
| flag delay at 20 fC with the chain (ns) | 1.373 | no flag | no flag | 0.830 | 0.899 |

The rows come from `signoff sim signoff/jords.toml strike_pw --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`, on this reference (commit 633481f) and on a copy of the tree with the chain (commit af98e45), nominal devices only. The reference narrows the slow corners, and `signoff sim signoff/jords.toml idd --corner tt --samples 0` gives 2.888 uA armed against 2.895 uA with the chain. The main bench at tt (`signoff sim signoff/jords.toml main --corner tt --samples 0`) ends with 0 failed steps on this reference.

At ff_cold the present head_p sets LP without a strike when IBP is 120 nA or less. We checked this with ideal current sources in place of the keeper's outputs (strike_pw at ff_cold on the schematic, a check outside the project's benches): FLAG was set before the strike with 81, 100, 102 and 120 nA on IBP, and not with 150 nA on IBP, with IBN at 100 or 150 nA. The chain gave 181 nA at ff_cold, so head_p needs a bias or trip that holds at 81 to 100 nA at -40 C before this reference suits it there.

## head_p's X load at low bias

With the PTAT reference, head_p held LP high with no strike at ff_cold, where IBP is about 98 nA. Its X load was one short device (W 1.6, L 0.5) mirrored from the long bias diode, while the sense current comes from long feed units (W 0.42, L 2.8). The two lengths follow the bias differently, and at ff_cold the load's saturation current fell to the sense's standing current, so X rested at 0.96 V instead of near VSS. The load is now five units of the feed's own size, 1.25 times the sense current at any bias, and the bias diode is L = 6 instead of 4, which makes every feed 1.4 times stronger and brings n-well detection back under 30 fC at the hot corners. On nominal devices head_p then detects 23.4 to 27.6 fC at the five corners with FLAG within 0.86 to 1.96 ns (`signoff sim` of strike_nw at each corner on commit d241e78 with head_p's netlist changed so, schematic heads, extracted keeper and tail), against 31.0 fC at ss_hot with the five units alone (ff_hot was not run with them). The armed current rose from 2.89 to 3.42 uA at tt (doc/attempts/idd_armed.md, attempt 6).

## Noise bench run time

In the whole run of 55431b4 (CI clone, 8 cores) the 20 noise runs took 6,590 s of the 10,739 s of all runs, about 300 s each, and the sum exceeded the 8,000 s that a 2-core machine allows. Their transients ran with a 5 ps step limit across 500 ns. They now take the wake bench's breakpoint sawtooth and a 50 ps step: on a shared machine a noise_lp run at tt took 126 to 136 s and a noise_white run 260 to 270 s, with false-flag counts of 12 and 189 (white) and 13 and 108 (low-passed) against 11 and 621 and 13 and 109 before (the cap below came in between) (`signoff sim signoff/jords.toml noise_white noise_lp --corner tt --samples 2` on the tree after 55431b4). The bench-side clear also gives up once its RST pulses have charged a 1 pF integrator at 1 uA to 30 mV, about 80 pulses a record in the whole run of c366127, because with the present heads some samples' lines stayed asserted and the clear set FLAG again every few nanoseconds (2,086 rises in one ff_cold sample). A count above zero still fails its row.

The strike bisections and the head window runs were the next largest share (strike_pw 1,595 s and strike_nw 1,132 s in the whole run of 6de29df). Their transients ran at 2 ps steps from start to end, because ngspice takes the print step as its step limit when none is given, so each 9 ns run had at least 4,500 points. They now have a 10 ps step limit, which ngspice still refines around the strike. At tt, nominal devices, strike_pw took 10 s instead of 34 s and printed the same least charge (17.78 fC) and a delay of 1.2625 ns against 1.2630 ns (`signoff sim signoff/jords.toml strike_pw --corner tt --samples 0` on 9dda610, with and without the limit). The noise benches' sawtooth set a breakpoint every 50 ps in the head window runs too, which carry no records, and each 480 ns ramp run took 23 s. Its period is now a parameter that those runs set to 1 us, and a ramp run takes about 1 s. The whole noise_white run at tt went from 195 s to 156 s with the same trips within 0.1 mV at head_n and 2.5 mV at head_p (bisection resolution), and strike peaks within 0.5 percent. In the whole run of a4fb198 (CI clone, 8 cores) every run of the five configurations took 5,323 s in all, with strike_pw at 298 s and strike_nw at 268 s.

## Peak threshold against the head's current

A comparator whose trip for a 300 ps pulse is within 10 percent of its static trip needs its first switching node to swing by about a threshold (0.4 to 0.6 V on 1.5 to 2 fF, so 0.6 to 1 fC) with the excess current that a 10 mV overdrive gives. In weak inversion that excess is about 0.3 times the trip current, and the trip current is the rest current times e to the trip over n kT/q, about nine times at 80 mV. Moving 0.6 fC in 200 ps then takes about 1 uA of rest current in the sense alone, against the plan's 0.6 uA for the whole head. Positive feedback at X does not change this while X rests at its rail, because the loop has no gain until X has already swung by a threshold. A node that rests where the feedback has gain needs a standing current of its own of the same order. A capacitor between X and the comparator, with the comparator biased at its own turn-on, cuts the swing at X but leaves the comparator with only its bias current to move its output, which is the same budget one stage later. Attempts 10 to 12 (doc/attempts/detect_pw_20fc.md) measured it: raising the static trip to 52 and 79 mV moved the pulse trip to 117 and 151 mV, above the 20 fC strike at G. The head therefore keeps the summing comparator, and the rows trip_pulse_ramp_n and trip_pulse_ramp_p stay open.

## Summing comparator against its own wiring

Both heads were drawn (layout/core.tcl) and pass DRC and LVS, but their extracted netlists are much slower than the schematics. From strike onset to the line at mid-supply, head_n takes 819 to 1,425 ps extracted against 290 to 518 ps on the schematic for 40 fC, and head_p 545 to 1,138 ps against 317 to 583 ps for 60 fC (`signoff run signoff/head_n.toml` and `signoff/head_p.toml`, the schematic with `signoff sim --schematic`). The comparator integrates a few hundred nanoamperes on X, so every femtofarad of wire on X, XC (the sense drains) and Y costs tens of picoseconds. At tt in head_n, removing the extracted wiring from X (2.8 fF) alone saved 285 ps, from Y (4.8 fF) 271 ps and from XC (7.9 fF) 253 ps. With both extracted heads in the macro, the least p-well charge at tt rose from 17.8 to 31.8 fC and the main bench failed two steps at tt (`signoff sim` of strike_pw and main at tt on a copy of signoff/jords.toml with the two layouts, commit c924670). The macro's benches therefore still simulate the heads' schematics, and the schematics carry no estimate of this wiring. A head whose comparator does not integrate on its internal nodes would not pay this, which is one more reason for the peak threshold of design review R1.

## Cascode ceiling on head_p's X

head_p's cascode Mc has its gate at VSS, so the sense drains XC sit one cascode gate-source voltage above VSS, and X can never rise above XC. With the pfet_01v8_lvt cascode XC rests at 0.55 V at ss_hot and reaches about 0.72 to 0.85 V during a 30 fC strike, while the comparator nfet Mq needs 0.58 to 0.62 V on X to pull Y below its source Mk. A sample with a weak sense or a strong load therefore brings X only just past the trip. In mismatch sample 4 at ss_hot X peaks at 628 mV against a static trip of 592 mV, Y falls too slowly, and FLAG is not set by 30 fC. The strike first pulls XC down by 0.1 V through the sense devices' gate-drain capacitance, which cuts the sense current to a fifth of its rest value for about 150 ps, so the budget is tighter than the rest currents suggest.

With an svt pfet_01v8 cascode of the same size XC rests at 0.97 V and X peaks at 0.78 V in that sample, and n-well detection met 30 fC in all 25 samples (doc/attempts/detect_nw_30fc.md, attempt 2). The delay did not follow, because one sample's comparator needs 672 mV and Y still crosses mid-supply only 1.55 ns after the strike at ss_hot. Figures come from `signoff sim` of strike_nw and of a probing deck outside the project, on a copy of signoff/jords.toml with the variant as head_p's schematic (tree of 305f83d, schematic heads). head_p now has the svt cascode. A larger gap between the ceiling and Mq's trip, or a comparator that does not wait for X to integrate, is what head_p still needs.

## head_n redrawn around its comparator

The first drawing of head_n put every net of the head on its own metal2 track in one channel and laid Cr over the whole channel, so X, XC and Y ran 15 to 20 um under a plate at VSS. We redrew it so that the comparator's nodes are short and local. The matched row keeps its order (Mr1 Ms1 Ms2 Mr2 Mr3 Ms3 Ms4 Mr4, then Mk, with a poly stub at each end) and the feeds keep their common-centroid row. The sense drains now face each other in pairs, each pair is joined at its pads, and a single metal2 strap runs from the two pairs to Mc. The comparator stands right of Mk as one group. Mq's drain sits above Mk's, Mc's drain rises straight into Ml's, and Y runs under the stub to Mi2's gate. The comparator and inverter pfets stand in a lower well of their own, 1 um below the feeds, which takes about 1 um off X, Y and the gate columns.

The long nets moved away from the comparator. G runs under the matched row from the sense gates' lower pads, IBN runs on metal2 over the VDD rail, and R runs on metal3, so the channel holds only the XC strap and R's vias. The sense units take their gate from below and the replicas, Mk and the feeds from above, so no spare gate pad sits beside XC or G. Mc's gate reaches VDD on metal3, clear of X. Rb still lies under the VSS rail, with its R end under Mk's gate, and Cr now lies under Rb, clear of every comparator node, with its top plate reached by a metal4 strap from R. Cc stays over the shunt.

Magic's extraction counts sidewall coupling out to 8 um between wires on the same metal, so spacing tracks further apart helps only slowly. Length and layer matter more. The node capacitances below are the extracted wiring from `signoff extract signoff/head_n.toml head_n`, summed over every coupling of the node.

| Extracted wiring (fF) | X | XC | Y | YB | YD | G |
|---|---|---|---|---|---|---|
| before (commit 305f83d) | 2.79 | 7.86 | 4.76 | 3.08 | 2.37 | 16.70 |
| after (commit 661d2cb) | 0.96 | 4.41 | 2.32 | 2.05 | 1.15 | 14.45 |

G keeps about 8 fF of coupling to PW through Cc's plates, which adds to Cc.

The row head_n_line_40fc (40 fC into PW to LN at mid-supply, at most 800 ps) is now met at every corner on the extracted netlist. The figures come from `signoff run signoff/head_n.toml` on commit 661d2cb, where DRC is clean, LVS matches and the layout fault tests/faults/head_n_cr_top_open.patch is caught. The row is judged on nominal devices only.

| head_n_line_40fc (ps) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| before (whole run of 0c0fffa) | 890 | 1235 | 980 | 799 | 731 |
| after (commit 661d2cb) | 559 | 787 | 612 | 465 | 486 |
| schematic (commit 661d2cb, `signoff sim --schematic`, tt and ss_hot only) | 356 | 499 | | | |

The margin at ss_hot is only 13 ps. The steps and what each was worth, from `signoff sim signoff/head_n.toml head_n_line --corner tt` and `--corner ss_hot` on the extracted layout:

| Step | tt (ps) | ss_hot (ps) |
|---|---|---|
| first drawing (commit 305f83d) | 890 | 1235 |
| Cr moved under Rb, nothing else changed (not kept) | 744 | 1041 |
| comparator in one group beside Mk, G under the row, IBN over the rail (commit 7a03bef) | 598 | 840 |
| Mc's drain straight into Ml's, Mc's gate on metal3 (commit e526e07) | 581 | 816 |
| R on metal3, single gate contacts on the matched units and feeds (commit 8772876) | 578 | 811 |
| comparator pfets in a lower well (commit 69a1120) | 559 | 787 |

The wiring that is left still costs a lot. At ss_hot, setting the extracted capacitors of one node to zero saves 73 ps on X, 100 ps on XC, 90 ps on Y, 45 ps on YB and 46 ps on the G to VSS part (5.4 fF, from the G line under the row, the sense gates' poly and Rb's end). These come from the deck that `signoff sim` writes, run in plain ngspice on an edited copy of the extracted netlist of commit 661d2cb. The XC strap is about 18 um of metal2 from the first sense pair to Mc, and it cannot get much shorter while Mk and the comparator stay at the end of the matched row. The head grew from 1,347 to 1,961 um2, because Cr no longer overlaps the rows.

## Power-up run stopped at ff_cold

With head_p's cascode changed to an svt pfet, the powerup bench stopped at ff_cold with "timestep too small" on PW, 179 ns into the supply ramp, when VDD was near 0.35 V and the wells still floated (whole run of 3c31d7a). The same deck with the lvt cascode ran through. The bench now sets gmin to 1e-15 instead of the default 1e-12, and the run completes at all five corners with the same figures within 0.1 percent as a 0.25 ns step limit gives (`signoff sim` of copies of the deck with each change on 0109ceb). Second-order Gear also passed at ff_cold, but it had stopped at ss_cold before (the section "Well diode steps its charge at 0.1 V"), so it was not chosen.

## Keeper bias over the corners

IBN and IBP must stay within 78 to 146 nA at all five corners, and head_n needs about 112 nA at ss_hot to detect 20 fC there. The sign-off pairs ss devices with high resistors and ff devices with low ones, and at 125 C the resistors alone put ff_hot about 1.34 times above ss_hot, while the two limits allow 146 / 112 = 1.30. The reference's temperature slope does not move that ratio, so the reference also has to lean against the process.

Two changes do this. MNk4, one of the eight K units, is an nfet_01v8_lvt, whose lower threshold lets it carry most of the K side's current. Its share of the voltage across R comes from the threshold step and hardly moves with temperature, which flattens the PTAT slope. At W = 1.2, L = 6 it leaves a rise of 25 to 30 percent from -40 to 125 C (57 percent with svt units only), so the hot corners keep their bias. The diode side is three units of W = 0.6, L = 6 in parallel, IBN comes from six units of the same size, and the K units stay at W = 3. The ss corner narrows every device by 45 nm (sw_activecd in the kit's corner cards), which is 8 percent of a 0.6 um unit and 1.5 percent of a K unit. The K-to-diode ratio, and with it the voltage across R, therefore rises at ss and falls at ff, against the resistors' spread. The diode and IBN units share their size, so IBN is still two Iref by a count of equal units. R has about the same length of res_high_po_0p35 as before, now as 16 strips of L = 124.2 that span the longer unit row (24 of L = 82.5 before) with a dummy at each end, and about 107 mV sits across it at tt.

| Extracted keeper | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| IBN (nA) | 108.7 | 116.8 | 89.7 | 113.3 | 141.2 |
| IBP (nA) | 107.0 | 115.7 | 90.6 | 110.3 | 136.6 |
| largest change of IBN or IBP at 1.62 and 1.98 V | 2.3 % | 1.7 % | 2.8 % | 3.0 % | 1.8 % |
| start of the supply ramp to 90 % of IBN and IBP (us) | 2.04 | 1.92 | 3.80 | 1.96 | 1.30 |

The currents come from `signoff run signoff/keeper.toml` on commit 9a52ddd, which ends SIGNOFF PASS with 47 devices matched and DRC clean. The start-up times come from `signoff sim signoff/jords.toml bias_startup --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0` on the same tree, where the late drift is at most 0.013 percent. The keeper's own current without IBP is 107 nA at tt. The keeper grew from 3,620 to 4,305 um2, because the six added units take the K units' pitch.

The narrow units match somewhat worse. Over 30 mismatch samples of keeper_bias on the extracted keeper (`signoff sim signoff/keeper.toml keeper_bias --corner C --samples 30`), IBN has a sigma of 6.7 nA at tt against 6.2 nA with the W = 3 lvt unit, and IBP of 4.5 nA against 4.2 nA. Thirty samples give a rough sigma: the same units with 24 strips (commit d2c5a74) drew other samples and gave 8.6 nA. IBN spans 105.4 to 128.3 nA at ss_hot, 76.7 to 103.3 nA at ss_cold and 127.3 to 155.2 nA at ff_hot, against 75.5 to 104.9 nA at ss_cold with the W = 3 lvt unit. The band rows judge nominal devices only.

Leaning against the resistors also widens the crossings, where process and resistors go the other way. IBN is 102.6 nA at ss_cold_lowv, 115.8 nA at ff_hot_lowv, 157.0 nA at ss_low_rc and 84.6 nA at ff_high_rc (keeper_bias with the crossings' corners in a copy of signoff/keeper.toml outside the tree, extracted keeper), against 93.8 to 130.6 nA with the W = 3 lvt unit and 75.1 to 156.1 nA with svt units only. No band row judges the crossings.

### Why the resistor stayed

The kit's cards (the continuous library that the sign-off loads) give these resistors at the res = high and res = low corners:

| Resistor | Sheet (ohm/sq) | high, low | tc1 (1/K) |
|---|---|---|---|
| res_high_po | 325 | +13.8 %, -14.8 % | +0.51e-3 |
| res_xhigh_po | 2000 | +15 %, -15 % | -1.47e-3 |
| res_generic_po | 48.2 | +15.4 %, -12.7 % | +0.89e-3 |
| res_generic_nd | 120 | +10 %, -10 % | +1.42e-3 |
| res_generic_pd | 197 | +15.7 %, -15.7 % | +1.26e-3 |

No poly helps. res_xhigh_po's coefficient steepens the slope, and res_generic_po needs about six times the area of res_high_po for a slightly flatter slope and a wider spread. The n+ diffusion has the right coefficient and the smallest spread, but its junction to the substrate leaks: a 5,000 um strip of W = 0.42 with 70 mV across it lost 66 nA to the substrate at 125 C (plain ngspice with the sign-off's ss and ff corner files), and that leakage lands on RS and raises the hot currents. Note also that one card parameter (sw_activecd) narrows the FETs at ss but widens the diffusion resistors there by 45 nm, which flatters any narrow diffusion resistor at the paired corners.

### Designs tried

IBN from the keeper_bias bench on the schematic, at each corner's supply. The band allows ff_hot to be 1.87 times ss_cold.

| Design | tt (nA) | ss_cold (nA) | ff_hot (nA) | ff_hot over ss_cold |
|---|---|---|---|---|
| all-svt K units, 20 high_po strips of L = 68 (before) | 104.7 | 74.6 | 152.5 | 2.04 |
| 62 res_generic_nd strips, W = 0.42, L = 80.5 | 104.9 | 88.8 | 234.2 | 2.64 |
| 10 high_po strips, then 25 res_generic_nd (W = 0.42, L = 80) at the VSS end | 116.6 | 89.5 | 168.9 | 1.89 |
| 10 high_po strips, then 10 res_generic_nd (W = 0.15, L = 95) | 105.0 | 86.6 | 131.8 | 1.52 |
| K units W = 6, L = 12 against MNdiode's W = 3, L = 6 | 117.3 | 87.2 | 165.0 | 1.89 |
| the same, with 16 high_po strips and 20 res_generic_nd (W = 0.42) | 104.5 | 81.3 | 144.8 | 1.78 |
| all eight K units lvt | 236.9 | 199.4 | 284.5 | 1.43 |
| MNk4 lvt at W = 1.5, L = 6, 30 high_po strips of L = 66 | 89.5 | 72.5 | 116.7 | 1.61 |
| MNk4 lvt at W = 3, L = 6, 24 high_po strips of L = 82.5 (the previous design) | 105.5 | 88.3 | 131.3 | 1.49 |

The design with W = 0.15 diffusion meets the band while keeping the PTAT slope, but its width is below the generator's 0.42 um, and it depends on the width term above and on the diffusion's leakage, so we did not take it. An nfet in place of R, with its gate on NBIAS, gave no usable operating point at four sizes. The K units' own size moves the voltage across R a little (about 8 mV from W = 3, L = 6 to W = 6, L = 12) and takes out only part of the spread.

Those designs left ff_hot at 1.30 times ss_hot or more. The next table has the designs tried against that ratio, all with IBN on nominal devices from the keeper_bias deck that signoff writes, run in plain ngspice on an edited copy of the schematic netlist. R is 24 strips, their length chosen to bring tt near 106 nA except where the lvt width alone changed.

| Design | strip L | tt | ss_hot | ss_cold | ff_cold | ff_hot | ff_hot over ss_hot |
|---|---|---|---|---|---|---|---|
| svt K units (20 strips) | 68 | 104.7 | 116.8 | 74.5 | 101.0 | 152.4 | 1.305 |
| MNk4 lvt, W = 3 (before) | 82.5 | 105.5 | 97.5 | 88.4 | 124.6 | 131.3 | 1.347 |
| MNk4 lvt, W = 1.5 | 82.5 | 89.8 | 86.9 | 72.7 | 104.6 | 117.0 | 1.347 |
| MNk4 lvt, W = 0.42 | 82.5 | 73.1 | 77.7 | 53.2 | 79.2 | 104.1 | 1.339 |
| MNdiode and IBN units W = 1, L = 2, MNk4 W = 1.5 | 86.0 | 106.0 | 101.3 | 88.9 | 122.5 | 129.7 | 1.281 |
| MNdiode and IBN units W = 0.75, L = 1.5, MNk4 W = 1.5 | 89.3 | 106.0 | 104.5 | 89.5 | 119.9 | 130.3 | 1.247 |
| MNdiode and IBN units W = 1, L = 6, MNk4 W = 1.5 | 108.3 | 106.0 | 110.1 | 84.8 | 113.1 | 140.1 | 1.273 |
| MNdiode and IBN units W = 0.6, L = 6, MNk4 W = 1 | 116.7 | 106.1 | 115.4 | 86.0 | 108.4 | 140.8 | 1.219 |
| MNdiode and IBN units W = 0.6, L = 6, MNk4 W = 1.5 | 120.5 | 108.1 | 115.0 | 89.2 | 112.5 | 140.7 | 1.224 |
| three diode and six IBN units W = 0.6, L = 6, MNk4 W = 1.2 (taken, then 16 strips of L = 124.2) | 82.5 | 108.7 | 116.8 | 89.7 | 113.3 | 141.1 | 1.208 |
| MNdiode W = 1, L = 2, IBN units W = 3, L = 6, MNk4 W = 3 | 162.3 | 106.0 | 91.3 | 120.8 | 127.7 | 96.3 | 1.055 |

A smaller lvt unit steepens the temperature slope but leaves ff_hot near 1.34 times ss_hot, because the lvt step moves with the process the same way as the resistors (the ss card raises the lvt threshold by 19 mV and the svt one by 15 mV). With only the lvt width and the strips to choose, 112 nA at ss_hot puts ff_hot near 150 nA, 4 nA over the band. Short diode and IBN units gave the process slope, but IBN then moved 4.8 and 5.2 percent with the supply against the 5 percent limit, because the IBN units' drains follow the supply. Long narrow units give both. One narrow diode unit and two IBN units met every band, but IBN's sigma at tt over 30 mismatch runs in the same plain ngspice set-up was 9.6 nA against 6.1 nA. The taken design therefore has three diode units and six IBN units (7.2 nA in that set-up), and R keeps its 24 strips of L = 82.5, which later became 16 longer ones. A narrow diode with wide IBN units makes the IBN to Iref ratio follow the process far too strongly (last row), and IBP falls to 61.6 nA at tt while IBN stays at 106 nA.

### Effect on the heads

Nominal devices, extracted keeper and tail, schematic heads (`signoff sim signoff/jords.toml strike_pw strike_nw --corner C --samples 0`). Each cell gives the figure with svt K units (commit 7ad42d8), with the W = 3 lvt unit (191bd33) and with this design (9a52ddd), in that order.

| Corner | least p-well charge (fC) | FLAG delay at 20 fC (ns) | least n-well charge (fC) | FLAG delay at 30 fC (ns) |
|---|---|---|---|---|
| tt | 17.78, 17.78, 17.50 | 1.263, 1.256, 1.228 | not run, not run, 25.38 | not run, not run, 1.247 |
| ss_hot | 19.75, 20.88, 19.75 | 2.187, no flag, 2.175 | 27.63, 29.03, 27.34 | 1.945, 2.402, 1.937 |
| ss_cold | 19.19, 18.06, 18.06 | 2.188, 1.822, 1.796 | 23.41, 22.56, 22.56 | 1.288, 1.238, 1.234 |
| ff_cold | 18.06, 16.94, 17.22 | 1.078, 0.915, 0.976 | 23.41, 22.56, 22.84 | 0.857, 0.809, 0.829 |
| ff_hot | 14.97, 15.53, 15.25 | 0.843, 0.899, 0.867 | 25.66, 26.22, 25.94 | 1.213, 1.341, 1.272 |

head_n detects 20 fC at every corner again. At ss_hot its FLAG follows a 20 fC strike after 2.18 ns, as with svt units only, which is still over the 2 ns of flag_delay_pw. head_p's n-well delay at ss_hot is back at 1.94 ns, and ss_cold keeps the gains of the flatter slope. At the crossings ss_low_rc and ff_high_rc (`signoff sim benches/unit/crossings.toml strike_pw strike_nw --corner C --samples 0`, schematic leaves) head_n detects 19.75 and 18.06 fC with FLAG after 1.87 and 1.08 ns, and head_p 27.63 and 22.00 fC with FLAG after 1.81 and 0.80 ns. doc/crossings.md has head_n missing at ss_low_rc (20.0 fC) with svt units only.

## Regenerative comparator on a summing node at the rail

We tried to turn head_n into the summing head of the architecture's "Head" section with a comparator that reads X's first fall off its rest. The first candidate keeps the shunt, Cc, Cr and the matched sense and replica rows, and shortens Rb to 4 um of high_po. One pfet unit (W 1, L 1) at IBN is the unit of every feed and load: four feed units set the replica, and so the sense, at four times IBN (0.4 uA at tt), and fourteen load units give X a load of 3.5 times that. At 100 nA such a unit carries 85 percent of its saturated current 70 mV from its source and 92 percent at 100 mV, so the load returns about k I0 within a short swing of the rail. At rest X sits 17 mV below VDD at tt, with the load in triode at 0.45 uA of its 1.4 uA.

No pfet with its gate on X and its source at VDD can read a fall of 0.1 V, so the comparator pfet Mq takes its gate A from X through a 2 x 2 um MIM capacitor. A is held at the gate voltage of a diode Mqd of Mq's size, fed by an nfet on R, through a long low-threshold pfet that only leaks, and an nfet switch returns it there while RST is high. Mq then rests at the diode's current (about 48 nA at tt) against a sink Mk of one replica unit (100 nA), whatever the pfet threshold does at the corner. Once X falls, Mq's current rises, Y rises, and an nfet Mfb with its gate on Y pulls X down. RST pulls Y low and lifts X through an nfet, and Y drives the two inverters and the line driver as before. The head drew 1.02 uA at tt with IBN included.

Its pulse trips landed 2.6 to 3.1 times above their rows, and two kinds of charge that the plan's 0.33 fC leaves no room for are the cause (doc/attempts/quiet_white_25ua.md, attempts 5 to 15).

- The load's own channel. A load unit in triode keeps about half of its gate charge on its drain, and it must leave triode before the load returns k I0. In a probing transient at tt without the cascode, the sense took about 3 fC from X during a 150 mV, 300 ps pulse and X fell only 110 mV, which is about 27 fF, most of it the fourteen units' channels. With the load as two small pfets (W 0.42, L 0.3, 0.25 um2 in all) the pulse trip fell from 206 to 133 mV. The charge a unit gives up on its way out of triode is about its current times its channel's transit time, which grows as L squared: for the fourteen units, 1.4 uA times about 2 ns is the 3 fC seen above. Keeping it under 0.1 fC would take a load shorter than about 0.2 um, whose matching then has to come from width, and the width adds junction capacitance on X instead. A load that small cannot be built from the units of the feeds, and its mismatch is far outside the budget. Over ten mismatch samples at tt, the ratio of fourteen W 1, L 1 units to four feed units had a sigma of 4.8 percent (2.0 mV at G), the two small pfets against the same feeds 15 percent (6.5 mV at G), and four sense units against four replica units (W 2, L 0.5) had a sigma of 2.56 mV at G (`signoff sim` of a probing deck of those devices alone with `--samples 10`, not kept). The sense pair alone therefore takes about 7.7 mV of the 8 mV at 3 sigma, and the fourteen-unit load brings the sum to about 9.7 mV before the reference is counted. The load's gate area therefore sets a floor under Q_X and the offset budget a floor under that area, and we found no size that clears both.
- The loop's second node. Y carries about 3 fF (Mk's gate charge while Mk is in triode, Mfb's gate and the first inverter), and it has to rise about 0.5 V before Mfb can pull X down against the 0.9 uA by which the load exceeds the sense once G returns. With Mq resting at 40 to 50 nA and gaining a factor of e for each 61 mV at A, it reaches the microampere that this takes only after X has fallen about 0.3 V. Mirroring Mq onto X through a diode at Y (so that Mfb regenerates on X alone), coupling the cascode's gate from the well, and letting Mq cut the load's gate bias instead of pulling X each left the pulse trip between 125 and 151 mV, because each moves the same swing to another node of a few femtofarads at 100 nA.

The best pair, 49.5 mV for the slow ramp and 119 mV for the 300 ps pulse at tt (attempt 13), gives 23 to 27 fC in the estimate against 14 to 18 fC at the targets, so no candidate was committed. Scaling that head as a whole to three times its current brought the pulse trip only to 87 mV (attempt 15), because the loop's second node and the load's charge grow with it. A comparator that needs no node other than X to swing, or one whose second node rests where its next device has gain at the plan's 0.1 uA, is still missing. The figures come from `signoff sim` of probing decks with the keeper's IBN replaced by a stand-in that follows the target table (T squared over the corner's resistors), on the schematic only, so the extracted wiring would add to both charges.

## White-noise flags at tt come from head_n

Design review B8 counted 30 LP rises against 7 LN falls over the six tt records with samples, and on its nominal trips head_p should set none. We ran `signoff sim signoff/jords.toml noise_white --corner tt --samples 2` on commit 3f218aa (schematic heads, extracted keeper and tail), which gave 37 and 61 FLAG rises, and then the same noise loop through `signoff sim` on a scratch copy of the configuration whose deck also prints each record's LP peak and LN minimum and saves head_p's G, R, XC, X and Y. Sample 1 repeated its 37 rises exactly (8, 25 and 4 by record). Sample 2 gave 52 (13, 34 and 5) against 61 in the unmodified deck. We have not traced that difference, but every count in both samples is made of re-sets while a line is held, as the table shows.

| Sample, record | FLAG rises | LN falls | time LN stayed low (ns) | LP peak (mV) | head_p's X: rest, median, largest (V) |
|---|---|---|---|---|---|
| 1, 1 | 8 | 1 | 8 | 27 | 0.084, 0.103, 0.265 |
| 1, 2 | 25 | 2 | 10, 14 | 23 | 0.084, 0.103, 0.220 |
| 1, 3 | 4 | 1 | 5 | 22 | 0.083, 0.104, 0.354 |
| 2, 1 | 13 | 2 | 3, 10 | 22 | 0.085, 0.105, 0.271 |
| 2, 2 | 34 | 3 | 13, 4, 17 | 21 | 0.084, 0.106, 0.224 |
| 2, 3 | 5 | 1 | 5 | 24 | 0.083, 0.106, 0.370 |

Every FLAG rise in these records comes from head_n. LP never rose above 27 mV, while each of the ten LN falls held LN low for 3 to 17 ns, and the bench-side clear set FLAG again every few nanoseconds until LN returned. head_p's X rectifies the noise, rising from 84 mV at rest to a median near 0.105 V with excursions to 0.37 V, because its load is only 1.25 times the sense current, but its comparator node Y never fell below 1.797 V, so Mq did not conduct. Its sense drains XC swung between 1.00 and 1.21 V without reaching X. On this tree the white-noise flags at tt are therefore set by head_n, and the count of LP rises in design review B8 is not reproduced. The noise figure says nothing about head_p's window yet, because LN masks every record.

## head_p's line after the redraw

On the extracted head_p the line took 1083 ps at ss_hot and 997 ps at ss_cold for 60 fC, against 800 ps. Removing the extracted wiring node by node on the deck that `signoff sim` wrote showed X as the costliest node (258 ps at ss_hot for its 4.5 fF), then XC and Y. X's track ran over two feed units on its way from the loads to the comparator, so the loads now sit next to Mq and the feeds beyond them, and Mh1's gate ties to a feed's source instead of a load's. X's wiring fell to 3.6 fF. The first inverter's pfet and the driver nfet were then widened to W 1.26, because YB's rise and YD's fall follow directly on Y's fall, and the restoring pfet Mi3p was narrowed to W 0.42, since it only returns YD after the event. The line now takes 633 to 906 ps, and only ss_hot (906 ps) and ss_cold (814 ps) still miss (doc/attempts/head_p_line_delay.md). n-well detection is unchanged at 23.4 to 29.6 fC over the 25 samples, and the slow sample at ss_hot flags after 2.25 ns instead of 2.35 ns. A wider cascode would meet ss_cold but lowers the ceiling on X and delays that sample to 2.48 ns, so it was not kept.

## head_p's trips against its window

The head window bench gives the committed head_p's trips at G_p on nominal devices (`signoff sim signoff/jords.toml head_window --corner C --samples 0` and `head_rest --corner tt` on commit 78a9929, schematic heads). The window columns are the estimate's for the planned high-pass of 160 MHz or more (`integrator.py --well nw` with each corner's high-pass), from the largest white excursion to the 30 fC peak at G_p. The last three columns are the estimate run on these trips with a 50 MHz high-pass, close to head_p's present Rb and Cc.

| Corner | Slow-ramp trip (mV) | 300 ps pulse trip (mV) | Pulse to LP (ns) | Window's middle, planned high-pass (mV) | Least n-well charge (fC) | White scale that trips | Low-passed scale that trips |
|---|---|---|---|---|---|---|---|
| tt | 29.9 | 176.4 | 0.74 | 139 | 26.8 | 1.67 | 1.93 |
| ss_hot | 32.3 | 212.6 | 0.86 | 146 | 30.2 | 1.70 | 1.65 |
| ss_cold | 33.1 | 175.6 | 0.75 | 146 | 25.8 | 1.49 | 1.85 |
| ff_cold | 25.4 | 140.5 | 0.62 | 134 | 23.0 | 1.53 | 2.12 |
| ff_hot | 24.3 | 167.2 | 0.79 | 140 | 24.9 | 1.52 | 1.58 |

The slow-ramp trips sit at a third of the white peak, because the load is only 1.25 times the sense current, and the pulse trips sit 30 to 70 mV above the planned window's middle except at ff_cold. The estimate's least charge agrees with strike_nw's 23.4 to 29.6 fC over the samples. head_p draws 1.74 uA of its own at tt besides IBP (107 nA), against the 0.3 uA that the plan allows it, because its four sense units and four replica units each carry about a feed's current, near 0.2 uA at tt. The summing head that the plan asks for is not built (doc/attempts/detect_nw_30fc.md, "Attempts at a summing head_p").

## head_p redrawn around its units

The feed and load units of head_p (W 0.42, L 2.8) took 4.45 um of the nfet row each when drawn flat, so X ran about 19 um from the farthest load to Mq. They now stand upright, with the channel vertical, the drain pad on top at the row edge and the gate contact along the left side, at a pitch of 1.2 um. The nine units form one common-centroid row, Mf1 Mf2 Ml1 to Ml5 Mf3 Mf4, with both groups centred on Ml3, and the bias diode Mb stays flat beyond Mf1. The loads' drains join on a metal1 bar just over the row, which takes Mc's drain from above and reaches the X track once. Each feed pair joins at pad level and rises to R.

Mc left the comparator group and stands in a small well of its own just over the loads, right of the last sense gate line, which ends XC's track about 5 um sooner and shortens Mc's drain to 0.7 um. G's track now runs right under the sense gates and above R, so the sense drains cross G once on their way down to XC, and R crosses G on metal3 on its way up to Rb. Mq's drain moved to its right side, next to Mk's, so Y no longer crosses X, and the comparator and output tracks and pfets sit 1 um lower.

The couplings that cost most were not the largest ones. G and XC, and X and Y, move apart during a strike, so a femtofarad between them costs two to five times one to a rail (doc/attempts/head_p_line_delay.md). X's wiring fell from 3.59 to 1.93 fF, XC's from 4.43 to 4.10 fF and Y's from 2.36 to 1.82 fF, and XC's coupling to G from 1.09 to 0.53 fF.

| head_p_line_delay (ps) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| before (commit 07877f2) | 633 | 906 | 814 | 492 | 742 |
| after (commit dff145c) | 562 | 786 | 715 | 439 | 629 |

The figures come from `signoff sim signoff/head_p.toml head_p_line --corner C` on the extracted layout. The schematic gives 538 ps at ss_hot, so the wiring still costs about 250 ps there, and the margin at ss_hot is 14 ps. The schematic is unchanged, so the macro's rows, which simulate head_p's schematic, do not move.

## Lines asserted at rest

In a few percent of the kit's mismatch samples one head rests with its line asserted, with no strike and no noise current at all. FLAG then sets as soon as RST falls, and every read-clear is followed by FLAG again, so such a part neither stays quiet nor reports a strike. The rest bench (benches/rest.spice, rows rest_lines and rest_lines_60) arms the macro from its operating point with a 3 ns reset and counts those samples. On the head schematics a line rests asserted in 1 of 200 samples at tt, 21 of 200 at ss_cold, 9 of 200 at ff_hot, 2 of 60 at ff_cold and none of 60 at ss_hot (`signoff sim signoff/jords.toml rest` at each corner on a76be4c), and with both drawn heads in 1 of 200 at tt, 24 of 200 at ss_cold, 11 of 200 at ff_hot, 2 of 60 at ff_cold and none of 60 at ss_hot (`make rest-drawn` on f2ea5fc). At ss_cold it is always head_n with LN low, at tt and ff_hot head_p with LP high, and at ff_cold either. No earlier bench saw it, because the locked rows run their first two to five samples, and none of those rests tripped at any corner.

X rests where the load's excess over the sense's rest current puts it, and that excess is small. head_n's load is one short pfet (W 0.55, L 0.5) mirrored from the long bias diode, which gives 2.13 times the replica current at ss_hot but only 1.21 at ss_cold (nominal devices, drain 0.4 V below VDD, from a probing deck outside the project on the schematic of a76be4c), because the short device loses more current at -40 C than the long feed units (L 2.2). head_p's load is five feed-sized units against four, 1.25 times at every corner. We took each head's static trip at its sense gate (the DC offset of G from R at which the line switches) from a probing deck outside the project over 100 samples a corner (`signoff sim` on the head schematics of a76be4c). head_n's mean is 7.3 mV at ss_cold and 38.6 mV at ss_hot, head_p's 8.5 mV at ff_hot, and both spread with a sigma of 5 to 6 mV, so the mean is only 1.2 and 1.6 sigma from zero at those corners. Removing the mismatch of one group at a time in the probing copy (mult of 1e8 on its devices) splits that sigma. In head_n at ss_cold the load gives 5.5 mV, the sense and replica rows 2.2 and 1.9 mV and the feeds 1.1 mV. In head_p at ff_hot the sense and replica rows give 3.0 and 2.7 mV, the loads 2.1 mV and the feeds 1.9 mV.

The fault is not mended. A larger ratio or a better-matched load holds X at its rail in every sample, but in these summing heads each costs a detection row: the ratio at ss_cold is what head_n's ss_cold delay spends, head_p's spread comes mostly from its sense and replica rows, whose gate capacitance the n-well cannot spare, and larger load units put their channel charge on X. doc/attempts/rest_lines.md has three attempts with their rest counts beside their detection and noise figures. The best one for the rest state, a unit-matched mirror in head_n that holds its ratio at 2 at every corner, keeps head_n clear by 5.3 sigma or more and holds 20 fC at ss_hot, but misses it at ss_cold. rest_lines and rest_lines_60 stay pending.
