# head_p_line_delay (60 fC out of NW to LP at mid-supply, at most 800 ps, extracted)

Best figure: 633, 906, 814, 492 and 742 ps at tt, ss_hot, ss_cold, ff_cold and ff_hot, from `signoff sim signoff/head_p.toml head_p_line --corner C` on the extracted head_p of commit 07877f2. The schematic gives 538 ps at ss_hot (`--schematic`, same commit), so the wiring still costs about 370 ps there.

| Attempt | What was tried | tt | ss_hot | ss_cold | ff_cold | ff_hot | Kept |
|---|---|---|---|---|---|---|---|
| 0 | Drawn head_p as it was (3f218aa) | 738 | 1083 | 997 | 560 | 850 | |
| 1 | X loads placed next to the comparator and the feeds beyond them, so that X's track no longer passes over two feed units (677b2cf) | 707 | 1026 | 954 | 537 | 793 | yes |
| 2 | Attempt 1 with the first inverter's pfet Mi2p at W 1.26 instead of 0.42, the driver nfet Mi3n at 1.26 instead of 0.42 and the restoring pfet Mi3p at 0.42 instead of 0.84 (07877f2) | 633 | 906 | 814 | 492 | 742 | yes |
| 3 | Attempt 2 with the cascode Mc at W 1.26 instead of 0.84 (its gate track raised from 5.5 to 5.9 um to clear Mc's taller gate pad) | 610 | 882 | 723 | 479 | 729 | no |

Attempt 1 took X's extracted wiring from 4.48 to 3.61 fF and changed nothing else, since the schematic is the same. Attempt 2 also changes the schematic, so strike_nw was run with the five samples at every corner (`signoff sim signoff/jords.toml strike_nw --corner C -j 2`, schematic heads, on a tree whose head_p was that of 07877f2): the least n-well charge is 23.4 to 29.6 fC over the 25 samples, as before, and FLAG comes after 0.84 to 2.25 ns, against 0.86 to 2.35 ns before. flag_delay_nw therefore still misses in sample 4 at ss_hot, by less. Attempt 3 meets the row at ss_cold but moves sample 4 at ss_hot to 2.48 ns and its least charge to 29.9 fC, because the wider cascode lowers XC and with it the ceiling on X (doc/design_notes.md, "Cascode ceiling on head_p's X"). It misses flag_delay_nw further and is not kept.

Other changes were tried at ss_hot with plain ngspice on the deck that `signoff sim` wrote, by editing the extracted netlist. On attempt 1's netlist with attempt 2's sizes, removing every wiring capacitor on X saves 202 ps, on XC 123 ps and on Y 88 ps, and Mq at W 1.26 instead of 0.84 saves 14 ps (11 ps at W 1.68 on attempt 2's own netlist). A regenerating pfet from Y back onto X, with the reset devices it needs (a pull-down on X from RST and a pull-up on Y from its complement), made the line 205 ps slower on attempt 2's netlist, 180 ps of it from the reset devices alone, which load X and Y before the loop has any gain. The row at ss_hot therefore needs X's wiring brought from 3.6 fF to about 2 fF or a comparator that does not sum charge on X, and it stays on the pending list.
