# detect_pw_20fc (20 fC on the p-well at every corner and sample)

Best figure: 17.8 fC nominal and 17.2 to 20.0 fC over five samples at tt, 23.4 to 25.7 fC at ss_hot, and no bracket at ff_cold, where one sample flags at 4 fC (schematic, second-order Gear). These figures come from the whole `signoff run signoff/jords.toml` that .ci/run made on a clean clone of commit 4330467. The nominal one is reproduced by `signoff sim signoff/jords.toml strike_pw --corner tt --samples 0` on commit a745659, which gives 17.8 fC and a delay of 1.29 ns. The head schematics are the same in both commits.

| Attempt | What was tried | Figure at tt | Why it missed | Where the figure comes from |
|---|---|---|---|---|
| 1 | The plan's head: Nh2 (4 um2) on the coupled gate with a current-source load at X and an inverter | X moved 0.1 to 0.2 V at 20 fC, nothing detected up to 30 fC | Charge at X too small for its capacitance (design notes, common-source sense) | by-hand harness |
| 2 | Cascoded sense, X loaded by about 1.5 times I0, comparator pfet against a replica-biased sink, I0 0.7 uA, Nh1 L = 0.7 um | 16 fC | Met at tt, but the low-threshold comparator leaked past its sink at ff_hot and head_p's load margin collapsed under mismatch | by-hand harness |
| 3 | Regular-threshold comparators, both X loads at twice I0, Cc 180 fF, Nh1 L = 1.0 um (the first cut as committed) | 17.8 fC | Met at tt, but the trip only scales with temperature (one reference), so it misses at ss_hot and lets 4 fC through in some ff_cold samples | `signoff sim` on a745659, and the whole run of 4330467 |

The by-hand harness ran the macro as a plain ngspice deck at one corner, outside the sign-off tool. Its deck is not kept, and the designs of attempts 1 and 2 were never committed, so those figures cannot be reproduced from the project. The same harness gave 18.3 fC for attempt 3, and earlier whole runs under backward Euler gave 17.5 fC, but the commit of those runs was not recorded. Neither figure is used above.
