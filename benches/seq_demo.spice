Sequencer wake-up, read-clear and power-down through d_cosim

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/jords_seq_io.spice

.param vdd=1.8
.param period=4n
.param edge=50p
.param pd_fall=11n
.param clear_start=31n
.param pd_rise=45n
.csparam half={vdd/2}
.csparam ready_floor={0.9*vdd}

* Supply
vdvdd DVDD 0 {vdd}

* Stimulus, CLK rising at 2 + 4k ns
vclk clk_source 0 pulse(0 {vdd} {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})
vpd pd_source 0 pwl(0 {vdd} {pd_fall - edge/2} {vdd} {pd_fall + edge/2} 0
+ {pd_rise - edge/2} 0 {pd_rise + edge/2} {vdd})
vrclr rclr_source 0 pwl(0 0 {clear_start - edge/2} 0 {clear_start + edge/2} {vdd}
+ {clear_start + period - edge/2} {vdd} {clear_start + period + edge/2} 0)
rclk clk_source CLK 1k
rpd pd_source PD 1k
rrclr rclr_source RCLR 1k

* Sequencer and loads
Xseq CLK PD RCLR RST EN READY DVDD 0 jords_seq_io vdd={vdd}
cready READY 0 20f
cen EN 0 20f

.control
set num_threads=1
tran 5p 60n 0 10p

* Measures
* A failed meas keeps the old value, so each starts from -1.
let ready_s = -1
meas tran ready_s trig v(pd) val=$&half fall=1 targ v(ready) val=$&half rise=1
let pulse_s = -1
meas tran pulse_s trig v(rst) val=$&half rise=1 td=25n targ v(rst) val=$&half fall=1 td=25n
let clear_s = -1
meas tran clear_s when v(rst)=$&half rise=1 td=25n
let ready_low = -1
meas tran ready_low min v(ready) from=30n to=44n
let down_s = -1
meas tran down_s trig v(pd) val=$&half rise=1 targ v(ready) val=$&half fall=1
let gap = abs(v(en) - v(ready))
let en_gap = -1
meas tran en_gap max gap

let ready_ns = ready_s * 1e9
let rst_pulse_ns = pulse_s * 1e9
let clear_ns = clear_s * 1e9
let ready_low_v = ready_low
let pd_to_ready_low_ns = down_s * 1e9
let en_ready_gap_v = en_gap
echo "ready_ns = $&ready_ns"
echo "rst_pulse_ns = $&rst_pulse_ns"
echo "clear_ns = $&clear_ns"
echo "ready_low_v = $&ready_low_v"
echo "pd_to_ready_low_ns = $&pd_to_ready_low_ns"
echo "en_ready_gap_v = $&en_ready_gap_v"

* Checks
* PD falls at 11 ns, 3 ns before an edge, so the third edge is at 22 ns and
* READY is due 11 ns after PD plus the driver delay. RCLR is sampled at 34 ns.
let failures = 0
if ready_ns < 11 or ready_ns > 11.5
  echo "FAIL: READY not on the third edge after PD"
  let failures = failures + 1
end
if rst_pulse_ns < 3.9 or rst_pulse_ns > 4.1
  echo "FAIL: read-clear did not give one cycle of RST"
  let failures = failures + 1
end
if clear_ns < 34 or clear_ns > 34.5
  echo "FAIL: RST did not rise on the edge that sampled RCLR"
  let failures = failures + 1
end
if ready_low_v < ready_floor
  echo "FAIL: READY dropped during read-clear"
  let failures = failures + 1
end
if pd_to_ready_low_ns < 0 or pd_to_ready_low_ns > 0.5
  echo "FAIL: PD did not reset READY at once"
  let failures = failures + 1
end
if en_ready_gap_v < 0 or en_ready_gap_v > 0.05
  echo "FAIL: EN differs from READY"
  let failures = failures + 1
end
echo "failures = $&failures"
if failures > 0
  quit 1
end
.endc

.end
