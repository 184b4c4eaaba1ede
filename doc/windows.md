# Detection windows of the candidate networks

The window of a head is the room between the largest excursion of its sense gate G under substrate noise and the peak of G for the smallest strike it must detect. A trip inside that room detects the strike and stays quiet. The first cut's windows are tabulated in the architecture (section "The detection window"). Before changing the shunt, the high-pass or the coupling, we measured the windows again for three candidate networks with the detection-window decks (a rest deck, a strike deck, and one deck for each of the benches' three 500 ns white-noise records), run with `signoff sim` at the five corners, nominal devices, schematic, on commit a745659 with head_n's and head_p's netlists changed as listed. The candidates were not adopted (see below), and the committed heads keep the first cut's network.

| Network | Nh1 (head_n) | Ph1 (head_p) | Cc | Rb | Second pole | Cr |
|---|---|---|---|---|---|---|
| A | W 1, L 0.6 | W 2, L 0.5 | 9 x 9 um MIM | high_po L 5 (about 6 kohm) | high_po L 0.4 (1.4 kohm) between Cc and G | 29 x 29 um MIM |
| B | W 1, L 0.8 | W 2, L 0.5 | 9 x 9 um MIM | high_po L 6 (about 7 kohm) | none | 29 x 29 um MIM |
| C | W 1, L 1.0 | W 2, L 0.5 | 9 x 9 um MIM | high_po L 6 (about 7 kohm) | none | 29 x 29 um MIM |

Note that the high_po resistor has about 1 kohm of ends, so the shortest one is 1.4 kohm, not the 0.4 kohm its length suggests.

## head_n, 20 fC on PW, excursions of G in mV

The noise peak is the largest upward excursion of G over the three white-noise records. The centre and half-width are those of the room between the noise peak and the strike peak.

| Corner | A strike | A noise | A half-width | B strike | B noise | B half-width | C strike | C noise | C half-width |
|---|---|---|---|---|---|---|---|---|---|
| tt | 80.3 | 55.8 | 12.2 | 99.9 | 74.2 | 12.9 | 104.1 | 76.3 | 13.9 |
| ss_hot | 87.2 | 59.6 | 13.8 | 105.8 | 75.6 | 15.1 | 108.6 | 79.0 | 14.8 |
| ss_cold | 74.6 | 51.2 | 11.7 | 93.7 | 68.8 | 12.4 | 97.8 | 70.5 | 13.6 |
| ff_cold | 71.5 | 50.5 | 10.5 | 91.5 | 69.9 | 10.8 | 96.7 | 74.1 | 11.3 |
| ff_hot | 89.1 | 63.6 | 12.8 | 109.6 | 82.1 | 13.7 | 113.5 | 84.6 | 14.4 |

The strike-to-noise ratio is 1.40 to 1.46 for A, 1.31 to 1.40 for B and 1.30 to 1.39 for C, against 1.30 to 1.40 for the first cut. A's second pole gains about 0.07 in the ratio, as the linear estimate predicted, but it also divides G by about 0.75, so its half-width in mV is no wider. The centre rises about 17 percent from the cold corners to the hot ones in every network and moves little with process (within 2 mV between ss and ff at one temperature for A).

## head_p, 30 fC on NW, downward excursions of G in mV

| Corner | A strike | A noise | A half-width | C strike | C noise | C half-width |
|---|---|---|---|---|---|---|
| tt | 154.4 | 71.6 | 41.4 | 178.7 | 87.1 | 45.8 |
| ss_hot | 161.5 | 77.3 | 42.1 | 187.7 | 92.5 | 47.6 |
| ss_cold | 160.7 | 75.6 | 42.5 | 185.6 | 90.5 | 47.6 |
| ff_cold | 142.1 | 67.4 | 37.3 | 164.1 | 82.6 | 40.7 |
| ff_hot | 152.3 | 72.2 | 40.0 | 176.1 | 87.3 | 44.4 |

head_p has about three times head_n's room, so head_n binds in every network.

## Why none was adopted

The faster high-pass of B and C (about 160 MHz at tt, against 50 MHz in the first cut) is what the own row head_highpass asks for, but with the first cut's comparator, which sums the sense current on X, it raised the least detected p-well charge at tt from 17.8 to 22.3 fC (doc/attempts/detect_pw_20fc.md, attempt 4). None of the networks widens head_n's window beyond about 15 mV, against about 7 to 9 mV of trip mismatch at 3 sigma from a 4 um2 pair alone, so the network alone does not close the corners.
