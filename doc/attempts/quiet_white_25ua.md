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
