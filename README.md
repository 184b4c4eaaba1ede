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

Every figure in this section comes from the whole run of `signoff run signoff/jords.toml` that `.ci/run` made on a clean clone of commit c366127, with mismatch samples as the locked limits ask. The heads and outdrv are simulated on their schematics with estimated wire loads, the keeper and the tail on their extracted layouts. The main function works at the typical corner and in nine of the ten samples over the corners. The detection rows miss in a few slow samples, and the noise rows miss everywhere, because the heads' comparator still sums charge on X, so most rows stand in signoff/pending.

| Row | Limit | tt | Other corners | Status |
|---|---|---|---|---|
| main_tt: wake-up, two strikes, two read-clears with the sequencer | 0 failed steps | 0 | | met (schematic heads) |
| main_corners | 0 failed steps | 0 in both samples | 0, except 1 in ss_cold sample 1 | pending |
| detect_pw_20fc: least p-well charge, 5 samples | 20 fC | 16.7 to 19.8 fC | 13.3 fC (ff_hot) to 20.9 fC (ss_cold), 4 of 25 over 20 | pending |
| detect_nw_30fc: least n-well charge, 5 samples | 30 fC | 20.9 to 29.6 fC | 13.6 fC to 31.6 fC (ff_hot), 2 of 25 over 30 | pending |
| flag_delay_pw at 20 fC | 2 ns | 1.13 to 1.64 ns | 0.79 ns (ff_hot) to 2.11 ns (ss_cold); no flag in 4 slow samples | pending |
| flag_delay_nw at 30 fC | 2 ns | 1.05 to 1.98 ns | 0.70 ns (ff_cold) to 2.14 ns (ss_hot); no flag in 2 samples | pending |
| quiet_white_25ua: FLAG rises, 3 x 500 ns | 0 | 12 and 189 | 0 to 253 | pending |
| quiet_lp_5ua: FLAG rises, 3 x 500 ns | 0 | 13 and 108 | 3 to 207 | pending |
| ready_20ns: PD falling to READY | 20 ns | 12.07 ns | 12.04 to 12.13 ns | met (schematic heads) |
| wake_no_flag | 0 | 1 and 3 | 0 to 4 | pending |
| pd_clamp_pw, pd_clamp_nw at ss_hot | 50 mV | | 13.1 mV, 10.1 mV | met (schematic heads) |
| idd_armed, 3 samples | 2 uA | 3.36 to 3.89 uA | | pending |
| powerup_strike | 0 | 0 | 1 at ss_hot and ss_cold (FLAG 2.03 and 2.18 ns after the strike) | pending |
| detect_pw_12fc (stretch), nominal | 12 fC | 17.8 fC | 14.7 to 19.5 fC | stretch, missed |
| quiet_white_40ua (stretch) | 0 | 189 | | stretch, missed |

The noise counts are FLAG rises with a bench-side clear that gives up after about 80 pulses in a record, so a count near 80 a record means that a line stayed asserted.

The project's own rows, from the same run: the well loads are 66.6 fF (PW) and 55.4 fF (NW) at 1.8 V. The sense gate follows the p-well with a coupling of 0.88 to 0.91 at 1 GHz, but its high-pass sits at 35 to 62 MHz against 100 MHz (head_highpass, pending). A 50 mV rise of the supply over 20 ns sets no FLAG at any corner (supply_step_quiet, met). The keeper's PTAT reference starts within 1.3 to 3.8 us of a 1 us supply ramp and settles to 0.4 percent (bias_startup, bias_settled, met, extracted keeper). Each head's own device noise, estimated with .noise at the armed operating point and integrated from 10 MHz to 10 GHz, is 0.18 to 0.27 mV RMS at G_n and 0.20 to 0.28 mV at G_p (head_noise_n, head_noise_p, met). That is an estimate, because ngspice's devices make no noise in a transient, and the transient benches carry only the injected substrate current.

