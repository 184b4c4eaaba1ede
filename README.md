# JORDS

JORDS is a single-event-transient detector macro for SKY130 at 1.8 V. It watches the isolated p-well and an n-well of a logic block and latches FLAG when a particle strike dumps charge into either well, while substrate noise on the same wells is meant to drain through the shunts without setting it. Each well is held at its rail by a shunt transistor. A strike lifts the well for a few hundred picoseconds, the head couples that excursion onto a replica-biased sense stage, a comparator turns it into a logic pulse on a shared line, and the tail latches it until read-clear. A read-clear clears FLAG only once the head has released its line, about 20 ns after a strike at tt and longer at slow corners and after larger strikes; an earlier read-clear does not clear FLAG, which sets again as RST falls. The technique is co-sizing the shunt's length against the well capacitance, so that fast strike charge builds a voltage on the well while slower noise drains through the shunt.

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

Every figure in this section comes from the whole run of `signoff run signoff/jords.toml` that `.ci/run` made on a clean clone of commit 689a20d, with mismatch samples as the locked limits ask, unless it names another run. The heads and outdrv are simulated on their schematics with estimated wire loads between blocks, the keeper and the tail on their extracted layouts. The heads are drawn too, but their extracted netlists are not yet in the macro's benches (see Layout and doc/margins.md). On the head schematics the main function works at every corner and sample, and the detection rows hold at every corner and sample. With the drawn heads the main function fails at every corner, because each corner in doc/margins.md needs more than the main bench's 20 fC on the p-well or 30 fC on the n-well. The n-well delay misses in one mismatch sample, and the noise rows miss at most corners, because the heads' comparators still sum charge on X, so those rows stand in signoff/pending. In some mismatch samples a head's line rests asserted with no noise, so FLAG sets with no strike and read-clear cannot clear it.

| Row | Limit | tt | Other corners | Status |
|---|---|---|---|---|
| main_tt: wake-up, two strikes, two read-clears with the sequencer | 0 failed steps | 0 | | met (schematic heads), fails with the drawn heads |
| main_corners | 0 failed steps | 0 in both samples | 0 | met (schematic heads), fails with the drawn heads |
| detect_pw_20fc: least p-well charge, 5 samples | 20 fC | 15.5 to 17.8 fC | 11.9 fC (ff_hot) to 19.2 fC (ss_hot) | met (schematic heads) |
| detect_nw_30fc: least n-well charge, 5 samples | 30 fC | 26.2 to 28.5 fC | 23.4 fC (ss_cold) to 29.6 fC (ss_hot) | met (schematic heads) |
| flag_delay_pw at 20 fC | 2 ns | 1.05 to 1.24 ns | 0.76 ns (ff_hot) to 1.92 ns (ss_cold) | met (schematic heads) |
| flag_delay_nw at 30 fC | 2 ns | 1.18 to 1.43 ns | 0.84 ns (ff_cold) to 2.25 ns (ss_hot, one sample) | pending |
| quiet_white_25ua: FLAG rises, 3 x 500 ns | 0 | 33 and 56 | 0 (ff_cold) to 219 (ff_hot) | pending |
| quiet_lp_5ua: FLAG rises, 3 x 500 ns | 0 | 19 and 26 | 0 (ff_cold) to 144 (ss_cold) | pending |
| ready_20ns: PD falling to READY | 20 ns | 12.06 ns | 12.04 to 12.11 ns | met (schematic heads) |
| wake_no_flag | 0 | 1 and 3 | 0 to 4 | pending |
| rest_lines: samples with a line asserted at rest, no strike or noise, 200 a corner (own row) | 0 | 1 | 21 (ss_cold), 9 (ff_hot) | pending |
| rest_lines_60: the same, 60 a corner (own row) | 0 | | 0 (ss_hot), 2 (ff_cold) | pending |
| pd_clamp_pw, pd_clamp_nw at ss_hot | 50 mV | | 13.1 mV, 10.1 mV | met (schematic heads) |
| idd_armed, 3 samples | 2 uA | 3.33 to 3.87 uA | | pending |
| powerup_strike | 0 | 0 | 0 | met (schematic heads) |
| bias_startup (extracted keeper) | 5 us | | 1.30 to 3.80 us | met |
| bias_loop_overshoot (extracted keeper) | 10 % | | 0.08 to 0.25 % | met |
| detect_pw_12fc (stretch), nominal | 12 fC | 16.1 fC | 12.7 to 18.1 fC | stretch, missed |
| quiet_white_40ua (stretch) | 0 | 189 | | stretch, missed |

