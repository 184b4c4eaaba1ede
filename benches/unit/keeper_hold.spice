* keeper_hold: armed line keepers against one line driver's off leakage
.param vdd=1.8

Vdd VDD 0 {vdd}
Vpd pd_src 0 0
Rpd pd_src PD 1k
Xkeeper VDD 0 PD PDB LN LP IBN IBP keeper

* head bias diodes, as in head_n and head_p
XHN IBN IBN VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHP IBP IBP 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* each line held 10 % of the supply off its idle rail
Vln LN 0 {0.9*vdd}
Vlp LP 0 {0.1*vdd}

* one off line driver of each kind, its drain at the far rail
Voffn VDD offn 0
XMdn offn 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Voffp offp 0 0
XMdp offp VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.control
set num_threads=1
op
* The keeper sources into LN and sinks from LP, so both currents are positive
* only when the keepers pull the right way.
let ikeep_n = i(vln)
let ikeep_p = -i(vlp)
let ioff_n = i(voffn)
let ioff_p = i(voffp)
let margin_n = ikeep_n/ioff_n
let margin_p = ikeep_p/ioff_p
print ikeep_n ikeep_p ioff_n ioff_p margin_n margin_p
let margin = margin_n
if margin_p < margin_n
  let margin = margin_p
end
print margin
.endc
.end