The head window figures (noise_white) show why the noise rows miss. The static trip at G_n from a slow ramp is 19 to 50 mV, while the largest white-noise excursion at G_n is 77 to 93 mV and the 20 fC strike peaks at 104 to 125 mV. The comparator only detects strikes because it sums charge: a 300 ps pulse must be 2.4 to 5.2 times the static trip to set it. The rows trip_centre_n, trip_centre_p, trip_pulse_ramp_n and trip_pulse_ramp_p hold the trip to the window and to a peak threshold, and all four are pending.

The runs of that whole run took 9,461 s in all (noise_white 3,066 s, noise_lp 1,731 s, strike_pw 1,630 s, strike_nw 1,170 s, wake 1,006 s), which is over the 8,000 s that a 2-core machine allows within CI's time. The same run on commit 6de29df, whose benches and circuits are those of c366127, gave every figure above again and 8,954 s of runs. It stands in signoff/pending as run_time_sum.

## Head and bias

Each head couples its well onto the sense gate G through Cc (9 x 9 um MIM) and biases G from a replica through Rb. The replica has four units, the same count and size as the sense (W 2, L 0.5 each), and each unit has its own feed, so the sense's standing current equals the replica's and their mismatch is that of two 4 um2 devices. The replica's decoupling Cr is a 29 x 29 um MIM (1.7 pF, ten times Cc), returned to the rail of the sense sources, VSS in head_n and VDD in head_p. The sense drives node X through a cascode against a pfet (head_n) or nfet (head_p) load, and a comparator and two inverters drive the line. head_p's X load is five units of its replica feed, 1.25 times the sense current at any bias, so that X rests at its rail at -40 C.

The keeper makes IBN and IBP from a beta-multiplier in weak inversion, closed by a 1:1 pfet mirror. Its diode side is three nfet units of W 0.6, L 6, its other side eight units of L 6 (seven of W 3 and one lvt unit of W 1.2) over about 2 Mohm of res_high_po, and each output repeats the diode side's units twice, so IBN and IBP are about 108 nA at tt. The lvt unit carries most of that side's current, which flattens the law's slope with temperature to 25 to 30 percent over the range, and the narrow diode units lean against the resistors' process corner, so the currents stay within 90 to 141 nA (IBN) over the five corners while head_n still gets about 117 nA at ss_hot. They move 1.7 to 3.0 percent between 1.62 and 1.98 V. The start-up feeds the diode node until the loop runs and then draws only leakage, and a step of current into the diode node returns with under 1 percent of overshoot (bias_loop). doc/design_notes.md ("Bias that followed the supply", "Keeper bias over the corners") has the figures and every design tried.

What is not done yet: the comparator still sums the sense current on X, so its trip depends on how long an excursion lasts (design review R1), a second reference to shape the trip's temperature slope is not built, and the armed current has grown with the matched replicas. doc/attempts/ records each attempt at the missed rows, and doc/windows.md the detection windows measured for three candidate networks.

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

A longer shunt or a smaller well lowers both the charge that sets FLAG and the noise that trips the head, and the ratio of the two depends on tau alone. It is best at short tau (2.1 uA of white noise per fC at 60 ps, 1.5 at 580 ps), as the design review expected. With the present head only L = 1.0 um detects 20 fC at the nominal load, so the first cut uses it (tau 288 ps, outside the 100 to 200 ps that the review asks for). A tau near 150 ps needs a head that trips on about a third less charge. head_p sets the macro's low-passed immunity at every point (6.3 to 6.5 uA on one seed). These figures are from the first cut's heads, and the sweep still leaves Cc's share out of tau (design review R8). It has not been run again on the present heads. doc/windows.md has the detection windows measured since for three candidate networks.

## Layout

