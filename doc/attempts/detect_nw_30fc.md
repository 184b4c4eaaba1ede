# detect_nw_30fc (30 fC out of the n-well at every corner and sample)

Best figure: 11.3 to 32.4 fC over the 25 samples, 2 over 30 fC (ss_hot and ff_hot, both in sample 4), from the whole run of `signoff run signoff/jords.toml` by .ci/run on a clean clone of a4fb198, head_p on its schematic. The miss is one mismatch sample: head_p's nominal figures are 25.4 to 27.6 fC over the corners. The closest variant so far is attempt 2 (23.4 to 29.6 fC over all 25 samples), which still misses flag_delay_nw in one sample at ss_hot and is not committed.

| Attempt | What was tried | Figure | Why it missed |
|---|---|---|---|
| 1 | head_p's replica feeds and X load units at L = 2.45 um instead of 2.8 um (about 15 percent more rest current, the load kept at 1.25 times the sense) | ss_hot 22.0 to 29.6 fC, but 2.59 ns in sample 4; ff_hot sample 4 at 30.7 fC, and sample 3 printed no figure (its bisection ended void: a measure failed, the bracket did not hold or the sample moved) | More current does not move the weak sample enough, and another sample gave no figure at all. Not committed |
| 2 | The cascode Mc as pfet_01v8 instead of pfet_01v8_lvt, same W 0.84, L 0.35, so that XC rests higher and X can rise further past the comparator's trip | 26.8 to 29.6 fC at ss_hot, 26.2 to 29.0 fC at ff_hot, 23.4 to 28.5 fC at tt, ss_cold and ff_cold, so all 25 samples under 30 fC. FLAG after 0.86 to 1.91 ns, except 2.35 ns in sample 4 at ss_hot. Over 16 samples at each hot corner none is over 30 fC (29.6 and 29.0 fC at most, against 31.3 and 32.4 fC with the lvt cascode) and two at ff_hot give no figure (three with the lvt cascode). Armed current 3.33 to 3.87 uA at tt (3.60 to 4.01 uA with the lvt cascode) | Meets detect_nw_30fc but not flag_delay_nw: in sample 4 at ss_hot the comparator's static trip is 672 mV, X peaks at 782 mV, and Y takes until 1.55 ns to cross mid-supply. strike_pw at ss_hot (17.2 to 19.2 fC, FLAG within 1.87 ns), main at tt (0 failed steps) and supply_step at tt (no FLAG) still pass, and main and supply_step at every corner (`signoff sim signoff/jords.toml main` and `supply_step` at the five corners on the committed tree). Committed, with the drawn cascode changed to match; on the extracted head_p the line delay of head_p_line_delay reads 738, 1083, 997, 560 and 850 ps at tt, ss_hot, ss_cold, ff_cold and ff_hot (`signoff run signoff/head_p.toml`) |
| 3 | Attempt 2 with the comparator nfet Mq at W 0.6 instead of 0.84, which takes gate charge off X | 26.5 to 29.6 fC at ss_hot, 25.1 to 28.8 fC at ff_hot; FLAG after 2.35 ns in sample 4 at ss_hot, 1.65 to 1.91 ns in the others | The slow sample does not move, because its Y is held by the small overdrive on Mq rather than by X's capacitance. Not committed |

