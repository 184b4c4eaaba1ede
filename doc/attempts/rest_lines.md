# rest_lines and rest_lines_60 (no line asserted at rest in any mismatch sample)

Best figure: the heads in the tree rest with a line asserted in 1 of 200 samples at tt, 21 of 200 at ss_cold, 9 of 200 at ff_hot, 2 of 60 at ff_cold and none of 60 at ss_hot on their schematics (`signoff sim signoff/jords.toml rest` at each corner on a76be4c), and in 1, 24, 11, 2 and 0 with both drawn heads (`make rest-drawn` on f2ea5fc, the same circuit). Attempt 3 brings every count to zero, but it loses detect_nw_30fc at four corners and detect_pw_20fc at ss_cold, so nothing was committed.

Each attempt changes the heads' schematics in a copy of signoff/jords.toml and runs, one bench at one corner at a time with `signoff sim`, the rest bench with the rows' samples, strike_pw and strike_nw with the five samples of the locked rows, and noise_white and noise_lp with their two samples, on the tree of a76be4c, so every figure below is from the head schematics. The static trip is the offset of G from R, in mV, at which the line switches at DC, from a probing deck outside the project (a bisection on a current pushed through Rb into G and out of R, so that the replica keeps its own feed) with `--samples 100`; a sample rests tripped when its static trip is below zero. The least of mean over sigma across the five corners is given for each head.

| | Tree (a76be4c) | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| What changed | | head_n's load Ml at W 0.42, L 0.35 instead of W 0.55, L 0.5; head_p's X load seven feed units instead of five (k 1.75) | attempt 1 with the shunts lengthened, head_n's Nh1 to L 2.0 and head_p's Mh1 to L 0.8 | head_n's bias diode, feeds and load from one pfet unit (W 0.42, L 0.5): Mb a string of seven units, each feed a string of four, the load two units, so k is 2 at every corner; head_p as in attempt 1 |
| Samples with a line asserted: tt, ss_cold, ff_hot of 200; ss_hot, ff_cold of 60 | 1, 21, 9; 0, 2 | 0, 1, 0; 0, 0 | 0, 1, 0; 0, 0 | 0, 0, 0; 0, 0 |
| head_n static trip, mean (sigma) at ss_cold; least mean over sigma | 7.3 (6.3) mV; 1.2 | 19.0 (7.4) mV; 2.6 | as attempt 1 | 31.1 (5.3) mV; 5.3 at ff_cold |
| head_p static trip, mean (sigma) at ff_hot; least mean over sigma | 8.5 (5.2) mV; 1.6 | 32.9 (4.7) mV; 5.4 at ff_cold | as attempt 1 | as attempt 1 |
| detect_pw_20fc over the five corners (fC) | 11.9 to 19.2 | 15.8 to 21.4, over 20 in 4 runs at tt, ss_hot and ff_cold | 13.0 to 18.3 | 13.6 to 20.9, over 20 in all 5 at ss_cold |
| flag_delay_pw, worst (ns) | 1.92 (ss_cold) | 2.20 (ss_cold) | 1.63 (ss_hot) | no figure at ss_cold, 1.83 elsewhere |
| detect_nw_30fc over the five corners (fC) | 23.4 to 29.6 | 27.9 to 40, over 30 at every corner, no figure in one run at ff_hot | 24.5 to 35.5, over 30 at tt, ss_hot and ff_hot | 25.9 to 38.6, over 30 at every corner but ss_cold |
| quiet_white_25ua, FLAG rises by sample: tt, ss_hot, ss_cold, ff_cold, ff_hot | 33 56, 16 19, 141 144, 0 0, 180 219 | 0 and no figure (the transient stopped), 0 0, 0 0, 0 0, 0 0 | 125 137, 83 84, 158 152, 39 59, 170 183 | 0 0, 0 and no figure (the transient stopped), 0 0, 0 0, 26 132 |
| quiet_lp_5ua, the same | 19 26, 28 40, 128 144, 0 0, 17 34 | 0 0, 5 6, 17 17, 0 0, 0 0 | 66 68, 79 79, 141 139, 7 7, 26 36 | 0 0, 15 25, 0 0, 0 0, 0 15 |

The tree's detection figures come from the same `signoff sim` runs of strike_pw and strike_nw on a76be4c, and its noise figures from the whole run of 689a20d, whose heads are the same.

## Why each missed

1. A larger static ratio keeps X at its rail in every sample but one, and it cuts the noise flags almost to nothing, but the summing comparator then needs more charge from a strike. head_n at ss_cold still has 2.6 sigma of margin, because its short load loses current at -40 C against the long feeds, and its shorter channel matches worse (7.4 mV instead of 6.3). head_p with seven load units misses 30 fC at every corner. This is the trade of design review B5 again.
2. Longer shunts raise the wells' excursion and win back p-well detection (13.0 to 18.3 fC), but the noise excursions grow faster than the strike's, and the white records set more FLAG rises than in the tree at four corners (125 and 137 at tt against 33 and 56). head_p's longer shunt did not bring the n-well under 30 fC.
3. One unit for head_n's bias diode, feeds and load makes the static ratio the same at every corner (the trip sits at 27 to 40 mV) and takes the load's mismatch down to two units' worth, so head_n rests clear by 5.3 sigma or more. Its detection is unchanged at ss_hot (18.3 to 18.9 fC against 17.2 to 19.2), the samples sit much closer together, but at ss_cold the ratio rises from 1.21 to 2 and 20 fC is missed in all five samples (20.3 to 20.9 fC). head_p as in attempt 1. The larger ratios also cut the noise flags to none at four corners, though ff_hot's white records still set 26 and 132.

The three attempts show that neither head can rest clear with margin in these circuits without losing a detection row. In head_n the ratio that holds X at ss_cold is what the ss_cold delay spends (1.92 ns against 2 ns in the tree). In head_p four of the 5.2 mV of spread come from the sense and replica rows themselves, and a larger row adds gate capacitance on G, which the n-well cannot spare (29.6 fC against 30 fC at ss_hot in the tree). A lower spread from larger load units adds their channel charge to X (doc/design_notes.md, "Regenerative comparator on a summing node at the rail"). The rows therefore stay pending with the tree's figures.
