# quiet_white_25ua (no false FLAG over 500 ns at 3 seeds with 25 uA RMS white noise)

Best figure: 0 to 258 FLAG rises over the three records, from the whole run of `signoff run signoff/jords.toml` by .ci/run on a clean clone of 0c0fffa, heads on their schematics (17 and 186 at tt, 0 and 78 at ss_hot, 141 to 258 at the other corners). A count above one in a record can be a single event whose line stayed asserted while the bench-side clear set FLAG again.

Both heads set these flags, head_p more often. A copy of noise_white that also counts the falls of LN and the rises of LP (a probing deck run through `signoff sim`, not kept) gave 7 LN falls and 30 LP rises over the six records of mismatch samples 1 and 2 at tt, on the tree of 305f83d. Both comparators sum the sense current on X, and their static trips (14 to 44 mV at G_n, 12 to 29 mV at G_p) sit far below the white-noise peaks at G (77 to 94 mV at G_n, 89 to 109 mV at G_p), so a noise excursion of a few hundred picoseconds carries about as much charge as the strike (design review R1 and A2).

| Attempt | What was tried | Figure | Why it missed |
|---|---|---|---|
| 1 | head_n's static trip raised by an X load nine times the sense's rest current (detect_pw_20fc, attempt 10) | 0 rises over the three records at tt, nominal; 27.6 fC least p-well charge | The 300 ps pulse trip moved to 151.5 mV, above the 20 fC strike at G (115.6 mV) |
| 2 | head_n's X load four times the sense's rest current, with the committed feeds (detect_pw_20fc, attempt 11) | 21.2 fC; rises not counted | The pulse trip (117.3 mV) passed the strike before the static trip (51.6 mV) reached the noise peaks |
| 3 | head_n's comparator coupled from X through a capacitor and biased at its own turn-on (detect_pw_20fc, attempt 12) | 0 rises at tt, nominal; 28.8 fC; 3.18 uA armed | The stage behind the coupling had only its 20 nA bias to move its output |
| 4 | head_p's X load raised from five to eight and twelve units (1.6 and 2.4 times the sense's rest current), to raise its trip at G_p | 36.3 fC least n-well charge at tt with eight units, and no flag within 40 fC with twelve, against 25.4 fC with five; not run on the noise records | At rest head_p's four sense units carry 0.91 uA, and a 30 fC strike lifts them to about 15 uA, but the cascode first has to raise the sense drains by about 280 mV before X sees that current, so the excess that reaches X is small against any larger load. A cascode four times wider (W = 3.36 um) made it worse (29.3 fC and 2.24 ns with five units), since X carries its drain |

Attempts 1 to 3 were run on 9dda610 as described in doc/attempts/detect_pw_20fc.md. Attempt 4 ran `signoff sim` of strike_nw at tt, nominal devices, on a copy of signoff/jords.toml with the variant as head_p's schematic, on the tree of 305f83d; the currents come from a probing transient of the committed head_p at tt (not kept). The analysis is in doc/design_notes.md, "Peak threshold against the head's current".

wake_no_flag runs the same white noise through the wake-up and misses for the same reason.

## Regenerative summing head_n

These candidates follow the architecture's "Head" section: a load of k times the sense's rest current, a comparator coupled from X, regeneration on X and an RST input. Each was placed by its slow-ramp and 300 ps pulse trips at G_n on nominal devices and by the behavioural estimate of a summing head that the same section describes, before any noise record, and none reached the record runs. The section's targets are tt 44 to 55 and 74 mV, ss_hot 58 to 76 and 86, ss_cold 37 to 45 and 72, ff_cold 30 to 50 and 65, ff_hot 58 to 70 and 81 (slow ramp, pulse). With the tt targets (50 and 74 mV) and the high-pass measured below, the estimate gives 14.2 to 17.5 fC and a white-record scale of 1.11 to 1.38, so the trips are what the candidates must reach. The circuit of attempt 5 and what limits it are in doc/design_notes.md, "Regenerative comparator on a summing node at the rail". Attempts 6 to 15 change attempt 5 as the table says.

