Design review findings
======================

The plan of the architecture was reviewed twice before and during the first
cut. The first review's findings are F1 to F9 (design review of the
architecture). The second review's cases are S1 to S3. Each row gives the
failing case, how serious it is, what the first cut does about it, the row or
run that covers it, and where it stands. Figures are from the schematic, run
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
     - The co-sizing sweep over Nh1's length and the well load was run at tt.
       The first cut needed a longer shunt than the plan's 100 to 200 ps to
       reach 20 fC at the power the heads are allowed.
     - make sweep (doc/cosizing.csv), detect_pw_20fc at ss_hot
     - open: up to 25.7 fC at ss_hot (whole run of 4330467)
   * - F4
     - A bias gated by PD is still settling when READY rises.
     - serious
     - The bias runs in power-down. The replica node is decoupled by Cr, about
       0.6 pF. The main bench wakes with PD 100 ps before an edge and strikes
       at READY + 1 ns, and the wake bench adds white noise.
     - main_tt, main_corners, ready_20ns, wake_no_flag
     - main_tt met; the other rows are pending on F2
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
     - Samples as in the locked limits. Each configuration's wall time is
       printed by .ci/run.
     - .ci/run
     - the sign-off took 809 s of wall time on 8 cores in the whole run of
       4330467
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
       (5.4 us at ff_cold), so the datasheet asks for PD to stay high for
       15 us after VDD is valid. The powerup bench ramps VDD, releases PD after
       15 us and strikes 1 ns after READY.
     - powerup_strike
     - fixed at tt; the other corners are pending with the detect rows
