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

The unit benches judge themselves and stop with exit code 1 on a miss, which `signoff sim` reports as a failed run. The head rows are restated in the crossings configuration. A bench that misses or cannot run makes the target fail, after every run has been made.

## Results

Run with `make crossings` on commit 7f70c2d, on the schematic netlists of the leaves with estimated wire loads, nominal devices (one sample each, `--samples 0`). That commit has the keeper with one lvt K unit and narrow diode and output units (doc/design_notes.md, "Keeper bias over the corners"), head_p's X load of five feed units and the resized tail.

| Block | Crossing | Figure | Result |
|---|---|---|---|
| outdrv | ss_cold_lowv | tq90 226 ps | met |
| outdrv | ff_hot_lowv | tq90 169 ps | met |
| outdrv | ss_low_rc | tq90 212 ps | met |
| outdrv | ff_high_rc | tq90 129 ps | met |
| tail | ss_cold_lowv | tq_ln 108 ps, tq_lp 82 ps | met |
| tail | ff_hot_lowv | tq_ln 69 ps, tq_lp 58 ps | met |
| tail | ss_low_rc | tq_ln 93 ps, tq_lp 77 ps | met |
| tail | ff_high_rc | tq_ln 56 ps, tq_lp 44 ps | met |
| keeper | ss_cold_lowv | marginn 1.8e6, marginp 7.5e6 | met |
| keeper | ff_hot_lowv | marginn 24600, marginp 64 | met |
| keeper | ss_low_rc | marginn 1.1e5, marginp 1230 | met |
| keeper | ff_high_rc | marginn 3.3e6, marginp 2.8e5 | met |
| head_n | ss_cold_lowv | 17.8 fC, 1.62 ns | met |
| head_n | ff_hot_lowv | 15.5 fC, 1.00 ns | met |
| head_n | ss_low_rc | 19.8 fC, 1.87 ns | met |
| head_n | ff_high_rc | 18.1 fC, 1.08 ns | met |
| head_p | ss_cold_lowv | 22.6 fC, 1.17 ns | met |
| head_p | ff_hot_lowv | 27.6 fC, 1.58 ns | met |
| head_p | ss_low_rc | 27.6 fC, 1.81 ns | met |
| head_p | ff_high_rc | 22.0 fC, 0.80 ns | met |

Every block works at every crossing on nominal devices. The keeper, the tail and outdrv are slowest at ss_cold_lowv, and the keeper's smallest margin, on LP at ff_hot_lowv, is still six times its limit. head_n's worst case is ss_low_rc, at 19.8 fC and 1.87 ns, one bisection step inside the limit. On commit c366127, with the purely PTAT keeper, head_n missed there at 20.03 fC and 2.08 ns, and on commit e2aff4c, with the chain bias and the first cut's heads, the heads missed at four crossings (head_n 21.4 fC at ss_cold_lowv and 26.2 fC at ss_low_rc, head_p 32.4 fC at ff_hot_lowv and 39.4 fC at ss_low_rc). The present keeper's currents spread wider at the crossings than at the corners (84.6 to 157.0 nA), because its narrow units lean against the resistors' corner, and no band row judges them there.

The crossings take the heads on their schematics, which carry no estimate of their internal wiring (signoff/pending, head_wire_loads).

Not run at the crossings: the noise, wake, main and power-up benches, and any mismatch sample.
