* keeper unit testbench

.param vdd=1.8

.include ../../build/xschem/keeper.spice
.include ../../build/xschem/tail.spice

* supplies
VDD vdd 0 {vdd}
VKEEP vdd vddk 0
VKEEPH vdd vddkh 0

* power-down, high for 0-5 ns and from 20 ns
VPD pd_src 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 20n 0 20.1n {vdd})
RPD pd_src pd 1k

* keeper under test, lines at 3 fF with the tail held in reset
XK vddk 0 pd pdb ln lp ibn_k ibp_k keeper
CLN ln 0 3f
CLP lp 0 3f
XT vdd 0 ln lp rst q tail
RRST vdd rst 1k

* head_p power-down clamp gate
XCLAMP nw_load pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
RNW nw_load vdd 100k

* line drivers, gates high (LN) or low (LP) for 300 ps
VGN gn_src 0 PULSE(0 {vdd} 8n 50p 50p 250p 100n)
RGN gn_src gn 1k
XDN ln gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
VGP gp_src 0 PULSE({vdd} 0 12n 50p 50p 250p 100n)
RGP gp_src gp 1k
XDP lp gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* head bias diodes, as drawn in head_n and head_p
VIBN ibn ibn_k 0
XHN ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VIBP ibp_k ibp 0
XHP ibp ibp 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold copy, armed, each line carries ten off drivers and a test sink
VPDH pdh 0 0
XKH vddkh 0 pdh pdbh lnh lph ibnh ibph keeper
XHNH ibnh ibnh vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHPH ibph ibph 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN1 lnh 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN2 lnh 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN3 lnh 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN4 lnh 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN5 lnh 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN6 lnh 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN7 lnh 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN8 lnh 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN9 lnh 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN10 lnh 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP1 lph vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLP2 lph vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLP3 lph vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLP4 lph vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLP5 lph vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLP6 lph vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLP7 lph vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLP8 lph vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLP9 lph vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XLP10 lph vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
IXN lnh 0 0
IXP vdd lph 0

* one off driver of each kind, drain at the far rail
VOFFN vdd offn 0
XOFFN offn 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
VOFFP offp 0 0
XOFFP offp vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.control
set num_threads=1
set failed = 0

* hold against ten off drivers
op
let vdd_op = v(vdd)
let ioffn = i(voffn)
let ioffp = i(voffp)
let droopn = v(vdd) - v(lnh)
let droopp = v(lph)
print ioffn ioffp droopn droopp
if droopn < 0.1*vdd_op
  echo pass droopn
else
  echo FAIL droopn
  set failed = 1
end
if droopp < 0.1*vdd_op
  echo pass droopp
else
  echo FAIL droopp
  set failed = 1
end
let vmid = vdd_op/2
let vhigh = 0.9*vdd_op
let vlow = 0.1*vdd_op
set vmid = "$&vmid"
set vhigh = "$&vhigh"
set vlow = "$&vlow"
set ioffn = "$&ioffn"
set ioffp = "$&ioffp"

* keeper current at 10 % droop, on top of the bank
dc IXN 0 60u 0.1u
meas dc ixn_10 when v(lnh)=$vhigh
let marginn = (ixn_10 + 10*$ioffn) / $ioffn
print marginn
if marginn > 10
  echo pass marginn
else
  echo FAIL marginn
  set failed = 1
end
dc IXP 0 60u 0.1u
meas dc ixp_10 when v(lph)=$vlow
let marginp = (ixp_10 + 10*$ioffp) / $ioffp
print marginp
if marginp > 10
  echo pass marginp
else
  echo FAIL marginp
  set failed = 1
end

* power-down, wake, strikes, power-down again
tran 2p 30n
meas tran tln trig v(gn) val=$vmid rise=1 targ v(ln) val=$vmid fall=1
meas tran tlp trig v(gp) val=$vmid fall=1 targ v(lp) val=$vmid rise=1
meas tran lnmin min v(ln) from=8n to=9n
meas tran lpmax max v(lp) from=12n to=13n
meas tran tln_back trig v(gn) val=$vmid fall=1 targ v(ln) val=$vhigh td=8n rise=1
meas tran tlp_back trig v(gp) val=$vmid rise=1 targ v(lp) val=$vlow td=12n fall=1
meas tran lp_wake max v(lp) from=4.9n to=6n
meas tran ln_wake min v(ln) from=4.9n to=6n
meas tran lp_sleep max v(lp) from=19.9n to=21n
meas tran ln_sleep min v(ln) from=19.9n to=21n
meas tran ln_pd min v(ln) from=1n to=5n
meas tran lp_pd max v(lp) from=1n to=5n
meas tran ln_pd2 min v(ln) from=25n to=30n
meas tran lp_pd2 max v(lp) from=25n to=30n
meas tran pdb_pd max v(pdb) from=1n to=5n
meas tran pdb_on min v(pdb) from=6n to=19n
meas tran ibn_on avg i(vibn) from=16n to=19.5n
meas tran ibp_on avg i(vibp) from=16n to=19.5n
meas tran ibn_pd avg i(vibn) from=25n to=30n
meas tran ibp_pd avg i(vibp) from=25n to=30n
meas tran ivdd_on avg i(vkeep) from=16n to=19.5n
meas tran ivdd_pd avg i(vkeep) from=25n to=30n
let own_on = ivdd_on - ibp_on
let own_pd = ivdd_pd - ibp_pd
print own_on own_pd
if tln < 100p
  echo pass tln
else
  echo FAIL tln
  set failed = 1
end
if tlp < 100p
  echo pass tlp
else
  echo FAIL tlp
  set failed = 1
end
if ln_pd > $vhigh
  echo pass ln_pd
else
  echo FAIL ln_pd
  set failed = 1
end
if lp_pd < $vlow
  echo pass lp_pd
else
  echo FAIL lp_pd
  set failed = 1
end
if ln_pd2 > $vhigh
  echo pass ln_pd2
else
  echo FAIL ln_pd2
  set failed = 1
end
if lp_pd2 < $vlow
  echo pass lp_pd2
else
  echo FAIL lp_pd2
  set failed = 1
end
if pdb_pd < $vlow
  echo pass pdb_pd
else
  echo FAIL pdb_pd
  set failed = 1
end
if pdb_on > $vhigh
  echo pass pdb_on
else
  echo FAIL pdb_on
  set failed = 1
end
if abs(ibn_pd/ibn_on - 1) < 0.05
  echo pass ibn_pd/ibn_on
else
  echo FAIL ibn_pd/ibn_on
  set failed = 1
end
if abs(ibp_pd/ibp_on - 1) < 0.05
  echo pass ibp_pd/ibp_on
else
  echo FAIL ibp_pd/ibp_on
  set failed = 1
end

if $failed = 0
  echo keeper_unit PASS
else
  echo keeper_unit FAIL
  quit 1
end
.endc
.end