The rest rows' figures come from `signoff sim signoff/jords.toml rest` at each corner on a76be4c. With both drawn heads the counts are 1, 24 and 11 of 200 at tt, ss_cold and ff_hot, and 0 and 2 of 60 at ss_hot and ff_cold (`make rest-drawn` on f2ea5fc). Such a sample's line stays asserted, FLAG sets as RST falls, and no read-clear clears it (doc/design_notes.md, "Lines asserted at rest"). The noise counts are FLAG rises with a bench-side clear that gives up after about 80 pulses in a record, so a count near 80 a record means that a line stayed asserted.

The project's own rows, from the same run: the well loads are 66.6 fF (PW) and 55.4 fF (NW) at 1.8 V. The sense gate follows the p-well with a coupling of 0.88 to 0.91 at 1 GHz, but its high-pass sits at 35 to 62 MHz against 160 MHz (head_highpass, pending). A 50 mV rise of the supply over 20 ns sets no FLAG at any corner (supply_step_quiet, met). The keeper's reference settles to 0.02 percent (bias_settled, met, extracted keeper). The powerup bench releases PD 9 us after VDD is valid, the minimum PD time, and by then both replica nodes have settled to 2 mV, at the latest 6.1 us after VDD at ss_cold (powerup_replica_settled, met). Each head's own device noise, estimated with .noise at the armed operating point and integrated from 10 MHz to 10 GHz, is 0.18 to 0.27 mV RMS at G_n and 0.20 to 0.28 mV at G_p (head_noise_n, head_noise_p, met). That is an estimate, because ngspice's devices make no noise in a transient, and the transient benches carry only the injected substrate current.

The head window bench (head_window) shows why the noise rows miss. head_n's slow-ramp trip at G_n is 15.7 to 44.4 mV over the corners and its 300 ps pulse trip 79.2 to 122.7 mV, against the architecture's 30 to 76 mV and 65 to 86 mV a corner: the load on X is only 1.4 to 1.8 times the sense current, so the ramp trip sits low, and the comparator sums about 1 fC on X, so the pulse trip sits high. Only ff_hot's pulse trip (82.1 mV) meets its row. Measured against each sample's window at G in the noise_white runs, head_n's pulse trip lies above the 20 fC peak at ss_hot and below the white-noise peak at ff_cold and ff_hot, and head_p's lies outside the middle half of its window at four corners (trip_window_n, trip_window_p). From a pulse of 1.1 times the least one to LN takes 0.66 to 1.17 ns, over 0.8 ns in seven of the 25 runs (trip_line_delay_n). head_rest gives 1.64 uA for head_n and 1.74 uA for head_p alone at tt (`signoff sim signoff/jords.toml head_rest --corner tt` on 689a20d), against budgets of 1.0 and 0.3 uA. All of these stand in signoff/pending.

The runs of that whole run took 3,704 s in all over the five configurations (jords 3,661 s, of which noise_white 1,236 s, noise_lp 840 s, head_window 507 s and wake 392 s), within the 8,000 s that a 2-core machine allows in CI's time, and the whole of .ci/run took 9.8 minutes of wall time on 8 cores. .ci/run prints the sum at its end.

## Head and bias

