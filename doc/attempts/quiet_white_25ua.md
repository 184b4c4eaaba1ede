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

These candidates follow the architecture's "Head" section: a load of k times the sense's rest current from repeated units, a comparator coupled from X, regeneration on X and an RST input. Each was placed by its slow-ramp and 300 ps pulse trips at G_n on nominal devices and by the behavioural estimate of a summing head that the same section describes, before any noise record, and none reached the record runs. The head and its comparator are described in doc/design_notes.md, "Regenerative comparator on a summing node at the rail". The section's targets are tt 44 to 55 and 74 mV, ss_hot 58 to 76 and 86, ss_cold 37 to 45 and 72, ff_cold 30 to 50 and 65, ff_hot 58 to 70 and 81 (slow ramp, pulse).

| Attempt | What was tried | Trips at G_n, slow ramp / pulse (mV) | Estimate: least p-well charge, white and low-passed scales that trip, 8 mV offset | Why it missed |
|---|---|---|---|---|
| 5 | Four sense and four replica units (W 2, L 0.5), four feeds and fourteen load units of one pfet unit (W 1, L 1) at IBN, so k = 3.5 and I0 = 0.4 uA at tt; Rb 4 um; comparator pfet Mq (W 0.42, L 0.5) coupled from X by a 2 x 2 um MIM and held at a matching diode, sink Mk of one replica unit, Mfb (gate Y) pulling X down; RST on A, Y and X | tt 70.6 / 206.3, ss_hot 88.5 / 266.2, ss_cold 66.7 / 196.8, ff_cold 57.9 / 167.7, ff_hot 79.9 / 224.6; 1.02 uA at tt with IBN | 36.5 to 52.4 fC at the five corners; white records trip only at 2.78 times (ff_cold) and 2.98 times (ss_cold) their level with +8 mV, low-passed records only at 5.45 times (ss_hot) | The loop's second node Y has to rise about 0.45 V on about 4 fF with Mq's excess over 100 nA, so X recovers before Mfb takes over. The pulse trips sit 2.6 to 3.1 times above their rows and the head would miss 20 fC at every corner. Noise immunity was bought with detection, so it is not kept |
| 6 | Attempt 5 with a smaller sink on Y (Mk W 0.42, L 0.5), Mqd fed by an nfet of W 0.42, L 1, and a 3 x 3 um coupling capacitor | tt 62.5 / 197.5 | not run | Y rested too close to its own trip, since Mk's current fell below Mq's rest current, and the pulse trip moved by under 5 percent |
| 7 | Attempt 5 with a cascode of W 2 instead of 0.42 um | tt 70.1 / 207.0 | not run | The sense drains fell 0.3 V in the pulse with the narrow cascode, but widening it left the pulse trip where it was, so the loop and not the sense drains sets it |

The trips come from `signoff sim` at each corner with `--samples 0` of a probing deck (not kept) that copies the ramp and pulse searches of benches/noise_white.spice for head_n alone, on a copy of signoff/jords.toml (keeper and tail extracted, heads on their schematics). The copy of netlist/jords_core.spice in that run gave head_n its RST and replaced the keeper's IBN by a current of 100 nA x (T / 300.15 K)^2 over the corner's resistor factor (1, 1/1.138 at ss, 1/0.852 at ff), the target table of the keeper's new reference. The high-pass at G for attempt 5, from a copy of benches/head_ac.spice on the same netlist, was 198 MHz at tt, 152 at ss_hot, 161 at ss_cold, 262 at ff_cold and 240 at ff_hot, with a coupling of 0.84 to 0.90 at 1 GHz. The estimate was run with each corner's trips and high-pass from those runs and 8 mV of offset at G both ways. All ran on the tree of 3f218aa with xschem/head_n.sch replaced by the variant, which is not committed.