layout/core.tcl draws the drawn leaves in Magic, one procedure per leaf, from the PDK's own device generators (sky130::sky130_fd_pr__nfet_01v8 and pfet_01v8). Every leaf is laid out the same way: pfets in a row inside one n-well under the VDD rail and its n-tap, nfets in a row over the VSS rail and its p-tap, and a channel between the rows. A pfet and the nfet under it share a gate line on metal1. In the channel each net that leaves its column owns one horizontal metal2 track, and every terminal reaches its track on a vertical metal1 line with a via. Source and drain sides are chosen so that a pfet's drop and an nfet's rise never overlap on different nets, and diffusion pads of the same net that face each other are joined directly. VSS is the only net that taps the substrate. `make layout` (part of `make build`) runs Magic in batch and writes build/layout/tail.gds and build/layout/keeper.gds.

In the keeper the reference's eleven nfet units form one row around MNdiode, with MNk1 to MNk8 and the two IBN outputs placed so that each group has its centroid on MNdiode. Its pfet units sit above them as output, diode, mirror, output and MPsense, shifted along the row until no pfet drop shares a column with an nfet rise. The start-up devices stand between the logic columns and the mirrors. The resistor is the generator's array of 20 res_high_po_0p35 strips, turned on its side under the VSS rail and joined in series at alternate ends, and RS reaches it on metal2 from the lowest channel track. Unit sizes, their order and the resistor are plain lists at the top of the procedure.

Each drawn leaf has a configuration of kind analog with its own rows, judged on its extracted netlist. signoff/jords.toml gives both leaves their layout with parasitics = "c", so every bench of the macro simulates their extracted netlists. The estimated wire loads in netlist/jords_core.spice are between blocks and stay until the top level is drawn.

| Configuration | Row | Limit | tt | ss_cold | ff_hot | Result |
|---|---|---|---|---|---|---|
| signoff/tail.toml | tail_set_after_clear: LN falling to Q rising on the set after a read-clear, Q into outdrv's input | 200 ps | 102.2 ps | 158.7 ps | 76.8 ps | SIGNOFF PASS: DRC clean, 12 devices and 6 ports match, layout fault caught |
| signoff/keeper.toml | keeper_hold_10x: keeper current with its line 10 % off the rail, over one line driver's off leakage | at least 10 | 40800 | 1.8e6 | 48.2 | met |
| signoff/keeper.toml | keeper_ibn_tt, keeper_ibp_tt: bias currents at tt | 94 to 114 nA | 104.7, 102.6 nA | | | met |
| signoff/keeper.toml | keeper_ibn_band, keeper_ibp_band: bias currents at every corner | 78 to 146 nA | | 74.6, 75.1 nA | 152.5, 146.9 nA | pending |
| signoff/keeper.toml | keeper_bias_supply: change from 1.62 to 1.98 V | 5 % | 2.6 % | 3.3 % | 1.9 % | met |
| signoff/keeper.toml | keeper_static: keeper current without IBP | 200 nA | 102.6 nA | | | met |

These are extracted figures from the same whole run (.ci/run on a clean clone of commit c366127), where the keeper's configuration also runs ss_hot and ff_cold. Its DRC is clean and its 45 devices and 8 ports match, and it ends SIGNOFF OPEN on its two band rows: the PTAT law alone spans about 0.8 to 1.27 times over the temperature range, and the corners pair slow devices with high resistors, which moves the high_po sheet by about 14 percent. The tail's set path was widened (MNlnb 1.68 um, MNlp 1.26 um, MPqb and MPrst 4 um) after its extracted wiring cost about 100 ps at ss_cold. Its configuration plants one layout fault, tests/faults/tail_lnb_gate_open.patch, which leaves the gates of MPlnb and MNlnb off LNB and must fail LVS.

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

`make sweep` runs the co-sizing sweep and rewrites doc/cosizing.csv and doc/cosizing.png. `make crossings` runs each block's shortest bench at the four crossings of the corners (doc/crossings.md), outside CI. `make layout-png` plots the leaf layouts into doc/ (it needs KLayout's Python module, found through `PYTHON_EXE` or `KLAYOUT_PYTHON`). `make signoff` runs the whole sign-off, as CI does.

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
| tools/ | the co-sizing sweep, the layout plots and the run-time sum that CI prints |
| doc/ | the design review table, design notes, attempt records, the crossings, the detection windows, the sweep's results and the layout plots |
