# detect_pw_20fc (20 fC on the p-well at every corner and sample)

Best figure, now: 16.7 to 19.8 fC over five samples at tt and 13.3 to 20.9 fC over all 25 samples, 4 of them over 20 fC at ss_hot and ss_cold (attempt 9 below). Before the revised head: 17.8 fC nominal and 17.2 to 20.0 fC over five samples at tt, 23.4 to 25.7 fC at ss_hot, and no bracket at ff_cold, where one sample flags at 4 fC (schematic, second-order Gear). These figures come from the whole `signoff run signoff/jords.toml` that .ci/run made on a clean clone of commit 4330467. The nominal one is reproduced by `signoff sim signoff/jords.toml strike_pw --corner tt --samples 0` on commit a745659, which gives 17.8 fC and a delay of 1.29 ns. The head schematics are the same in both commits.

| Attempt | What was tried | Figure at tt | Why it missed | Where the figure comes from |
|---|---|---|---|---|
| 1 | The plan's head: Nh2 (4 um2) on the coupled gate with a current-source load at X and an inverter | X moved 0.1 to 0.2 V at 20 fC, nothing detected up to 30 fC | Charge at X too small for its capacitance (design notes, common-source sense) | by-hand harness |
| 2 | Cascoded sense, X loaded by about 1.5 times I0, comparator pfet against a replica-biased sink, I0 0.7 uA, Nh1 L = 0.7 um | 16 fC | Met at tt, but the low-threshold comparator leaked past its sink at ff_hot and head_p's load margin collapsed under mismatch | by-hand harness |
| 3 | Regular-threshold comparators, both X loads at twice I0, Cc 180 fF, Nh1 L = 1.0 um (the first cut as committed) | 17.8 fC | Met at tt, but the trip only scales with temperature (one reference), so it misses at ss_hot and lets 4 fC through in some ff_cold samples | `signoff sim` on a745659, and the whole run of 4330467 |

The by-hand harness ran the macro as a plain ngspice deck at one corner, outside the sign-off tool. Its deck is not kept, and the designs of attempts 1 and 2 were never committed, so those figures cannot be reproduced from the project. The same harness gave 18.3 fC for attempt 3, and earlier whole runs under backward Euler gave 17.5 fC, but the commit of those runs was not recorded. Neither figure is used above.

## Attempts on the revised head

These runs used the project's own benches through `signoff sim` at one corner, nominal devices, on commit 536b6bb, with head_n's netlist replaced by the variant described (the variants were not committed, so each row says exactly what changed against the first cut). The keeper is the first cut's unless the row says otherwise.

| Attempt | What was tried | Figure | Why it missed |
|---|---|---|---|
| 4 | Faster high-pass and a matched replica: Rb L = 6 um (about 7 kohm, high-pass near 160 MHz at tt), Cr 1.7 pF, four replica units at the sense's current density, first cut's comparator | 22.3 fC at tt, 1.99 uA armed | The comparator sums the sense current on X, and the faster high-pass cuts the tail of the gate's excursion (20 fC peaks at 104 mV at G against 114 mV), so less charge reaches X |
| 5 | Attempt 4 with a low-threshold comparator pfet (pfet_01v8_lvt, W 0.84, L 0.35) | 18.6 fC and 1.55 ns at tt, 26.5 fC at ss_hot, 21.2 fC at ss_cold, 14.4 fC at ff_cold | At ff_hot X rests 70 mV below VDD and the low-threshold pfet outruns its sink, so FLAG is set with no strike. The spread over the corners follows the keeper's bias, which moves with the supply |
| 6 | A peak comparator: a cross-coupled nfet pair fed from its sources by the sense drains, so that the sense current is the latch's tail, with pfet loads from the bias mirror | nothing detected, not even a 100 mV, 300 ps step at G | The sense drains' node follows a step at G by 0.7 to 1.8 times its size through the devices' gate-drain charge, and the sense current must discharge it before the pair can steer anything. With a cascode in between, the drains' node still jumps 80 mV and falls at about 0.4 V/ns |
| 7 | Diagnosis, not a design: attempt 4's head with the keeper's outputs replaced by ideal currents proportional to absolute temperature (81, 104 and 138 nA at -40, 27 and 125 C) | 19.2 to 24.3 fC over the five corners, against 14.4 to 26.5 fC with the keeper's own bias | Shows that most of the corner spread comes from the keeper's supply-dependent bias, not from the head. The level stays above 20 fC because of attempt 4's high-pass |
| 8 | The committed head (536b6bb): the first cut's comparator and network, Cr 1.7 pF on the sense sources' rail, four replica units at the sense's density | 17.8 fC and 1.29 ns at tt, 2.89 uA armed | Keeps the first cut's detection at tt with matched replicas, at 0.9 uA more supply current. The corners wait for a supply-independent bias, and the trip still sums charge on X (design review R1) |

