# idd_armed (armed supply current at most 2 uA at tt)

Best figure: 1.95 uA at the operating point, 2.01 to 2.18 uA over the three mismatch samples of the idd bench (schematic, tt). The heads take 0.98 uA (head_n) and 0.76 uA (head_p), the keeper 0.21 uA.

| Attempt | What was tried | Figure | Why it missed |
|---|---|---|---|
| 1 | Sense current cut by 10 percent in both heads (replica feed L 2.5 to 2.8 um in head_n, 2.8 to 3.1 um in head_p) | 1.80 uA at the operating point | Met the current, but the least detected p-well charge rose from 18.3 to 19.7 fC nominal at tt, leaving no room for mismatch under 20 fC, so it was not kept |
| 2 | Keeper bias halved (IBN = IBP = 0.05 uA) with the heads' bias diodes shortened from 4 to 2 um to keep their mirror ratios | 55 uA | The shorter nfet diode changed head_p's mirror ratio, its X load fell below the sense current and LP was held high against the keeper |

Both attempts were made with the harness that runs the macro at one corner outside the sign-off tool. The current is set by the standing current the sense needs for 20 fC, so the row waits for a head with more charge per microamp.
