Design review findings
======================

The plan of the architecture was reviewed twice before and during the first
cut. The first review's findings are F1 to F9 (design review of the
architecture). The second review's cases are S1 to S3, the review of the
first cut gave R1 to R14, the review of the revised head A1 to A5, and the
review of the second landing B1 to B13. Each row gives the failing case, how
serious it is, what the design does about it, the row or run that covers it,
and where it stands. Figures are from the schematic, run
with ``signoff run signoff/jords.toml`` and ``signoff sim`` at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 14 14

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - F1
     - A subthreshold sense device loaded by the line keeper moves almost no
       charge: at tt 20 fC gives 0.02 to 0.3 fC per uA of standing current
       onto a 3 fF line.
     - blocking
     - The head drives a small node X (cascoded sense, about 2 fF) against a
       current-source load of about twice the sense current, a comparator
       (pfet against a replica-biased sink) turns X into a logic level, and an
       inverter pair drives a pull-down on LN with no static current. The
       standing current had to rise to 0.71 uA in head_n and 0.61 uA in head_p
       to detect 20 fC at tt.
     - head_charge_strike, head_charge_noise, detect and delay rows
     - open: X moves 0.62 times its trip distance for 20 fC at tt, against 2
       (whole run of 4330467)
   * - F2
     - With one reference the trip scales with absolute temperature and leaves
       the ss_cold and ff_hot windows.
     - blocking
     - Not fixed in the first cut. The heads take IBN and IBP from one
       reference in the keeper, so the load-to-sense ratio is geometric.
     - detect_pw_20fc and quiet_white_25ua at five corners
     - open, pending (trip_tracking)
   * - F3
     - At ss_hot the window is narrower than the trip tolerance.
     - serious
     - The co-sizing sweep over Nh1's length and the well load was run at tt,
       with Cc's share in tau. With the present heads a tau of 100 to 200 ps
       detects 20 fC only at half the well load, so Nh1 stays at L = 1.0 um
       (tau 388 ps, 16.1 fC at tt; make sweep on 6ea1a8f).
     - make sweep (doc/cosizing.csv), detect_pw_20fc at ss_hot
     - detection met on the head schematics, up to 19.2 fC at ss_hot (whole
       run of 0c0fffa); the noise rows at ss_hot stay open
   * - F4
     - A bias gated by PD is still settling when READY rises.
     - serious
     - The bias runs in power-down. The replica node is decoupled by Cr, about
       0.6 pF. The main bench wakes with PD 100 ps before an edge and strikes
       at READY + 1 ns, and the wake bench adds white noise.
     - main_tt, main_corners, ready_20ns, wake_no_flag
     - main_tt, main_corners and ready_20ns met on the head schematics (whole
       run of 0c0fffa); wake_no_flag pending with the noise rows
   * - F5
     - The bias resistor ends on the replica's 1/gm, so the high-pass at the
       sense gate falls to a few MHz.
     - serious
     - Cr is above 10 Cc, so the replica is shorted at the strike's
       frequencies and Rb alone sets the corner. The coupling is 0.87 to 0.91
       at 1 GHz over the corners. The corner sits at 40 to 69 MHz, below its
       100 MHz target, because Cc grew to 180 fF for sensitivity (whole run of
       4330467).
     - head_coupling, head_highpass (head_ac)
     - coupling met, high-pass open
   * - F6
     - A head that integrates charge is set off by the 50 MHz noise.
     - serious
     - Relies on the high-pass of F5.
     - quiet_lp_5ua
     - open: up to 3 false flags in three records (ff_cold)
   * - F7
     - A model whose threshold is written from the transistors' bisection
       cannot fail the agreement row.
     - serious
     - The model is not built yet. It must take R, C, a slow-ramp trip, a step
       charge criterion and a delay, and compute its own least charge.
     - model_qmin_15pct, fault_circuit_model
     - not built yet
   * - F8
     - Three matched pairs in the trip path add up to 16 mV at 3 sigma.
     - serious
     - The sense is four separate 1 um2 units (4 um2) against a one-unit
       replica, and the mirrors run at 4 um length.
     - detect and noise rows with mismatch samples
     - open: 4 of the 5 tt samples detect 20 fC and the fifth reads 20.0 fC
       (whole run of 4330467); the other corners do not
   * - F9
     - The first run counts came to about 9,600 CPU-seconds.
     - minor
     - Samples as in the locked limits. Each configuration's wall time and
       the sum of every run's time are printed by .ci/run. The wake and noise
       records take long steps between breakpoints at the noise samples, and
       the strike bisections a 10 ps step limit (design notes, "Wake run
       time", "Noise bench run time").
     - .ci/run
     - every run of the five configurations took 5,323 s in all, within the
       8,000 s of a 2-core machine, and jords took 667 s of wall time on 8
       cores, in the whole run of a4fb198
   * - S1
     - An I0 inversely proportional to the shunt's resistance against a fixed
       load current moves the trip by only a few mV at ss_cold and ff_hot,
       misses 20 fC at ss_hot and lets noise through at ff_cold.
     - blocking
     - Not fixed. The rule (two references whose I_load to I0 ratio falls
       about twofold from -40 to 125 C and rises in slow process, the trip
       tabulated against all five windows, the reference's current, start-up
       and any loop budgeted) stands on the pending list. The first cut shows
       the same corner behaviour: up to 25.7 fC at ss_hot, flags at 4 fC in
       some ff_cold samples (whole run of 4330467).
     - detect_pw_20fc, quiet_white_25ua, trip_tracking
     - still open, listed
   * - S2
     - If every bisection step drew a new mismatch sample, the search could end
       on a sample that misses 20 fC.
     - serious
     - The case does not arise here, since the sign-off tool keeps one
       mismatch sample across alterparam and reset within a run. The strike
       benches still read both heads' replica gates in the first run (the
       delay run) and before each bisection strike, and void the bisection if
       either moves by more than 10 uV. In the whole run of 4330467 each of
       the 55 strike runs printed one value of each gate in all eight reads.
     - strike_pw, strike_nw
     - handled
   * - S3
     - After VDD first comes up, READY can rise while Cr is still charging, and
       a strike right after READY is missed.
     - serious
     - Shown at tt: with PD released 1 us after VDD is valid, FLAG rises by
       itself as RST falls and the 20 fC strike cannot be told apart. The
       replica nodes settle to 2 mV in 12.5 us at ss_cold and 12 us at ss_hot
       (5.4 us at ff_cold) with the first cut's keeper. With the PTAT
       reference they settled in 6.5 us at ss_cold (``signoff sim`` of
       powerup at ss_cold on the tree after commit c924670), so the minimum PD
       time after VDD is valid is now 9 us. The powerup bench ramps VDD,
       releases PD exactly 9 us after VDD is valid, strikes 1 ns after READY,
       and prints the replicas' settling time, which its own row holds within
       those 9 us.
     - powerup_strike, powerup_replica_settled
     - fixed at tt; the other corners are pending with the detect rows