Attempt 1 ran `signoff sim` of strike_nw at ss_hot and ff_hot with the five samples, on a copy of signoff/jords.toml with the variant as head_p's schematic, on the tree of 0c0fffa. Attempts 2 and 3 ran the same way on the tree of 305f83d (`signoff sim COPY strike_nw --corner ss_hot,ff_hot -j 2`, where COPY is that copy of signoff/jords.toml). Attempt 2 also ran strike_nw at tt, ss_cold and ff_cold, strike_nw at ss_hot and ff_hot with `--samples 16`, idd at tt (three samples), strike_pw at ss_hot, main at tt with `--samples 0` and supply_step at tt on the same copy. Changing Mc's model also changes the mismatch draws of the devices after it in the netlist (the comparator's static trip in sample 4 at ss_hot moved from 592 to 672 mV), so the samples of attempts 2 and 3 are not the same draws as those of the committed head for the load and the comparator. The 16-sample runs compare the two cascodes over more draws: the median at ss_hot stays near 26 fC (26.4 and 26.1 fC), and the largest figure comes down by 1.7 fC at ss_hot and 3.4 fC at ff_hot.

## Why sample 4 misses

We measured the committed head in every sample at its armed operating point (sense current over replica current, load current over replica current at the trip, and X's static trip from a slow current ramp into X), with a probing deck outside the project. At ss_hot sample 4 has a sense current of 0.928 times its replica's against 1.035 nominal, and a load of 1.391 times the replica current at the trip against 1.313 nominal. Its comparator helps a little (static trip 592 mV against 608 mV). At ff_hot the figures are 0.985 against 1.096 and 1.326 against 1.228. Cancelling each draw with a voltage source in series with the gates, in the same sample, gives the split:

| Sample 4, least n-well charge | ss_hot | ff_hot |
|---|---|---|
| as drawn | 31.3 fC, no flag at 30 fC | 32.4 fC, no flag at 30 fC |
| sense gates moved 8 mV towards the replica's current | 27.9 fC, 2.01 ns | 27.3 fC, 1.41 ns |
| load gates moved 5 mV towards the nominal load | 30.2 fC, no flag | 30.7 fC, no flag |
| both | 25.9 fC, 1.77 ns | 22.6 fC, 1.08 ns |

The sense against replica draw is therefore the larger part of the miss, and the X load draw the smaller. doc/design_notes.md ("Cascode ceiling on head_p's X") explains why a weak sample loses so much.

Other variants were run as diagnosis, at ss_hot and ff_hot with the five samples, and none was better than the committed head: sense, replica and Mk units at W 4 (17.8 to 34.9 fC, 5 of 10 over 30 fC), the same units at L 1 (33.0 to 39.4 fC, two without a figure), feed and load units at W 0.84, L 5.6 (35.8 to 38.3 fC, four without a figure, because the load rose to 1.48 times the replica current at the trip), Mq at W 1.26 (18.1 to 32.7 fC, no figure in the strongest sample at ff_hot), and the lvt cascode at L 1 (17.5 to 32.1 fC). With the svt cascode of attempt 2, Mq at W 1.26 and 1.68 gave 27.1 to 29.9 fC and 28.2 to 30.7 fC, with sample 4 at ss_hot flagging after 2.77 ns or not at all, and Mc at W 0.6 gave 25.9 to 29.6 fC and 2.33 ns.

## Attempts at a summing head_p

The plan asks for head_p as a summing head like head_n: a load of k = 3 to 5 times the sense's rest current I0, X regenerating once it has lost Q_X, reset by RST, a high-pass of 160 MHz or more, and a pulse trip near the middle of its window at G_p within 0.3 of the half-width, in 0.3 uA at tt. `python3 ../shared/windows/integrator.py --well nw` with each corner's high-pass (213, 160, 174, 289 and 266 MHz at tt, ss_hot, ss_cold, ff_cold and ff_hot, from the architecture's Head section) puts the window at G_p between the largest white excursion and the 30 fC peak at 93 to 186, 100 to 192, 99 to 193, 94 to 175 and 96 to 183 mV. Trips at the middles (ramp 64, 70, 52, 52 and 70 mV, pulse 140, 146, 146, 134 and 140 mV) give a least n-well charge of 23.1 to 28.6 fC with 8 mV of offset either way, the white records first trip at 1.52 to 2.17 times their level and the low-passed ones at 2.87 times or more. These are the estimate's figures, not a circuit's.

The pfet sense sets how small Q_X must be. A pfet_01v8 unit of W 2, L 0.5 at 50 nA gives 58 mV for each factor of e at tt (n of about 2.25), 47 mV at ss_cold and 64 mV at ff_hot, and W 1, L 1 and an lvt unit are no steeper (operating points of single diode-connected devices on nominal models). With k = 3 a pulse trip of 140 mV at tt then asks for Q_X / I0 of only about 2.4 ns, so 0.24 fC at the 100 nA that the budget allows. Four summing variants were tried (C_X from a 0.1 fC step into X after the reset), all with Cr of 29 x 29 um on VDD, Rb of L 4 um and the keeper's IBP replaced by the stand-in of 100 nA x (T / 300.15 K)^2 at tt. The figures come from plain ngspice decks outside the project at tt on nominal devices (head_p's schematic netlist written by a script, on the tree of 3f218aa), not from `signoff sim`, and no variant was committed.

| Variant | What was tried | Current from VDD at the operating point | Ramp trip | Pulse trip | 30 fC | Why it missed |
|---|---|---|---|---|---|---|
| 1 | Cascode kept, two sense and two replica units (W 2, L 0.5), eight load units (k = 4), comparator Mq (nfet W 0.42, L 0.15) with a pfet fed by RST and a pull-down on X for the reset, and a pfet from Y back onto X for regeneration | 0.22 uA | 110 mV | not measured | not detected, X rose 20 mV | The strike's charge first fills the sense drains (XC), which must rise about 0.18 V to pass the extra current through the cascode |
| 2 | No cascode, four sense units and one replica unit, twelve load units (k = 3), lvt Mq, weaker Mk | 0.30 uA | 92 mV | 354 mV | not detected (over 40 fC) | X carries 42 fF, most of it the twelve loads' channels and four sense drains, and Mq needs about 0.4 V on X |
| 3 | The unit nfets and the bias diode on a node VL held by a diode of twelve units, so that Mq's gate rests at its own diode's level, one sense and one replica unit, three loads (k = 3) | 0.24 uA | 68 mV | 308 mV | not detected | X rises 0.25 V for a 300 mV pulse, but Y falls only to 1.0 V, where the regeneration device is still off |
| 4 | Variant 3 with lvt regeneration and comparator devices and short load units (W 1, L 0.5) | 0.25 uA | 48 mV | 228 mV | not detected | X still carries 8.0 fF (10.8 fF with the long load units), because a load unit in triode at rest adds 1.3 fF of channel and the comparator 0.9 fF, and the sense drain and the reset and feedback devices the rest |

In every variant the charge that X must take before the comparator turns is 0.6 to 3 fC, against the 0.24 fC that the window's middle allows at 100 nA. A load in triode at rest holds a channel charge that the strike must move first, and shorter or narrower load units cut it only at the price of the load's matching, which sets k. The nfet_01v8 comparator needs 0.49 V at 5 nA and 0.57 V at 50 nA on its gate at tt (0.64 and 0.71 V at ss_cold), so a comparator that rests at VSS must see X swing by about half a volt. A head that meets the rules within 0.3 uA therefore needs X to rest where its comparator already has gain, without a standing current of its own, and with loads that are saturated at rest. We have not found one, and the committed head_p stays the one described above.