Each head couples its well onto the sense gate G through Cc (9 x 9 um MIM) and biases G from a replica through Rb. The replica has four units, the same count and size as the sense (W 2, L 0.5 each), and each unit has its own feed, so the sense's standing current equals the replica's and their mismatch is that of two 4 um2 devices. The replica's decoupling Cr is a 29 x 29 um MIM (1.7 pF, ten times Cc), returned to the rail of the sense sources, VSS in head_n and VDD in head_p. The sense drives node X through a cascode against a pfet (head_n) or nfet (head_p) load, and a comparator and two inverters drive the line. head_p's X load is five units of its replica feed, 1.25 times the sense current at any bias, so that X rests at its rail at -40 C.

The keeper makes IBN and IBP from a beta-multiplier in weak inversion, closed by a 1:1 pfet mirror. Its diode side is three nfet units of W 0.6, L 6, its other side eight units of L 6 (seven of W 3 and one lvt unit of W 1.2) over about 2 Mohm of res_high_po, and each output repeats the diode side's units twice, so IBN and IBP are about 108 nA at tt. The lvt unit carries most of that side's current, which flattens the law's slope with temperature to 25 to 30 percent over the range, and the narrow diode units lean against the resistors' process corner, so the currents stay within 90 to 141 nA (IBN) over the five corners while head_n still gets about 117 nA at ss_hot. They move 1.7 to 3.0 percent between 1.62 and 1.98 V. The start-up feeds the diode node until the loop runs and then draws only leakage, and a step of current into the diode node returns with under 1 percent of overshoot (bias_loop). doc/design_notes.md ("Bias that followed the supply", "Keeper bias over the corners") has the figures and every design tried.

What is not done yet: the comparator still sums the sense current on X, so its trip depends on how long an excursion lasts, its load is only 1.4 to 1.8 times the sense's rest current, and the high-pass at G is slow. The architecture now plans a summing head designed as one (k of 3 to 5, X regenerating once it has lost at most 0.33 fC, a high-pass of 160 MHz or more, I0 rising about as T squared). benches/head_window.spice measures each head's slow-ramp and 300 ps pulse trips at G and the delay from a pulse just over the trip to the line, and benches/unit/head_rest.spice each head's own supply current. Fifteen head_n candidates and four head_p candidates on those rules were placed by their trips and the behavioural estimate, and none reached its pulse trip: the load units in triode store their channel charge on X, and the comparator's second node must swing about half a volt before the loop acts, each more charge than the budget allows (doc/design_notes.md, "Regenerative comparator on a summing node at the rail"; doc/attempts/quiet_white_25ua.md and detect_nw_30fc.md). A keeper reference on the T-squared law was drawn and signs off as a leaf, but the heads in the tree miss 20 fC at ss_cold on it, so it is kept as a patch (doc/attempts/trip_tracking.md). X's load is also too small a margin over the sense current for the heads' mismatch, so in a few percent of samples a line rests asserted with no strike (rest_lines). Three attempts brought those counts to zero only by losing detection rows, and none was kept (doc/attempts/rest_lines.md). doc/attempts/ records each attempt at the missed rows, and doc/windows.md the detection windows measured for three candidate networks.

## Co-sizing

The shunt Nh1 and the p-well load set the well's time constant, tau = R(Nh1) x C(PW). `make sweep` runs the plain ngspice decks in benches/sweep, two for each of Nh1's lengths (0.35, 0.5, 0.7 and 1.0 um, W = 1 um), each over two of the well loads from 0.5x to 2x, at tt and three decks at a time. The schematic fixes Nh1's length, so make writes a copy of head_n's netlist into build/sweep with that length as a parameter. At each point a deck reads R from a lone copy of Nh1 in a small-signal run at its operating point, and C at PW at 1 GHz with the core attached. tau therefore counts Cc's share in series with the sense gate (design review R8), which with Nh1's own capacitance adds about 21 fF to the well at every point. The deck then bisects the least p-well strike that sets FLAG (4 to 40 fC, seven steps) and the least white and low-passed noise that sets FLAG with the same RMS on both wells (one 200 ns seed a well). tools/sweep_plot.py reads the line that each point prints and writes doc/cosizing.csv and doc/cosizing.png, and it fails on a missing or garbled line. The target is not part of CI, and it installs matplotlib with pip when it is missing.

