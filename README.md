# JORDS

JORDS is a single-event-transient detector macro for SKY130 at 1.8 V. It watches the isolated p-well and an n-well of a logic block and latches FLAG when a particle strike dumps charge into either well, while substrate noise on the same wells is meant to drain through the shunts without setting it. Each well is held at its rail by a shunt transistor. A strike lifts the well for a few hundred picoseconds, the head couples that excursion onto a replica-biased sense stage, a comparator turns it into a logic pulse on a shared line, and the tail latches it until read-clear. The technique is co-sizing the shunt's length against the well capacitance, so that fast strike charge builds a voltage on the well while slower noise drains through the shunt.

```
            +---------+  LN (idle high)   +------+  Q  +--------+
  PW ------>| head_n  |------------------>|      |---->| outdrv |----> FLAG
            +---------+         +-------->| tail |     +--------+
  NW ------>| head_p  |---------+  LP     |      |          ^ EN
            +---------+  (idle low)       +------+          |
                 ^ IBN, IBP      ^ LN, LP    ^ RST           |
            +---------+                      |               |
            | keeper  |<--- PD          +----------+         |
            +---------+                 | jords_seq|---------+----> READY
                          CLK, PD, RCLR |  (logic) |
                                        +----------+
```

## Results

Every figure below comes from the whole run of `signoff run signoff/jords.toml` that `.ci/run` made on a clean clone of commit 4330467, on the schematic netlists of the leaves (estimated wire loads, no layout yet), with mismatch samples as the locked limits ask. The first cut meets the main function at the typical corner. Its head does not yet track the shunt over the corners, so most rows still stand in signoff/pending.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| main_tt: wake-up, two strikes, two read-clears with the sequencer | 0 failed steps | 0 | | met (schematic) |
| main_corners | 0 failed steps | 0 in both samples | 2 at ss_hot and ss_cold | pending |
| detect_pw_20fc: least p-well charge | 20 fC | 17.2 to 20.0 fC | 25.7 fC at ss_hot | pending |
| detect_nw_30fc: least n-well charge | 30 fC | 23.1 to 29.6 fC | 38.0 fC at ss_hot | pending |
| flag_delay_pw at 20 fC | 2 ns | 1.25 to 1.34 ns; no flag in one sample | no flag at ss_hot | pending |
| flag_delay_nw at 30 fC | 2 ns | 1.13 to 1.76 ns | no flag at ss_hot | pending |
| quiet_white_25ua: false flags, 3 x 500 ns | 0 | 0 and 1 | 3 at ss_cold, ff_cold, ff_hot | pending |
| quiet_lp_5ua: false flags, 3 x 500 ns | 0 | 0 and 2 | 3 at ff_cold | pending |
| ready_20ns: PD falling to READY | 20 ns | 12.06 to 12.07 ns | 12.12 ns at ss_cold | met (schematic) |
| wake_no_flag | 0 | 0 | 4 at ss_cold and ff_cold | pending |
| pd_clamp_pw, pd_clamp_nw at ss_hot | 50 mV | | 13.1 mV, 10.2 mV | met (schematic) |
| idd_armed | 2 uA | 2.01 to 2.18 uA | | pending |
| powerup_strike: strike after a supply ramp and 15 us of PD | 0 | 0 | 1 at ss_hot and ss_cold | pending |
| detect_pw_12fc (stretch) | 12 fC | 17.8 fC | 23.7 fC at ss_hot | stretch, missed |
| quiet_white_40ua (stretch) | 0 | 3 | | stretch, missed |

The project's own rows, from the same run: the well loads are 66.6 fF (PW) and 55.4 fF (NW) at 1.8 V, the sense gate follows the p-well with a coupling of 0.87 to 0.91 at 1 GHz, and a 4.5 sigma noise peak moves X 0.21 to 0.23 times its trip distance. A 20 fC strike moves X only 0.62 times past the trip (the budget asks for 2), and the high-pass at the sense gate sits at 40 to 69 MHz against 100 MHz. The model, the sequencer's flow and the heads' layouts are not built yet. The table above was taken before the keeper and the tail were drawn, so it is on their schematics.

