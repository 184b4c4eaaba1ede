# quiet_lp_5ua (no false FLAG over 500 ns at 3 seeds with 5 uA RMS low-passed noise)

Best figure: 2 to 222 FLAG rises in every sample at every corner, from the whole run of `signoff run signoff/jords.toml` by .ci/run on a clean clone of 0c0fffa, heads on their schematics. A rise count above one in a record means that a line stayed asserted and the bench-side clear set FLAG again until it gave up, so a count of 20 can be a single event.

Both heads set these flags. A copy of noise_lp that also counts the falls of LN and the rises of LP (a probing deck run through `signoff sim`, not kept) gave, at tt over mismatch samples 1 and 2 on the tree of 305f83d, 3 LN falls and 10 LP rises over the six records. The summing comparator integrates the slow excursions that the 3.1 ns high-pass at G lets through (design review R1, R3 and F6), and head_highpass is open for the same reason.

| Attempt | What was tried | Figure | Why it missed |
|---|---|---|---|
| 1 | Rb cut from 20 um to 6 um of high_po in head_n (high-pass near 160 MHz), first cut's comparator (doc/attempts/detect_pw_20fc.md, attempt 4) | 22.3 fC at tt instead of 17.8 | Not run on the noise records. The faster high-pass cut the 20 fC strike's peak at G and its tail, and the summing comparator lost 4.5 fC |
| 2 | Rb at 6 um in head_n (high-pass 140 MHz at tt, 106 MHz at ss_hot, 185 MHz at ff_cold), with the X load narrowed from W = 0.55 to 0.45 um and the replica feeds shortened from L = 2.2 to 2.0 um to win the detection back | LN fell once over the six records at tt (against three with the committed head_n), and not at all over the three nominal records at ss_hot; LP still rose 10 times at tt and twice at ss_hot, since head_p was unchanged. 16.9 to 20.0 fC and 1.53 to 2.49 ns at ss_hot over the five samples (committed head: 16.9 to 19.2 fC, 1.46 to 1.81 ns); 3.92 uA armed at tt, nominal (committed head: 3.76 uA) | The faster high-pass removes most of head_n's low-passed events, but costs detection and delay at ss_hot, which the extra current and the lower trip do not fully win back: detect_pw_20fc and flag_delay_pw, both met today, would be missed in one sample. head_p needs the same change, and its n-well rows have no room for it (doc/attempts/detect_nw_30fc.md). Not committed |

Attempt 2 ran `signoff sim` of strike_pw (ss_hot, five samples), head_ac (tt, ss_hot, ff_cold), idd (tt) and the counting copy of noise_lp (tt with samples 1 and 2, ss_hot nominal) on a copy of signoff/jords.toml with the variant as head_n's schematic, on the tree of 305f83d.