| 9 | Attempt 8 with the keeper's PTAT reference (flat within 1.9 to 3.3 percent over the supply) and head_p's X load from five feed units, as committed in c366127 | 16.7 to 19.8 fC at tt, 13.3 to 20.9 fC over all 25 samples, 14.7 to 19.5 fC on nominal devices at the five corners | Four samples at ss_hot and ss_cold still need up to 20.9 fC, and FLAG comes after 2 ns there. The bias no longer follows the supply, but the comparator still sums charge and its trip is still proportional to absolute temperature |

The per-corner figures of attempts 5 and 7 came from one `signoff sim` call per corner on the same variant. Attempt 9's figures come from the whole run of `signoff run signoff/jords.toml` by .ci/run on a clean clone of c366127.


## Attempts at a static trip near the window

These raise head_n's static trip towards the window's centre by loading X with more than the sense's rest current. They were run with `signoff sim` of the committed noise_white and strike_pw benches at tt, nominal devices, on 9dda610 with head_n's netlist replaced by the variant (not committed). The committed head gives a ramp trip of 32.3 mV, a 300 ps pulse trip of 101.6 mV and 17.8 fC in the same runs.

| Attempt | What was tried | Figure at tt | Why it missed |
|---|---|---|---|
| 10 | Feeds L = 6 um (rest current in the sense about 0.28 uA instead of 0.67 uA), X load W = 1.1, L = 0.5, comparator pfet pfet_01v8_lvt W = 0.84, L = 0.35 | ramp trip 79.2 mV, pulse trip 151.5 mV (91 percent over), 27.6 fC; 0 false flags over the three white records | The static trip now sits near the window's lower edge (white peak 84.9 mV, strike 115.6 mV), but the pulse must move X by about a threshold with only the excess of the sense current over a load nine times its rest, and at this rest current that needs a pulse far above the strike |
| 11 | The committed feeds (0.67 uA rest), X load W = 1.7, L = 0.5, the same low-threshold comparator pfet | ramp trip 51.6 mV, pulse trip 117.3 mV (128 percent over), 21.2 fC | The same charge at X, with more rest current: the pulse trip moves up with the static one and passes the 20 fC strike (113.3 mV) before the static trip reaches the low-passed noise's largest peaks at the hot corners |

| 12 | Attempt 10's sense and X load (feeds L = 5 um), with the comparator pfet's gate coupled from X through an 18 fF MIM capacitor and biased at its own turn-on by a diode replica (pfet W = 0.84, L = 0.5, at about 20 nA from an nfet on R) through 100 um of xhigh_po, so that X needs to fall by tens of millivolts rather than a threshold | ramp trip 79.8 mV, pulse trip 156.1 mV (96 percent over), 28.8 fC, 3.18 uA armed; 0 false flags | In a transient of the 20 fC strike at tt (a probing deck run through `signoff sim` and not kept) the sense drains' node jumped 90 mV with G and took 200 ps to come back, so X fell only 70 mV, and after it fell the coupled pfet at 20 nA moved its output by 8 mV in 500 ps. The coupling cut the swing at X, but the stage behind it had no current to use it. Its output also rested at 0.58 V, between the rails, at the sizes that let it move at all |
| 13 | Not a peak threshold: the committed head with its replica feeds at L = 2.2 um instead of 2.5 um (about 15 percent more rest current in the sense and the replica), with the keeper of 9a52ddd, as committed in 00ed53f | 16.9 to 19.2 fC and 1.46 to 1.81 ns at ss_hot over the five samples (before 18.9 to 20.9 fC, two without a flag at 20 fC), 14.4 to 18.1 fC and 1.34 to 1.72 ns at ss_cold (before 16.7 to 19.5 fC, up to 2.16 ns); armed current 3.60 to 4.01 uA at tt | Meets the row at the slow corners on the schematic, at 0.2 uA more armed current (idd_armed, attempt 7). The trip still sums charge, so the noise rows stay open, and the head's extracted wiring is not in these figures |

Figures of attempt 13 come from `signoff sim` of strike_pw at ss_hot and ss_cold with the five samples, on a copy of signoff/jords.toml with the variant as head_n's schematic, on the tree of ae99ab8; the whole run that follows it is in the README.

Attempts 10 to 12 show the budget behind design review R1 and A2 (doc/design_notes.md, "Peak threshold against the head's current").
