* head_p_line: strike onset on NW to LP crossing mid-supply
.include ../wells.spice

.param vdd=1.8
.param qstrike=60f tr_strike=10p tf_strike=100p
.param ibias=104n

* supplies, the well load on its own
Vdd VDD 0 {vdd}
Vwell VDDW 0 {vdd}

* armed: PDB high through 1 kohm, IBP pushed in as by the keeper at tt
Vpdb pdb_src 0 {vdd}
Rpdb pdb_src PDB 1k
Ibp VDD IBP {ibias}
Cibp IBP 0 1f

Xhead VDD 0 PDB NW LP IBP head_p
Xnw NW VDDW 0 well_nw

* LP as in the macro: the keeper's line devices (MNkeep on, MNhold off), the
* tail's two input gates and 3 fF of line
XMkeep LP VDD 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold LP 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPlp VDD LP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNlp 0 LP 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Clp LP 0 3f

* double-exponential strike out of the n-well
Istrike NW 0 exp(0 {qstrike/(tf_strike-tr_strike)} 5n {tr_strike} 5n {tf_strike})

.control
set num_threads=1
tran 2p 11n
meas tran vsup find v(vdd) at=1n
let vhalf = vsup/2
meas tran lp_rest find v(lp) at=4.9n
let lp_rest_mv = lp_rest*1000
print lp_rest_mv

* The delay counts only if LP idled low before the strike. A failed measure
* keeps the value set before it, so no figure is printed then.
let tlp = -1
if lp_rest < 0.1*vsup
  meas tran tlp when v(lp)=$&vhalf rise=1 from=5n
end
if tlp > 0
  let tline_ps = (tlp - 5n)*1e12
  print tline_ps
end
.endc
.end