![co-sizing sweep](doc/cosizing.png)

The figures below come from `make sweep` on the tree of commit 6ea1a8f, with the schematic netlists of every leaf, which took 1,687 s (28 minutes) on a shared machine. At the nominal load:

| Nh1 L (um) | R (kohm) | C at PW (fF) | tau (ps) | least strike (fC) | white noise that sets FLAG (uA RMS) | low-passed noise that sets FLAG (uA RMS) |
|---|---|---|---|---|---|---|
| 0.35 | 1.765 | 87.3 | 154 | 25.4 | 32.2 | 5.66 |
| 0.5 | 2.339 | 88.0 | 206 | 21.7 | 32.2 | 5.66 |
| 0.7 | 3.134 | 88.6 | 278 | 18.6 | 30.2 | 5.66 |
| 1.0 | 4.330 | 89.5 | 388 | 16.1 | 26.5 | 5.51 |

With Cc counted, tau is about 1.3 times the first sweep's at every point, 388 ps rather than 288 ps at L = 1.0 um. A longer shunt or a smaller well lowers the charge that sets FLAG, and at the nominal load L = 0.7 um and L = 1.0 um now both detect 20 fC at tt. The margin decides between them. The 16.1 fC at L = 1.0 um is the nominal figure of detect_pw_12fc in the whole run above, which rises to 18.1 fC at the worst corner, and the same 2 fC would put L = 0.7 um at about 20.6 fC, so the macro keeps L = 1.0 um. A tau inside the 100 to 200 ps that the review asks for detects 20 fC only at the 0.5x load (L = 0.5 and 0.7 um), so at the nominal load it still needs a head that trips on less charge. The noise figures are from one seed and move in steps of the bisection (about 7 percent for white noise and 3 percent for low-passed noise). An earlier run of the same decks, before R was read from the lone copy of Nh1, swapped the white figures of L = 0.5 and 0.7 um at the nominal load, which is one step, and matched every other figure. At the nominal load the white noise that sets FLAG is 30 to 32 uA for the three shorter shunts and 26.5 uA at L = 1.0 um, and the low-passed noise stays at 5.4 to 5.8 uA at every point, within about 5 percent across Nh1's lengths, which points to head_p, whose shunt the sweep leaves alone.

## Layout

layout/core.tcl draws the four drawn leaves in Magic, one procedure per leaf, from the PDK's own device generators (sky130::sky130_fd_pr__nfet_01v8, pfet_01v8, their lvt variant, res_high_po_0p35 and cap_mim_m3_1). Every leaf is laid out the same way: pfets in a row inside one n-well under the VDD rail and its n-tap, nfets in a row over the VSS rail and its p-tap, and a channel between the rows. A pfet and the nfet under it share a gate line on metal1. In the channel each net that leaves its column owns one horizontal metal2 track, and every terminal reaches its track on a vertical metal1 line with a via. Source and drain sides are chosen so that a pfet's drop and an nfet's rise never overlap on different nets, and diffusion pads of the same net that face each other are joined directly. VSS is the only net that taps the substrate. `make layout` (part of `make build`) runs Magic in batch and writes build/layout/tail.gds, keeper.gds, head_n.gds and head_p.gds.

In the keeper the reference's seventeen nfet units form one row, where the eight K units, the three diode units and the six IBN units each have their centroid on the middle diode unit. Its pfet units sit above them as output, diode, mirror, output and MPsense, shifted along the row until no pfet drop shares a column with an nfet rise. The resistor is the generator's array of res_high_po_0p35 strips, turned on its side under the VSS rail, joined in series at alternate ends and flanked by a dummy strip tied to VSS.