The circuit's own device noise is not in these transient benches, which carry only the injected substrate current, and it has not been estimated with .noise yet.

## Co-sizing

The shunt Nh1 and the p-well capacitance set the well's time constant, tau = R(Nh1) x C(PW). `make sweep` (tools/cosizing.py) steps Nh1's length over 0.35, 0.5, 0.7 and 1.0 um (W = 1 um) and the well loads over 0.5x to 2x at tt, and for each point bisects the least p-well strike that sets FLAG and the least white and low-passed noise that trip head_n, head_p and FLAG (one 200 ns seed a well). The results are in doc/cosizing.csv and doc/cosizing.png, written by that script. The last run took 20 minutes on three processes.

![co-sizing sweep](doc/cosizing.png)

At the nominal load (schematic, `make sweep` at tt):

| Nh1 L (um) | tau (ps) | least strike (fC) | white noise that trips head_n (uA) | low-passed noise that trips head_n (uA) |
|---|---|---|---|---|
| 0.35 | 117 | 27.4 | 57.8 | 17.2 |
| 0.5 | 156 | 23.8 | 47.6 | 13.1 |
| 0.7 | 209 | 20.6 | 39.1 | 10.0 |
| 1.0 | 288 | 17.9 | 32.2 | 7.6 |

A longer shunt or a smaller well lowers both the charge that sets FLAG and the noise that trips the head, and the ratio of the two depends on tau alone. It is best at short tau (2.1 uA of white noise per fC at 60 ps, 1.5 at 580 ps), as the design review expected. With the present head only L = 1.0 um detects 20 fC at the nominal load, so the first cut uses it (tau 288 ps, outside the 100 to 200 ps that the review asks for). A tau near 150 ps needs a head that trips on about a third less charge. head_p sets the macro's low-passed immunity at every point (6.3 to 6.5 uA on one seed).

## Layout

layout/core.tcl draws the drawn leaves in Magic, one procedure per leaf, from the PDK's own device generators (sky130::sky130_fd_pr__nfet_01v8 and pfet_01v8). Every leaf is laid out the same way: pfets in a row inside one n-well under the VDD rail and its n-tap, nfets in a row over the VSS rail and its p-tap, and a channel between the rows. A pfet and the nfet under it share a gate line on metal1. In the channel each net that leaves its column owns one horizontal metal2 track, and every terminal reaches its track on a vertical metal1 line with a via. Source and drain sides are chosen so that a pfet's drop and an nfet's rise never overlap on different nets, and diffusion pads of the same net that face each other are joined directly. VSS is the only net that taps the substrate. `make layout` (part of `make build`) runs Magic in batch and writes build/layout/tail.gds and build/layout/keeper.gds.

In the keeper the reference's eleven nfet units form one row around MNdiode, with MNk1 to MNk8 and the two IBN outputs placed so that each group has its centroid on MNdiode. Its pfet units sit above them as output, diode, mirror, output and MPsense, shifted along the row until no pfet drop shares a column with an nfet rise. The start-up devices stand between the logic columns and the mirrors. The resistor is the generator's array of 20 res_high_po_0p35 strips, turned on its side under the VSS rail and joined in series at alternate ends, and RS reaches it on metal2 from the lowest channel track. Unit sizes, their order and the resistor are plain lists at the top of the procedure.

Each drawn leaf has a configuration of kind analog with tt, ss_cold and ff_hot and one row of its own, judged on its extracted netlist. signoff/jords.toml gives both leaves their layout with parasitics = "c", so every bench of the macro simulates their extracted netlists. The estimated wire loads in netlist/jords_core.spice are between blocks and stay until the top level is drawn.

| Configuration | Row | Limit | tt | ss_cold | ff_hot | DRC, LVS | Run time |
|---|---|---|---|---|---|---|---|
| signoff/tail.toml | tail_set_after_clear: LN falling to Q rising on the set after a read-clear, Q into outdrv's input | 200 ps | 191.5 ps | 302.2 ps | 143.6 ps | clean, 12 devices match | 15 s |
| signoff/keeper.toml | keeper_hold_10x: keeper current with its line 10 % off the rail, over one line driver's off leakage | at least 10 | 40800 | 1.8e6 | 48.2 | clean, 27 devices match | 13 s |

