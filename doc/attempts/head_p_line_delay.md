# head_p_line_delay (60 fC out of NW to LP at mid-supply, at most 800 ps, extracted)

Best figure: 562, 786, 715, 439 and 629 ps at tt, ss_hot, ss_cold, ff_cold and ff_hot, from `signoff sim signoff/head_p.toml head_p_line --corner C` on the extracted head_p of commit dff145c, so the row is met at every corner. The schematic gives 538 ps at ss_hot (`--schematic`, same commit), so the wiring now costs about 250 ps there.

| Attempt | What was tried | tt | ss_hot | ss_cold | ff_cold | ff_hot | Kept |
|---|---|---|---|---|---|---|---|
| 0 | Drawn head_p as it was (3f218aa) | 738 | 1083 | 997 | 560 | 850 | |
| 1 | X loads placed next to the comparator and the feeds beyond them, so that X's track no longer passes over two feed units (677b2cf) | 707 | 1026 | 954 | 537 | 793 | yes |
| 2 | Attempt 1 with the first inverter's pfet Mi2p at W 1.26 instead of 0.42, the driver nfet Mi3n at 1.26 instead of 0.42 and the restoring pfet Mi3p at 0.42 instead of 0.84 (07877f2) | 633 | 906 | 814 | 492 | 742 | yes |
| 3 | Attempt 2 with the cascode Mc at W 1.26 instead of 0.84 (its gate track raised from 5.5 to 5.9 um to clear Mc's taller gate pad) | 610 | 882 | 723 | 479 | 729 | no |
| 4 | Attempt 2 redrawn with the feed and load units upright (channel vertical, 1.3 um pitch) in one common-centroid row, F F L L L L L F F, the loads' drains on one metal1 bar that reaches the X track once (5f58f14) | | 856 | 766 | | | yes |
| 5 | Mc moved out of the comparator group to stand over the loads, so its drain drops onto X's bar and XC's track ends 5 um sooner (db3db92) | | 833 | 752 | | | yes |
| 6 | XC's track lowered from 3.6 to 2.4 um, further from G, on a tree of attempt 5 | | | | | | no |
| 7 | G's track moved above R's, just under the sense gates (G 6.95 um, R 6.5 um), on a tree of attempt 5 | | 822 | 749 | | | no |
| 8 | Attempt 7 with R at 6.1 um | | 819 | 749 | | | no |
| 9 | Attempt 7 with R at 6.45 um and the notches filled, Mq's drain moved to its right so that Y no longer crosses X, and the loads' bar raised clear of the gate contacts (003eb30) | | 815 | 745 | | | yes |
| 10 | Attempt 9 with Mc lowered to just over the loads in a well of its own, and the upper well's lower edge raised by 0.35 um | | 804 | 732 | | | no |
| 11 | Attempt 10 with the wells as before, and Mc's drain dropping straight onto the bar (aeded8b) | | 803 | 730 | | | yes |
| 12 | X's track lowered from 1.5 to 1.1 um, the units 0.4 um closer to Mq (9c9b1cf) | | 798 | 727 | | | yes |
| 13 | Mc's source reaches XC from the upper end of its pad (1146996) | | 798 | 726 | | | yes |
| 14 | Y, YB and YD tracks and the output pfets 0.5 um lower (7dfe1c2) | | 794 | 723 | | | yes |
| 15 | The same, another 0.5 um lower (9dc00a9) | | 791 | 719 | | | yes |
| 16 | The feed pairs joined at pad level instead of on the raised bar (95fa634) | | 789 | 718 | | | yes |
| 17 | Unit pitch 1.2 um instead of 1.3 (dff145c) | 562 | 786 | 715 | 439 | 629 | yes |

Attempt 1 took X's extracted wiring from 4.48 to 3.61 fF and changed nothing else, since the schematic is the same. Attempt 2 also changes the schematic, so strike_nw was run with the five samples at every corner (`signoff sim signoff/jords.toml strike_nw --corner C -j 2`, schematic heads, on a tree whose head_p was that of 07877f2): the least n-well charge is 23.4 to 29.6 fC over the 25 samples, as before, and FLAG comes after 0.84 to 2.25 ns, against 0.86 to 2.35 ns before. flag_delay_nw therefore still misses in sample 4 at ss_hot, by less. Attempt 3 meets the row at ss_cold but moves sample 4 at ss_hot to 2.48 ns and its least charge to 29.9 fC, because the wider cascode lowers XC and with it the ceiling on X (doc/design_notes.md, "Cascode ceiling on head_p's X"). It misses flag_delay_nw further and is not kept.

Other changes were tried at ss_hot with plain ngspice on the deck that `signoff sim` wrote, by editing the extracted netlist. On attempt 1's netlist with attempt 2's sizes, removing every wiring capacitor on X saves 202 ps, on XC 123 ps and on Y 88 ps, and Mq at W 1.26 instead of 0.84 saves 14 ps (11 ps at W 1.68 on attempt 2's own netlist). A regenerating pfet from Y back onto X, with the reset devices it needs (a pull-down on X from RST and a pull-up on Y from its complement), made the line 205 ps slower on attempt 2's netlist, 180 ps of it from the reset devices alone, which load X and Y before the loop has any gain. The row at ss_hot therefore needs X's wiring brought from 3.6 fF to about 2 fF or a comparator that does not sum charge on X, and it stays on the pending list.

## The redraw around the units (attempts 4 to 17)

These attempts change only the drawing of head_p, so the schematic and the macro's rows stay as on 07877f2. Every figure in the table comes from `signoff sim signoff/head_p.toml head_p_line --corner C` on the extracted layout, on the commit named in the row, or for attempts 6, 7, 8 and 10 on the working tree of the row before, changed as the row says and never committed. Attempt 6 was only extracted: XC's coupling to G fell from 1.09 to 0.96 fF but XC's total rose from 3.97 to 4.17 fF, so it was not simulated. Attempts 7 and 8 left Magic DRC errors (a notch between the sense gate pads and their vias, the MIM spacing of G's landing to Cc, and in attempt 8 R's via 0.12 um from Mk's drain pad), which attempt 9 removes. Attempt 10 left nwell spacing errors between the raised well edge and the generators' own wells, so the wells went back. Magic DRC (full rules) and the PDK's KLayout deck on one thread found no error on every kept commit from attempt 5 on.

The extracted wiring, summed over every coupling of the node, from `signoff extract signoff/head_p.toml head_p`:

| Extracted wiring (fF) | X | XC | Y | YB | YD | G |
|---|---|---|---|---|---|---|
| attempt 2 (07877f2) | 3.59 | 4.43 | 2.36 | 1.89 | 1.52 | 15.29 |
| attempt 4 (5f58f14) | 2.48 | 4.57 | 2.33 | 1.88 | 1.52 | 15.27 |
| attempt 17 (dff145c) | 1.93 | 4.10 | 1.82 | 1.66 | 1.38 | 15.55 |

On the decks that `signoff sim` wrote at ss_hot, run in plain ngspice with one coupling set to zero at a time, XC's coupling to G cost about 47 ps per fF (0.53 fF, 003eb30) and X's coupling to Y about 120 ps per fF (0.24 fF, db3db92), against 17 to 22 ps per fF for XC or Y to a rail (003eb30). G and XC, and X and Y, move apart during a strike, so their couplings count about twice. That is why attempt 9 puts the G track right under the sense gates and takes Y off Mq's other side. The margin at ss_hot is 14 ps.

