# detect_pw_20fc (20 fC on the p-well at every corner and sample)

Best figure: 17.8 fC nominal and 17.2 to 20.0 fC over five samples at tt, 23.4 to 25.7 fC at ss_hot, and no bracket at ff_cold where one sample flags at 4 fC (schematic, whole sign-off run by .ci/run on a clean clone of 4330467, second-order Gear). Under backward Euler, in earlier whole runs, the nominal read 17.5 fC.

| Attempt | What was tried | Figure at tt | Why it missed |
|---|---|---|---|
| 1 | The plan's head: Nh2 (4 um2) on the coupled gate with a current-source load at X and an inverter | X moved 0.1 to 0.2 V at 20 fC, nothing detected up to 30 fC | Charge at X too small for its capacitance (design notes, common-source sense) |
| 2 | Cascoded sense, X loaded by about 1.5 times I0, comparator pfet against a replica-biased sink, I0 0.7 uA, Nh1 L = 0.7 um | 16 fC | Met at tt, but the low-threshold comparator leaked past its sink at ff_hot and head_p's load margin collapsed under mismatch |
| 3 | Regular-threshold comparators, both X loads at twice I0, Cc 180 fF, Nh1 L = 1.0 um | 17.5 fC (18.3 fC in the harness) | Met at tt; the trip only scales with temperature (one reference), so it misses at ss_hot and lets 4 fC through in some ff_cold samples |
