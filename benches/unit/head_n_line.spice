* head_n_line: a 40 fC p-well strike to LN falling through mid-supply, head_n alone
.include ../wells.spice

.param vdd=1.8
.param qstrike=40f tstrike=2n
.param tr_strike=10p tf_strike=100p
.csparam tstrike={tstrike}

Vdd VDD 0 {vdd}
Vwell VDDW 0 {vdd}
Vpd PD 0 0
Xhead VDD 0 PD PW LN IBN head_n
Xpw PW VDDW 0 well_pw

* IBN sunk as by the keeper's output, at its typical value
Ibn IBN 0 104n

* LN as in the macro: the keeper's armed pfet and its off hold pfet, the
* tail's LN inverter and 3 fF of line
XMkeep LN 0 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold LN VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp LNB LN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMinvn LNB LN 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cln LN 0 3f

* double-exponential strike into the p-well
Istrike 0 PW exp(0 {qstrike/(tf_strike-tr_strike)} {tstrike} {tr_strike} {tstrike} {tf_strike})

.control
set num_threads=1
tran 2p 4n
meas tran vsup find v(vdd) at=1n
let vhalf = vsup/2
let vidle = 0.9*vsup

* The line must rest at VDD from 0.5 ns to the strike, or no figure is printed.
* A failed measure keeps the value set before it.
let ln_rest = -1
let ln_low = -1
let tln = -1
meas tran ln_rest find v(ln) at=$&tstrike
meas tran ln_low min v(ln) from=0.5n to=$&tstrike
meas tran tln when v(ln)=$&vhalf fall=1 td=$&tstrike
print ln_rest
if ln_low > vidle and tln > tstrike
  let tline_ps = (tln - tstrike)*1e12
  print tline_ps
end
.endc
.end
