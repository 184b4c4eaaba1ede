* main: wake-up, p-well strike, read-clear, n-well strike and read-clear with the sequencer acting
.include ../netlist/jords_core.spice
.include ../netlist/jords_seq_io.spice
.include wells.spice

.param vdd=1.8
.param period=4n edge=50p
.param tr_strike=10p tf_strike=100p
.param pd_fall=9.9n
.param pw_strike=19.1n nw_strike=60n
.param clear1=49.5n clear2=93.5n

* supplies
Vdd VDD 0 {vdd}
Vdvdd DVDD 0 {vdd}
Vwell VDDW 0 {vdd}

* CLK rises at 2 + 4k ns. PD falls 100 ps before the edge at 10 ns, so READY
* is due on the edge at 18 ns and the p-well strike lands 1 ns after it.
Vclk clk_src 0 pulse(0 {vdd} {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})
Vpd pd_src 0 pwl(0 {vdd} {pd_fall - edge/2} {vdd} {pd_fall + edge/2} 0)
Vrclr rclr_src 0 pwl(0 0 {clear1 - edge/2} 0 {clear1 + edge/2} {vdd} {clear1 + period - edge/2} {vdd}
+ {clear1 + period + edge/2} 0 {clear2 - edge/2} 0 {clear2 + edge/2} {vdd}
+ {clear2 + period - edge/2} {vdd} {clear2 + period + edge/2} 0)
Rclk clk_src CLK 1k
Rpd pd_src PD 1k
Rrclr rclr_src RCLR 1k

* macro, sequencer, wells and loads
Xcore VDD 0 PD PW NW RST EN FLAG jords_core
Xseq CLK PD RCLR RST EN READY DVDD 0 jords_seq_io vdd={vdd}
Xpw PW VDDW 0 well_pw
Xnw NW VDDW 0 well_nw
Cflag FLAG 0 20f
Cready READY 0 20f

* strikes: 20 fC into the p-well, 30 fC out of the n-well
Ipw 0 PW exp(0 {20f/(tf_strike-tr_strike)} {pw_strike} {tr_strike} {pw_strike} {tf_strike})
Inw NW 0 exp(0 {30f/(tf_strike-tr_strike)} {nw_strike} {tr_strike} {nw_strike} {tf_strike})

.control
set num_threads=1

* Without its build the co-simulation hangs in about half of the runs, so the
* run stops here first: source fails once the gate file has been removed.
shell touch sequencer_gate.cir
shell test -f $ROOT/build/seq/jords_seq.vvp || rm -f sequencer_gate.cir
source sequencer_gate.cir

tran 5p 104n 0 10p

meas tran vsup find v(vdd) at=1n
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup
let failures = 0

* wake-up: READY within 20 ns of PD, the strike 1 ns after READY, no FLAG
* before the strike's onset at 19.1 ns
let tready = -1
let early = -1
meas tran tready when v(ready)=$&half rise=1
meas tran early max v(flag) from=0 to=19.1n
if tready < 0 or early < 0
  let failures = failures + 1
else
  if tready - 9.9e-9 > 20e-9 or abs(19.1e-9 - tready - 1e-9) > 0.3e-9 or early > half
    echo "wake-up step failed"
    let failures = failures + 1
  end
end

* p-well strike sets FLAG within 2 ns
let tpw = -1
meas tran tpw when v(flag)=$&high rise=1 from=19.1n
if tpw < 0
  echo "p-well strike missed"
  let failures = failures + 1
else
  let held1 = -1
  meas tran held1 min v(flag) from=23n to=49n
  if tpw - 19.1e-9 > 2e-9 or held1 < high
    echo "p-well strike late or FLAG not held"
    let failures = failures + 1
  end
end

* read-clear, 30 ns after the strike so that the line has been released, clears
* FLAG and leaves READY high
let flag1 = -1
let ready1 = -1
meas tran flag1 find v(flag) at=56n
meas tran ready1 find v(ready) at=56n
if flag1 < 0 or flag1 > low or ready1 < high
  echo "first read-clear failed"
  let failures = failures + 1
end

* n-well strike sets FLAG within 2 ns, and FLAG stays low from the read-clear
* to the strike's onset at 60 ns
let tnw = -1
let early2 = -1
meas tran tnw when v(flag)=$&high rise=1 from=60n
meas tran early2 max v(flag) from=56n to=60n
if early2 < 0 or early2 > half
  echo "FLAG before the n-well strike"
  let failures = failures + 1
else
  if tnw < 0
    echo "n-well strike missed"
    let failures = failures + 1
  else
    let held2 = -1
    meas tran held2 min v(flag) from=64n to=93n
    if tnw - 60e-9 > 2e-9 or held2 < high
      echo "n-well strike late or FLAG not held"
      let failures = failures + 1
    end
  end
end

* second read-clear, and FLAG stays low to the end
let flag2 = -1
let late = -1
meas tran flag2 find v(flag) at=100n
meas tran late max v(flag) from=100n to=104n
if flag2 < 0 or late < 0 or late > low
  echo "second read-clear failed"
  let failures = failures + 1
end

if time[length(time) - 1] < 103.999e-9
  echo "main run void: the transient stopped early"
else
  print failures
end
.endc
.end
