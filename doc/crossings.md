# Crossings

The five signed-off corners pair slow devices with high resistors and capacitors at 1.62 V, and fast devices with low ones at 1.98 V. The crossings are the combinations that those corners leave out, where a block can fail although every corner passes. Each block's shortest bench runs once at each crossing with `make crossings`, outside CI. Its configuration, benches/unit/crossings.toml, lies outside signoff/ so that CI never runs it.

| Crossing | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_lowv | ss | 1.62 V | -40 C | typical |
| ff_hot_lowv | ff | 1.62 V | 125 C | typical |
| ss_low_rc | ss | 1.62 V | 125 C | low |
| ff_high_rc | ff | 1.98 V | -40 C | high |

The passive crossings take the supply and temperature of ss_hot and ff_cold, where detection is slowest and the detection window narrowest. Note that ss_cold_lowv differs from the signed-off ss_cold only in its passives.

## Benches

| Block | Bench | Figures | Limit |
|---|---|---|---|
| outdrv | benches/unit/outdrv_unit.spice | tq90, Q rising to FLAG at 90 % into 20 fF, and FLAG held low while EN is low | 300 ps, the bench's own |
| tail | benches/unit/tail_unit.spice | tq_ln and tq_lp, a line pulse to Q at mid-supply, with reset dominance and hold | 200 ps, the bench's own |
| keeper | benches/unit/keeper_unit.spice | marginn and marginp, the keeper's current at 10 % droop over the off leakage of the line drivers, and the lines' power-down levels | 10, the bench's own |
| head_n | benches/strike_pw.spice | qmin_fc and flag_delay_ns, the least p-well charge that sets FLAG and the delay at 20 fC | 20 fC and 2 ns, the specification's |
| head_p | benches/strike_nw.spice | qmin_fc and flag_delay_ns at 30 fC on the n-well | 30 fC and 2 ns, the specification's |

The unit benches judge themselves and stop with exit code 1 on a miss, which `signoff sim` reports as a failed run. The tail and keeper benches set their own temperature, which signoff refuses, so the target runs copies of them in build/unit/ without that line. The head rows are restated in the crossings configuration. A bench that misses or cannot run makes the target fail, after every run has been made.

## Results

Run with `make crossings` on commit e2aff4c, on the schematic netlists of the leaves with estimated wire loads, nominal devices (one sample each, `--samples 0`). The 20 runs took 6 min 13 s on one process: 2 to 3 s for outdrv, 6 to 8 s for the tail, 15 to 28 s for the keeper and 24 to 43 s for each strike bench.

| Block | Crossing | Figure | Result |
|---|---|---|---|
| outdrv | ss_cold_lowv | tq90 226 ps | met |
| outdrv | ff_hot_lowv | tq90 169 ps | met |
| outdrv | ss_low_rc | tq90 212 ps | met |
| outdrv | ff_high_rc | tq90 129 ps | met |
| tail | ss_cold_lowv | tq_ln 175 ps, tq_lp 143 ps | met |
| tail | ff_hot_lowv | tq_ln 109 ps, tq_lp 95 ps | met |
| tail | ss_low_rc | tq_ln 159 ps, tq_lp 144 ps | met |
| tail | ff_high_rc | tq_ln 88 ps, tq_lp 73 ps | met |
| keeper | ss_cold_lowv | marginn 1.8e6, marginp 7.5e6 | met |
| keeper | ff_hot_lowv | marginn 24600, marginp 64 | met |
| keeper | ss_low_rc | marginn 1.1e5, marginp 1230 | met |
| keeper | ff_high_rc | marginn 3.3e6, marginp 2.8e5 | met |
| head_n | ss_cold_lowv | 21.4 fC, no FLAG at 20 fC | missed |
| head_n | ff_hot_lowv | 17.8 fC, 1.30 ns | met |
| head_n | ss_low_rc | 26.2 fC, no FLAG at 20 fC | missed |
| head_n | ff_high_rc | 13.8 fC, 0.73 ns | met |
| head_p | ss_cold_lowv | 25.7 fC, 1.49 ns | met |
| head_p | ff_hot_lowv | 32.4 fC, no FLAG at 30 fC | missed |
| head_p | ss_low_rc | 39.4 fC, no FLAG at 30 fC | missed |
| head_p | ff_high_rc | 18.3 fC, 0.71 ns | met |

The keeper, the tail and outdrv work at every crossing. Their slowest case is ss_cold_lowv, and the keeper's smallest margin, on LP at ff_hot_lowv, is still six times its limit.

Both heads miss at ss_low_rc, and each misses at one supply crossing: head_n at ss_cold_lowv and head_p at ff_hot_lowv. head_n's 26.2 fC at ss_low_rc is above the 23.4 to 25.7 fC that the whole run of 4330467 gave at ss_hot, so the low passives at the slow corner are the worst case seen for detection so far. The causes have not been traced. At ff_high_rc head_n already flags at 13.8 fC, so its trip sits low there, and the noise benches should be run at that crossing as well. The misses belong to the first cut's heads, whose trip only scales with temperature, and they stand as listed misses until the redesigned heads are run here again.

Not run at the crossings: the noise, wake, main and power-up benches, and any mismatch sample.