| Attempt | What was tried | Trips at G_n at tt, slow ramp / pulse (mV) | Estimate at tt with 8 mV of offset: least p-well charge, white scale that trips | Why it missed |
|---|---|---|---|---|
| 5 | Four sense and four replica units (W 2, L 0.5), four feeds and fourteen X load units of one pfet unit (W 1, L 1) at IBN, so k = 3.5 and I0 = 0.4 uA; Rb 4 um; comparator pfet Mq (W 0.42, L 0.5) coupled from X by a 2 x 2 um MIM and held at a matching diode, sink Mk of one replica unit on Y, Mfb (gate Y) pulling X down; RST on A, Y and X | 70.6 / 206.3 (five corners below); 1.02 uA at tt with IBN | 41.2 to 44.5 fC; no white trip up to the estimate's range | The load units sit in triode at rest and keep their channel charge on X, and Y must rise about 0.5 V before the loop acts |
| 6 | Sink on Y of W 0.42, L 0.5, a weaker reference feed (W 0.42, L 1), 3 x 3 um coupling | 62.5 / 197.5 | not run | Mk then sank less than Mq's rest current, so Y crept up at rest |
| 7 | Cascode of W 2 instead of 0.42 um | 70.1 / 207.0 | not run | The pulse trip did not move, so the sense drains do not set it |
| 8 | No cascode, the sense drains on X | 66.8 / 208.9 | not run | As attempt 7. A probing transient showed about 27 fF of effective capacitance on X, most of it the load's channel charge |
| 9 | The X load as two pfets of W 0.42, L 0.3 on IBN (a ratio by geometry, as a probe of the load's charge, not a design) | 52.8 / 133.4 | 26.2 to 29.6 fC; white 1.97 to 2.28 | The pulse trip fell by 35 percent with the load's gate area, and Y's swing was left as the limit |
| 10 | Attempt 9 with Y's devices at minimum size (Mk W 0.42, L 0.5, reference feed W 0.42, L 2, first inverter at W 0.42), and in turn a wider Mfb, a 3 x 3 um coupling or a Mq of W 1 | 38.8 to 43.4 / 125.0 to 131.8 | 24.2 to 27.8 fC; white 1.79 to 2.10 (38.8 / 125.0) | Y still carries about 3 fF and must reach Mfb's threshold, which takes Mq about 1 uA, so X must fall about 0.3 V first |
| 11 | Attempt 9 with Y as a diode and Mfb as four or eight mirror units of it, so the loop regenerates on X alone | 29.7 / 125.6 and 21.4 / 127.1; 1.17 and 1.32 uA | not run | Mfb's standing current lowers the ramp trip and adds 0.15 to 0.3 uA, and eight gates on Y slow the mirror |
| 12 | Attempt 9 with the cascode's gate coupled from PW (2 x 2 um MIM, 100 um of high_po to VDD), so the sense drains need not fall | 53.3 / 137.3 | not run | No gain, which confirms attempt 7 |
| 13 | Attempt 9 with Mq and its diode at L 0.15, and a 1.5 x 1.5 um coupling capacitor in a second run | 49.5 / 119.1 | 23.2 to 26.7 fC; white 1.74 to 2.04 | The best pair, still 45 mV over the pulse target |
| 14 | Mq's current into the gate of the X load, which then takes its bias from its own diode on one replica unit, so the comparator cuts the load instead of fighting it | 51.1 / 151.0 at the one size of those tried whose ramp trip landed in its row | not run | The load's gate node is a diode at 100 nA and moves too slowly |
| 15 | Attempt 13 scaled up as a whole: two and three times the feeds (I0 0.8 and 1.2 uA), load units, comparator reference, sink, Mq, its diode, Mfb and the cascode | 24.7 / 96.5 at 2.58 uA, 37.8 / 86.6 at 4.34 uA (both with Y resting 0.2 to 0.3 V up, which pulls the ramp trip down) | not run | Even at four times the head's current budget the pulse trip stays 12 mV over its row, so this comparator cannot reach it within 1.0 uA |

Two candidates were also run through a copy of benches/strike_pw.spice at tt on nominal devices, on the same netlist. Attempt 5 set no FLAG up to 40 fC, against an estimate of 42.9 fC without offset. Attempt 13 needed 29.0 fC, against an estimate of 25.0 fC without offset, 16 percent apart. We have not traced that difference. The estimate's head trips on the charge that X has lost, while this head trips once X has fallen about 0.3 V and then waits for Y to rise, so its response to the strike's longer and lower excursion at G need not follow the two trips that place it.

Attempt 5 at the other corners: ss_hot 88.5 / 266.2, ss_cold 66.7 / 196.8, ff_cold 57.9 / 167.7, ff_hot 79.9 / 224.6 mV (slow ramp / pulse). With those trips and each corner's high-pass the estimate gives a least p-well charge of 36.5 to 52.4 fC, and the white records trip only at 2.78 times their level (ff_cold) and 2.98 times (ss_cold) with +8 mV of offset, the low-passed ones at 5.45 times (ss_hot). Noise immunity is bought with detection there, so none of these candidates is kept.

The trips come from `signoff sim` at each corner with `--samples 0` of a probing deck (not kept) that copies the ramp and pulse searches of benches/noise_white.spice for head_n alone, on a copy of signoff/jords.toml (keeper and tail extracted, heads on their schematics). The copy of netlist/jords_core.spice in that run gave head_n its RST and replaced the keeper's IBN by a current of 100 nA x (T / 300.15 K)^2 over the corner's resistor factor (1, 1/1.138 at ss, 1/0.852 at ff), the target table of the keeper's new reference. The high-pass at G for attempt 5, from a copy of benches/head_ac.spice on the same netlist, was 198 MHz at tt, 152 at ss_hot, 161 at ss_cold, 262 at ff_cold and 240 at ff_hot, with a coupling of 0.84 to 0.90 at 1 GHz, so Rb must come down to about 3.8 um to reach 160 MHz at ss_hot. The estimate was run with each corner's trips and high-pass from those runs and 8 mV of offset at G both ways. Every run was made on the tree of 3f218aa (attempts 5 to 7) or of 71e943e (attempts 8 to 15) with xschem/head_n.sch replaced by the variant, which is not committed.
