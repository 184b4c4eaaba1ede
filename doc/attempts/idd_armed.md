# idd_armed (armed supply current at most 2 uA at tt)

Best figure: 1.95 uA nominal and 2.01 to 2.18 uA over the three mismatch samples of the idd bench (schematic, tt). The samples come from the whole `signoff run signoff/jords.toml` that .ci/run made on a clean clone of commit 4330467. The nominal figure is reproduced by `signoff sim signoff/jords.toml idd --corner tt --samples 0` on commit a745659 (1.95 uA, the mean over 200 ns of transient).

The split between the blocks, 0.98 uA in head_n, 0.76 uA in head_p and 0.21 uA in the keeper, was read from the by-hand harness described below. No bench in the project prints it.

| Attempt | What was tried | Figure | Why it missed |
|---|---|---|---|
| 1 | Sense current cut by 10 percent in both heads (replica feed L 2.5 to 2.8 um in head_n, 2.8 to 3.1 um in head_p) | 1.80 uA at the operating point | Met the current, but the least detected p-well charge rose from 18.3 to 19.7 fC nominal at tt, leaving no room for mismatch under 20 fC, so it was not kept |
| 2 | Keeper bias halved (IBN = IBP = 0.05 uA) with the heads' bias diodes shortened from 4 to 2 um to keep their mirror ratios | 55 uA | The shorter nfet diode changed head_p's mirror ratio, its X load fell below the sense current and LP was held high against the keeper |

Both attempts were made with a by-hand harness that ran the macro as a plain ngspice deck at one corner, outside the sign-off tool. Its deck is not kept and neither design was committed, so these figures cannot be reproduced from the project. The current is set by the standing current that the sense needs for 20 fC, so the row waits for a head with more charge per microamp.

## Attempts on the revised head

Made with `signoff sim` on the project's idd and strike_pw benches at tt, nominal devices, on commit 536b6bb, with head_n's netlist changed as described (not committed).

| Attempt | What was tried | Figure | Why it missed |
|---|---|---|---|
| 3 | Four replica units at the sense's current density in both heads (design review R4), as committed in 536b6bb | 2.89 uA | The replica now draws as much as the sense, about 0.6 uA in each head |
| 4 | As 3, with head_n's replica feeds at L = 5 um (about half the current) and a smaller X load (W 0.42, L 0.6) | 2.20 uA | The least detected p-well charge rose to 22.8 fC at tt |
| 5 | As 3, with head_n's replica feeds at L = 3.5 um | 2.50 uA | The least detected p-well charge rose to 20.0 fC at tt |

| 6 | As 3, with the keeper's PTAT reference and head_p's bias diode at L = 6 um (its feeds 1.4 times stronger, for detection at the hot corners), as committed in c366127 | 3.36 to 3.89 uA over the three samples (whole run of c366127) | head_p's standing current rose with its feeds |
| 7 | As 6 with the keeper of 9a52ddd (one lvt K unit, narrow diode units), and head_n's replica feeds at L = 2.2 um instead of 2.5 um (about 15 percent more rest current), as committed in 00ed53f, for detection and delay at the slow corners | 3.60 to 4.01 uA over the three samples (`signoff sim signoff/jords.toml idd --corner tt` on the tree of ae99ab8, with the variant in a copy of jords.toml) | The extra sense and replica current is the price of 20 fC at ss_hot with the summing comparator (detect_pw_20fc, attempt 13); the row moves further away |

With matched replicas the supply current is about twice the sense current plus the bias, and the first cut's comparator needs about 0.7 uA of sense current for 20 fC, so the row stays open until the head detects with less current.