Review of the first cut and of the revised head
-----------------------------------------------

The first cut (commit a745659) was reviewed as built (R1 to R14), and the
revised sections of the plan on the detection window and the head were
reviewed again (A1 to A5). Figures are from the schematic unless a row says
extracted, and each names its run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 14 14

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - R1
     - The comparator sums the sense current on X, so its trip depends on how
       long an excursion lasts: at ss_cold two low-passed records set FLAG
       with 41 mV at G_n while a 20 fC strike of 106 mV did not.
     - blocking
     - Not fixed. A peak comparator with the sense current as the tail of a
       cross-coupled pair was tried and detected nothing, because the sense
       drains' node follows the gate and must be discharged first (design
       notes, "Sense drains follow the gate"; attempts on detect_pw_20fc,
       attempt 6). A static trip raised to 52 and 79 mV with a stronger X
       load, and a comparator coupled from X through a capacitor, moved the
       300 ps pulse trip to 117 to 156 mV, above the 20 fC strike (attempts
       10 to 12; design notes, "Peak threshold against the head's current").
       The committed head keeps the summing comparator.
     - the head window rows in noise_white (pulse against ramp trip),
       quiet_lp_5ua, detect_pw_20fc
     - open, pending
   * - R2
     - One reference gives a trip proportional to absolute temperature, while
       the window's centre rises only about 17 percent over the range.
     - blocking
     - Partly. The keeper's chain of long pfets, whose current followed the
       supply, is replaced by a PTAT beta-multiplier with a 1.5 Mohm high_po
       resistor (design notes, "Bias that followed the supply"). Its currents
       move 2 to 3 percent between 1.62 and 1.98 V. head_n then detects
       20 fC at every corner on nominal devices, and most of the corner
       spread is gone. A second reference with another temperature slope is
       not built, so the trip is still proportional to absolute temperature.
     - detect_pw_20fc, quiet_white_25ua, trip_tracking, keeper's own rows
     - open, pending
   * - R3
     - Cr is 3.5 times Cc, so below Rb Cr the gate sits on a divider that
       passes about 0.2 of PW; the labels were wrong.
     - serious
     - Cr is now a 29 x 29 um MIM (1.7 pF, ten times Cc) in both heads, and
       the labels give Rb's real value and the 3.1 ns high-pass.
     - head_ac, quiet_lp_5ua
     - fixed in 536b6bb; the high-pass itself stays open (head_highpass)
   * - R4
     - The replica is one unit against four sense units, 11 mV at 3 sigma at
       the gate.
     - serious
     - Four replica units, each with its own feed, at the sense's current
       density in both heads. The armed current rose to 2.89 uA at tt
       (attempts on idd_armed, attempt 3).
     - detect_pw_20fc and detect_nw_30fc with samples, idd_armed
     - fixed in 536b6bb; idd_armed further from its limit
   * - R5
     - head_charge takes the trip from a fast transient, so its ratios read
       wrong.
     - serious
     - head_charge reads the comparator's trip on X while G ramps 0.3 V in
       200 ns, and the stand-in's comparator can lag X, so a trip read from a
       fast transient fails its test. At tt the trip on X moved from 0.38 V
       to 1.04 V, and the strike ratio from 0.66 to 1.31 (noise ratio 0.58).
     - tests/test_benches.py (head_charge with and without a comparator lag),
       head_charge_strike, head_charge_noise
     - fixed; head_charge_strike still open with R1
   * - R6
     - powerup and main could pass a flag that came just before the strike.
     - serious
     - The early window ends at each strike's onset and a flag before it is a
       failure, in main, powerup and main's n-well step; stand-in tests plant
       a flag just before each onset.
     - tests/test_benches.py
     - fixed
   * - R7
     - head_p's Cr returned to VSS while its sense sources sit on VDD, so a
       supply rise could set FLAG.
     - minor
     - Cr returns to VDD. benches/supply_step.spice steps the supply 50 mV over
       20 ns, and the planted fault head_p_cr_to_vss puts Cr back on VSS.
     - supply_step_quiet, fault head_p_cr_to_vss
     - fixed in 536b6bb
   * - R8
     - The sweep's tau leaves out Cc's share.
     - minor
     - The sweep is now plain ngspice decks (benches/sweep/) that read C at PW
       at 1 GHz with the core attached, so Cc's share (about 21 fF) is in
       tau. At L = 1.0 um tau is 388 ps, not 288 ps (make sweep on 6ea1a8f,
       schematic, tt).
     - make sweep (doc/cosizing.csv)
     - fixed
   * - R9
     - false_flags counted flagged records, not FLAG rises.
     - minor
     - A bench-side clear pulses RST about 2 ns after each FLAG rise, and the
       figure counts the rises. The clear gives up after about 80 pulses in a
       record, so a line that stays asserted reads as about 80 a record, not
       thousands, and still fails its row.
     - noise benches' tests (two events read 2, none 0, three across two
       records 3, a missing record fails)
     - fixed
   * - R10
     - A test passed when ngspice hung.
     - minor
     - main stops at once without the sequencer's build, and the test fails on
       a time-out and on a printed "failures = 0".
     - tests/test_benches.py
     - fixed
   * - R11
     - The unit benches never ran, and no crossing run was recorded.
     - minor
     - ``make crossings`` runs each block's shortest bench at four crossings;
       results in doc/crossings.md, misses listed.
     - make crossings
     - fixed; the head misses there are listed
   * - R12
     - Attempt records cited a harness that is not in the project.
     - minor
     - Each record now says which figures came from which run, and that the
       harness's figures cannot be reproduced.
     - doc/attempts/
     - fixed
   * - R13
     - The comparator's weak overdrive sets the delay: 2.87 to 2.99 ns at
       ss_cold.
     - serious
     - The same comparator, with the PTAT keeper, head_n's feeds at
       L = 2.2 um and the tail's wider set path: on the head schematics the
       p-well delay is 0.76 to 1.92 ns at every corner and sample. head_p's
       cascode is now an svt pfet, so every sample flags at 30 fC, but the
       n-well delay still reaches 2.35 ns in one ss_hot sample (whole run of
       3c31d7a). The drawn heads are slower again (design
       notes, "Summing comparator against its own wiring").
     - flag_delay_pw, flag_delay_nw
     - p-well met on the schematics; n-well open, pending
   * - R14
     - The armed current has no room: 2.01 to 2.18 uA at tt.
     - serious
     - Not fixed, and worse with matched replicas (R4) and head_n's stronger
       feeds: 3.33 to 3.87 uA at tt (whole run of 3c31d7a, with head_p's svt cascode).
     - idd_armed
     - open, pending
   * - A1
     - Sizing alone cannot fit the mismatch into a third of the window.
     - serious
     - Not fixed. The candidate networks' half-widths stay under 15 mV at
       G_n (doc/windows.md).
     - detect and quiet rows with samples
     - open, pending
   * - A2
     - A static comparator needs about 8 uA at the trip without regeneration.
     - serious
     - Regeneration was tried (R1) and did not work at this current. Feedback
       at X has no loop gain until X has swung by a threshold, and a stage
       biased at its turn-on to cut that swing has only its bias current to
       move its own output (attempt 12 on detect_pw_20fc).
     - flag_delay_pw, idd_armed
     - open, pending
   * - A3
     - The window's temperature slope depends on the high-pass.
     - serious
     - The windows were measured again for three networks (doc/windows.md);
       the centre rises about 17 percent from cold to hot in each.
     - doc/windows.md
     - measured; no trip is fitted to it yet
   * - A4
     - READY can rise before the bias has started after power-up.
     - serious
     - The new PTAT reference has a start-up that draws only leakage once the
       loop runs. From a 1 us supply ramp both bias currents reach 90 percent
       within 1.3 to 3.9 us (extracted keeper) at the five corners. The
       heads' replica nodes settle within 6.13 us at ss_cold, so the minimum
       PD time is 9 us and the powerup bench releases PD exactly then (whole
       run of 0c0fffa).
     - bias_startup, bias_settled, powerup_replica_settled, powerup_strike
     - fixed; powerup_strike met on the head schematics
   * - A5
     - The sequencer's clock draws about 22 uA on DVDD.
     - serious
     - Not part of this work; the datasheet is not written yet.
     - datasheet
     - open
   * - B1
     - A comparator whose 300 ps pulse trip is within 10 percent of its
       slow-ramp trip needs about 1 uA of rest current in each sense, so the
       own peak-threshold rows cannot be met within 2 uA.
     - blocking
     - The rows trip_pulse_ramp_n/p, trip_centre_n/p with their mismatch
       twins and head_charge_strike are gone. head_window measures each
       head's slow-ramp and pulse trips at G, and the rows trip_pulse_n_* and
       trip_ramp_n_* hold head_n's to the architecture's table a corner,
       trip_window_n and trip_window_p each sample's pulse trip in its window,
       and trip_line_delay_n the trip-to-line delay.
     - head_window, noise_white (trip_window_n, trip_window_p)
     - rows in place; the heads in the tree miss them (signoff/pending)
   * - B2
     - The keeper's lvt unit flattened the bias to about T^0.5, opposite to
       what a summing head needs.
     - serious
     - A reference on the T-squared law was designed and drawn, and signs off
       as a leaf, but the heads in the tree miss 20 fC at ss_cold on it, so
       it is kept as a patch (doc/attempts/trip_tracking.md, attempt 1).
     - trip rows at five corners, detect_pw_20fc
     - open, pending (trip_tracking)
   * - B3
     - The 35 to 62 MHz high-pass lets low-passed noise add up on X.
     - serious
     - head_highpass now asks for 160 MHz. Candidates with Rb of 4 um reached
       152 to 262 MHz, but their pulse trips sat 1.6 to 3 times above the
       rows (doc/attempts/quiet_white_25ua.md, attempts 5 to 15).
     - head_highpass, quiet_lp_5ua
     - open, pending
   * - B4
     - The static ratio k is 1.4 to 1.8, and the load slips into triode near
       the rail.
     - serious
     - Fifteen summing candidates with k of 3.5 were placed by their trips
       and the estimate. The load units in triode store their channel charge
       on X (about 27 fF effective with fourteen units), so none was kept.
     - trip_ramp_n_*, quiet_white_25ua
     - open, pending
   * - B5
     - Detection was bought with noise immunity.
     - serious
     - Every attempt record gives the detection and the noise figures side by
       side, and no change that meets one binding row by missing another
       further is kept (the T-squared reference above, head_p's wider
       cascode in doc/attempts/head_p_line_delay.md).
     - doc/attempts/
     - followed
   * - B6
     - The armed current is 3.3 to 3.9 uA.
     - serious
     - Not fixed. head_rest now prints each head's own current: 1.64 uA for
       head_n and 1.74 uA for head_p at tt, nominal (schematic heads,
       ``signoff sim`` of head_rest on 20264a4).
     - idd_armed, head_rest
     - open, pending
   * - B7
     - The macro judges the heads on schematics that carry none of their
       wiring.
     - serious
     - Not fixed. With both drawn heads extracted in the macro, the heads need
       18.1 to 24.3 fC on the p-well and 29.9 to 34.7 fC on the n-well at
       the five corners (doc/margins.md).
     - detect_pw_20fc, flag_delay_pw with layout keys
     - open, pending (layout_head_n, layout_head_p)
   * - B8
     - head_p's trips sit far from its window, and with samples it seemed to
       set most white-noise flags.
     - serious
     - A probe of both samples' records at tt shows every FLAG rise set by
       head_n and LP never above 27 mV (design notes, "White-noise flags at
       tt come from head_n"). head_p's pulse trips are 140 to 213 mV at G_p.
       Four summing variants of head_p were tried and none kept
       (doc/attempts/detect_nw_30fc.md).
     - noise_white with samples, trip_window_p
     - probed; the summing head_p is open
   * - B9
     - The design point assumed a steeper sense than the kit has.
     - blocking
     - The trips are in volts and the estimate takes n = 1.65. The candidates
       show two charges that the 0.33 fC budget leaves out: the load's stored
       channel charge and the comparator's second node, each larger than the
       budget (design notes, "Regenerative comparator on a summing node at
       the rail").
     - idd_armed, head_window, head_rest
     - open, pending
   * - B10
     - One high-pass for every corner put ff_cold outside its window.
     - serious
     - head_highpass is judged at every corner, and head_n has a pulse-trip
       and a ramp-trip row a corner.
     - head_highpass, trip_pulse_n_*, trip_ramp_n_*
     - rows in place; open, pending
   * - B11
     - The reference's process spread and mismatch were left out of the trip
       budget.
     - serious
     - The T-squared candidate moves with the resistor corner, but its IBN
       sigma is 10.1 percent at tt, about 6.8 mV at G_n at 3 sigma (attempt 1
       on trip_tracking).
     - trip rows with samples
     - open, pending
   * - B12
     - A static comparator is too slow at the worst offset sample.
     - serious
     - trip_line_delay_n holds the delay from a pulse of 1.1 times the least
       one to LN at every sample. No regenerative head was kept.
     - trip_line_delay_n, flag_delay_pw
     - open, pending
   * - B13
     - With a T-squared bias the minimum PD time grows at ss_cold.
     - minor
     - The keeper in the tree is unchanged, so the minimum PD time stays at
       9 us. The T-squared candidate starts within 1.39 us at ss_cold, and the
       minimum PD time must be taken again with it and the heads it serves.
     - bias_startup, powerup_strike, powerup_replica_settled
     - unchanged; to be taken with the new bias
   * - C1
     - In 2 to 12 percent of mismatch samples a head rests with its line
       asserted, so FLAG sets with no strike.
     - blocking
     - Not mended: a larger load ratio or better-matched load costs
       detection (doc/attempts/rest_lines.md).
     - rest_lines, rest_lines_60
     - open, pending