In each head the four sense and four replica units are interdigitated in one row (replica, sense, sense, replica, replica, sense, sense, replica), so both groups share their centroid, and a plain poly stub at each end of the row stands in for the dummies. The feed units and the bias diode form a common-centroid row, Rb lies beside a rail between two dummy strips, and Cc and Cr are MIM capacitors, Cr on the rail that the schematic gives it (VSS in head_n, VDD in head_p). In head_p both lie over the head. head_p was redrawn around its units: the feed and load units stand upright in one common-centroid row, the loads' drains join on one bar with the cascode's drain dropping straight onto it, and G runs under the sense gates, which cut the wiring on X from 3.6 to 1.9 fF and on Y from 2.4 to 1.8 fF (doc/design_notes.md, "head_p redrawn around its units"). head_n was redrawn around its comparator: Cr lies under Rb, clear of the comparator's nodes, the comparator and its inverters stand as one group beside the matched row, and the sense drains join on one short strap, which cut the wiring on X from 2.8 to 1.0 fF, on XC from 7.9 to 4.4 fF and on Y from 4.8 to 2.3 fF (doc/design_notes.md, "head_n redrawn around its comparator").

Each drawn leaf has a configuration of kind analog with its own rows, judged on its extracted netlist. signoff/jords.toml gives the keeper and the tail their layout with parameter parasitics = "c", so every bench of the macro simulates their extracted netlists. It still simulates the heads' schematics. With both heads' first drawings in the macro (commit c924670), the least p-well charge at tt rose from 17.8 to 31.8 fC and the main bench failed at tt, because the summing comparator loses its charge to the wiring on X, the sense drains and Y (doc/design_notes.md, "Summing comparator against its own wiring"). With both redrawn heads in the macro, on nominal devices, the p-well needs 18.1 to 24.3 fC and the n-well 29.9 to 34.7 fC at the five corners, while the white records set no FLAG up to 1.3 times their level at tt and ff_cold (doc/margins.md, `make margins` on 79f1cb6). The head schematics carry no estimate of that wiring, and signoff/pending says so. The estimated wire loads in netlist/jords_core.spice are between blocks and stay until the top level is drawn.

| Configuration | Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Result |
|---|---|---|---|---|---|---|---|---|
| signoff/tail.toml | tail_set_after_clear: LN falling to Q rising on the set after a read-clear, Q into outdrv's input | 200 ps | 102 ps | | 159 ps | | 77 ps | SIGNOFF PASS: DRC clean, LVS match, layout fault caught |
| signoff/keeper.toml | keeper_ibn_band, keeper_ibp_band: bias currents at every corner | 78 to 146 nA | 108.7, 107.0 nA | 116.8, 115.7 nA | 89.7, 90.7 nA | 113.4, 110.3 nA | 141.2, 136.6 nA | SIGNOFF PASS: DRC clean, 47 devices and 8 ports match, all 8 rows met |
| signoff/head_n.toml | head_n_line_40fc: 40 fC into PW to LN at mid-supply | 800 ps | 559 ps | 788 ps | 612 ps | 465 ps | 486 ps | SIGNOFF PASS: DRC clean, LVS match, layout fault caught, row met |
| signoff/head_p.toml | head_p_line_delay: 60 fC out of NW to LP at mid-supply | 800 ps | 562 ps | 786 ps | 715 ps | 439 ps | 629 ps | SIGNOFF PASS: DRC clean, LVS match, row met |

These are extracted figures from the same whole run (.ci/run on a clean clone of commit 689a20d). The keeper's other rows hold its line-keeping margin (at least 48 times a line driver's off leakage, at ff_hot), its value at tt, its supply change (1.7 to 3.0 percent) and its own current (107 nA at tt). doc/design_notes.md ("Keeper bias over the corners") explains its lvt unit and narrow units. The tail plants one layout fault, tests/faults/tail_lnb_gate_open.patch, and head_n another, tests/faults/head_n_cr_top_open.patch, which leaves out the via that joins R to Cr's top plate; LVS must catch each. On their schematics the two head rows read 356 ps (tt) and 499 ps (ss_hot) for head_n and 538 ps at ss_hot for head_p (`signoff sim --schematic` on 2fcc0db).

