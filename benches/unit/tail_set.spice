* tail_set: LN falling to Q rising on the set that follows a read-clear
.param vdd=1.8

Vdd VDD 0 {vdd}
Xtail VDD 0 LN LP RST Q tail

* LN as in the macro: head_n's line driver against the armed keeper, 3 fF of line
XMdn LN GN 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMkn LN 0 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cln LN 0 3f

* LP idle low: head_p's driver off, keeper on
XMdp LP VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMkp LP VDD 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Clp LP 0 3f

* Q drives outdrv's input gate, enabled
XMq NF Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMen NF VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnq NF Q NX VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMnen NX VDD 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Vss VSS 0 0

* Driver gate: 300 ps pulses at 2 ns and 10 ns. RST: reset to 1 ns, then one
* 4 ns read-clear from 4 ns, all through 1 kohm with 50 ps edges.
Vgn gn_src 0 pwl(0 0 2n 0 2.05n {vdd} 2.3n {vdd} 2.35n 0 10n 0 10.05n {vdd} 10.3n {vdd} 10.35n 0)
Rgn gn_src GN 1k
Vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0)
Rrst rst_src RST 1k

.control
set num_threads=1
tran 1p 14n
meas tran vsup find v(vdd) at=1n
let vhalf = vsup/2
* Q can rise after the read-clear only if the read-clear brought it down. A
* failed measure keeps the value set before it, so no figure is printed then.
let tq = -1
let tln = -1
meas tran tq when v(q)=$&vhalf rise=1 td=8.1n
meas tran tln when v(ln)=$&vhalf fall=1 td=9n
if tq > 0 and tln > 0
  let tq_ln_ps = (tq - tln)*1e12
  print tq_ln_ps
end
.endc
.end
