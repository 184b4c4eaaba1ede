# Margins

`make margins` runs the macro with both drawn heads extracted (benches/margins.toml, which adds head_n's and head_p's layouts to signoff/jords.toml), on nominal devices at the five corners. For each corner it bisects the least charge that sets FLAG on each well (strike_pw and strike_nw), and runs the three white and the three low-passed records at 1.0, 1.1, 1.2 and 1.3 times their level until one sets FLAG. The figures below come from `make margins` on 79f1cb6 (the only uncommitted change was signoff/pending and a layout plot), with the heads of that tree: the summing comparators, not the heads that the architecture plans.

| Corner | least p-well charge (fC) | least n-well charge (fC) | first white level that sets FLAG | first low-passed level that sets FLAG |
|---|---|---|---|---|
| tt | 22.3 | 33.8 | none up to 1.3 | 1.2 |
| ss_hot | 24.3 | 34.7 | 1.3 | 1.0 |
| ss_cold | 23.7 | 29.9 | 1.1 | 1.0 |
| ff_cold | 23.4 | 32.4 | none up to 1.3 | none up to 1.3 |
| ff_hot | 18.1 | 33.8 | 1.1 | 1.1 |

In the architecture's terms ("Head") a margin is the least of 20 fC over the least p-well charge and the two record levels that first trip. With the drawn heads it is under 1 at every corner: the p-well needs 18.1 to 24.3 fC against 20 fC and the n-well 29.9 to 34.7 fC against 30 fC, and the low-passed records set FLAG at their own level at ss_hot and ss_cold. On the head schematics the same heads detect 20 fC on the p-well at every corner but set FLAG under the white records at four corners (signoff/pending), so the drawn wiring on X, XC and Y trades detection for quiet in these heads, as design review B5 warns. The margins that the plan asks for (1.07 to 1.12 a corner) need the summing heads of the architecture, which are not built yet (doc/design_notes.md, "Regenerative comparator on a summing node at the rail").