![tail layout](doc/layout_tail.png)

doc/layout_tail.png: the tail as drawn by layout/core.tcl, plotted by `make layout-png` (tools/layout_png.py). The LN inverter is on the left, then the set gate's LNB, LP and Q inputs, then the output gate's QB and RST inputs.

![keeper layout](doc/layout_keeper.png)

doc/layout_keeper.png: the keeper as drawn by layout/core.tcl, plotted by `make layout-png`. The PD and PDB columns and the start-up are on the left, the reference's mirror rows on the right, and its resistor under the VSS rail.

![head_n layout](doc/layout_head_n.png)

doc/layout_head_n.png: head_n as drawn by layout/core.tcl, plotted by `make layout-png`. The shunt and clamp are on the left of the nfet row, then the interdigitated sense and replica units, then Mk and the comparator group. The plot shows the layers up to metal2, so the two MIM capacitors are not drawn, and the empty area below the rows is where Cr lies under Rb.

![head_p layout](doc/layout_head_p.png)

doc/layout_head_p.png: head_p as drawn by layout/core.tcl, plotted by `make layout-png`, with the shunt, clamp and interdigitated units in the pfet row and the feed and load units in the nfet row. As for head_n, the MIM capacitors are not shown.

## Using it

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | netlists the leaf schematics, writes the noise records, compiles the sequencer, then runs the main bench at the typical corner and prints what happened |
| `make test` | the noise generator's, the bench measurements' and the sweep's tests (pytest) and the sequencer's self-checking Icarus testbench |

`make sweep` runs the co-sizing sweep and rewrites doc/cosizing.csv and doc/cosizing.png. `make margins` runs, at the five corners on nominal devices with both drawn heads extracted (benches/margins.toml), the least detected charge on each well and the first of 1.0, 1.1, 1.2 and 1.3 times the white and low-passed records that sets FLAG (doc/margins.md). `make rest-drawn` runs the rest rows with both drawn heads (benches/margins.toml) at each corner with the rows' samples. `make crossings` runs each block's shortest bench at the four crossings of the corners (doc/crossings.md), outside CI. `make layout-png` plots the leaf layouts into doc/ (it needs KLayout's Python module, found through `PYTHON_EXE` or `KLAYOUT_PYTHON`). `make signoff` runs the whole sign-off, as CI does.

The project needs ngspice 45 (with XSPICE and the Icarus co-simulation library), xschem, Magic, Icarus Verilog, Python 3 with numpy and pytest, the SKY130 PDK under `PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/jords.toml` judges every row of the specification at every corner, and only a last line of SIGNOFF PASS is signed off. Until then the run ends SIGNOFF OPEN, and every row or part that is not met or not built stands with its reason in signoff/pending.

## Repository

| Path | Contents |
|---|---|
| xschem/ | leaf schematics: head_n, head_p, keeper, tail, outdrv |
| netlist/ | jords_core.spice (the leaves with estimated wire loads), jords_seq_io.spice (the sequencer in ngspice) |
| benches/ | ngspice testbenches and the well loads; benches/unit/ holds the leaf cells' own benches |
| rtl/, tb/ | jords_seq.sv and its Icarus testbench |
| layout/ | core.tcl, the Magic script that draws the leaf layouts |
| signoff/ | the sign-off configurations (jords for the macro, head_n, head_p, keeper and tail for the drawn leaves), the locked limits and the pending list |
| tests/ | the noise generator (tests/cases/noisegen.py), stand-ins for the bench tests, the planted faults (tests/faults) and the tests |
| tools/ | the co-sizing sweep's plot, the layout plots, a corner of the margin runs and the run-time sum that CI prints |
| doc/ | the design review table, design notes, attempt records, the crossings, the detection windows, the sweep's results and the layout plots |