These are extracted figures from `signoff run signoff/tail.toml` and `signoff run signoff/keeper.toml` on a clean clone of commit 7aca9e0, and the run times are their wall times there. The keeper was signed off then. It has since been given its PTAT reference (doc/design_notes.md, "Bias that followed the supply"), with DRC and LVS clean and two rows of its own pending. The tail misses its row at ss_cold. Its schematic gives 112.9, 85.8 and 173.2 ps at the same corners, so the extracted wiring (18 fF in all, 3.6 fF of it on QB) costs about 100 ps at ss_cold, because QB and LNB are pulled by W = 0.42 um nfets. The row stands in signoff/pending. The tail's configuration also plants one layout fault, tests/faults/tail_lnb_gate_open.patch, which leaves the gates of MPlnb and MNlnb off LNB and must fail LVS.

With both leaves extracted, `signoff sim signoff/jords.toml strike_pw --corner tt --samples 0` on commit 6c95118 gives a least p-well charge of 17.8 fC and a flag delay of 1.379 ns at 20 fC, against 17.8 fC and 1.294 ns with `--schematic`, and the main bench (`signoff sim signoff/jords.toml main --corner tt --samples 0`) ends with 0 failed steps. Neither figure has been taken at the other corners or with mismatch samples on the extracted leaves yet.

![tail layout](doc/layout_tail.png)

doc/layout_tail.png: the tail as drawn by layout/core.tcl, plotted by `make layout-png` (tools/layout_png.py). The LN inverter is on the left, then the set gate's LNB, LP and Q inputs, then the output gate's QB and RST inputs.

![keeper layout](doc/layout_keeper.png)

doc/layout_keeper.png: the keeper as drawn by layout/core.tcl, plotted by `make layout-png` (tools/layout_png.py). The PD and PDB columns and the start-up are on the left, the reference's mirror rows on the right, and its resistor under the VSS rail.

## Using it

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | netlists the leaf schematics, writes the noise records, compiles the sequencer, then runs the main bench at the typical corner and prints what happened |
| `make test` | the noise generator's, the bench measurements' and the sweep's tests (pytest) and the sequencer's self-checking Icarus testbench |

`make sweep` runs the co-sizing sweep and rewrites doc/cosizing.csv and doc/cosizing.png. `make layout-png` plots the leaf layouts into doc/ (it needs KLayout's Python module, found through `PYTHON_EXE` or `KLAYOUT_PYTHON`). `make signoff` runs the whole sign-off, as CI does.

The project needs ngspice 45 (with XSPICE and the Icarus co-simulation library), xschem, Magic, Icarus Verilog, Python 3 with numpy and pytest, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/jords.toml` judges every row of the specification at every corner, and only a last line of SIGNOFF PASS is signed off. Until then the run ends SIGNOFF OPEN, and every row or part that is not met or not built stands with its reason in signoff/pending.

## Repository

| Path | Contents |
|---|---|
| xschem/ | leaf schematics: head_n, head_p, keeper, tail, outdrv |
| netlist/ | jords_core.spice (the leaves with estimated wire loads), jords_seq_io.spice (the sequencer in ngspice) |
| benches/ | ngspice testbenches and the well loads; benches/unit/ holds the leaf cells' own benches |
| rtl/, tb/ | jords_seq.sv and its Icarus testbench |
| layout/ | core.tcl, the Magic script that draws the leaf layouts |
| signoff/ | the sign-off configurations (jords for the macro, keeper and tail for the drawn leaves), the locked limits and the pending list |
| tests/ | the noise generator (tests/cases/noisegen.py), stand-ins for the bench tests, the planted faults (tests/faults) and the tests |
| tools/ | the co-sizing sweep and the layout plots |
| doc/ | the design review table, design notes, attempt records and the sweep's results |
