# detect_nw_30fc (30 fC out of the n-well at every corner and sample)

Best figure: 11.3 to 32.4 fC over the 25 samples, 2 over 30 fC (ss_hot and ff_hot, both in sample 4), from the whole run of `signoff run signoff/jords.toml` by .ci/run on a clean clone of a4fb198, head_p on its schematic. The miss is one mismatch sample: head_p's nominal figures are 25.4 to 27.6 fC over the corners.

| Attempt | What was tried | Figure | Why it missed |
|---|---|---|---|
| 1 | head_p's replica feeds and X load units at L = 2.45 um instead of 2.8 um (about 15 percent more rest current, the load kept at 1.25 times the sense) | ss_hot 22.0 to 29.6 fC, but 2.59 ns in sample 4; ff_hot sample 4 at 30.7 fC, and sample 3 printed no figure (its bisection ended void: a measure failed, the bracket did not hold or the sample moved) | More current does not move the weak sample enough, and another sample gave no figure at all. Not committed |

Attempt 1 ran `signoff sim` of strike_nw at ss_hot and ff_hot with the five samples, on a copy of signoff/jords.toml with the variant as head_p's schematic, on the tree of 0c0fffa.
