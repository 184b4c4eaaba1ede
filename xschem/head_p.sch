v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -1360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -1320 0 0 {name=p3 lab=PDB}
C {devices/iopin.sym} -400 -1280 0 0 {name=p4 lab=NW}
C {devices/iopin.sym} -400 -1240 0 0 {name=p5 lab=LP}
C {devices/iopin.sym} -400 -1200 0 0 {name=p6 lab=IBP}
T {head_p: complement of head_n on the n-well} -400 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mh1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=NW}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {shunt: 5 kohm at tt on the n-well load} 60 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mpd L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 lab=NW}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=PDB}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {PD clamp, parallel to the shunt} 460 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cc model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=G}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=NW}
T {coupling, about 180 fF (bottom plate on NW)} 860 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=Rb L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l11 lab=R}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l12 lab=G}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 lab=VSS}
T {bias resistor, about 19 kohm: with Cc, a 3.1 ns high-pass (about 50 MHz)} 1260 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Cr model=cap_mim_m3_1 W=29 L=29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l14 lab=R}
C {devices/lab_pin.sym} 0 330 0 0 {name=l15 lab=VDD}
T {replica decoupling, 1.7 pF: ten times Cc, on the sense sources' rail} 60 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=Mr1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l16 lab=R}
C {devices/lab_pin.sym} 380 300 0 0 {name=l17 lab=R}
C {devices/lab_pin.sym} 420 270 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 420 300 0 0 {name=l19 lab=VDD}
T {replica unit 1 of 4, as many units as the sense} 460 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=Ms1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l20 lab=XC}
C {devices/lab_pin.sym} 780 300 0 0 {name=l21 lab=G}
C {devices/lab_pin.sym} 820 270 0 0 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 820 300 0 0 {name=l23 lab=VDD}
T {sense unit 1 of 4} 860 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Ms2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l24 lab=XC}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l25 lab=G}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l27 lab=VDD}
T {sense unit 2 of 4} 1260 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Ms3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l28 lab=XC}
C {devices/lab_pin.sym} -20 600 0 0 {name=l29 lab=G}
C {devices/lab_pin.sym} 20 570 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l31 lab=VDD}
T {sense unit 3 of 4} 60 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=Ms4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l32 lab=XC}
C {devices/lab_pin.sym} 380 600 0 0 {name=l33 lab=G}
C {devices/lab_pin.sym} 420 570 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 420 600 0 0 {name=l35 lab=VDD}
T {sense unit 4 of 4, 4 um2 in all} 460 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=Mc L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l36 lab=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 820 570 0 0 {name=l38 lab=XC}
C {devices/lab_pin.sym} 820 600 0 0 {name=l39 lab=VDD}
T {cascode, gate at VSS; standard threshold, so XC rests higher and X can rise past the trip} 860 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mb L=6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l40 lab=IBP}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l41 lab=IBP}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l43 lab=VSS}
T {bias diode, IBP pushed in by the keeper; L = 6 lifts every feed 1.4 times for the hot corners} 1260 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mf1 L=2.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l44 lab=R}
C {devices/lab_pin.sym} -20 900 0 0 {name=l45 lab=IBP}
C {devices/lab_pin.sym} 20 930 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l47 lab=VSS}
T {replica feed 1 of 4, one per replica unit} 60 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=Ml1 L=2.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l48 lab=X}
C {devices/lab_pin.sym} 380 900 0 0 {name=l49 lab=IBP}
C {devices/lab_pin.sym} 420 930 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 420 900 0 0 {name=l51 lab=VSS}
T {X load 1 of 5, the feeds' own unit: 1.25 times the sense current at every bias, so X rests at VSS} 460 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Mq L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l52 lab=Y}
C {devices/lab_pin.sym} 780 900 0 0 {name=l53 lab=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 820 900 0 0 {name=l55 lab=VSS}
T {comparator nfet} 860 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=Mk L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l56 lab=Y}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l57 lab=R}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l59 lab=VDD}
T {comparator source, one replica unit} 1260 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mi2p L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l60 lab=YB}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l61 lab=Y}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l63 lab=VDD}
T {inverter, wide pfet: YB rises first on a strike} 60 1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=Mi2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l64 lab=YB}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l65 lab=Y}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l67 lab=VSS}
T {inverter} 460 1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=Mi3p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l68 lab=YD}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l69 lab=YB}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l71 lab=VDD}
T {driver buffer, narrow: it only restores YD} 860 1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=Mi3n L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l72 lab=YD}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l73 lab=YB}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l75 lab=VSS}
T {driver buffer, wide: pulls Md on} 1260 1140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Md L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l76 lab=LP}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l77 lab=YD}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l79 lab=VDD}
T {line driver, no static current} 60 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Mr2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l100 lab=R}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l101 lab=R}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l103 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=Mf2 L=2.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l104 lab=R}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l105 lab=IBP}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=Mr3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l108 lab=R}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l109 lab=R}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l111 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=Mf3 L=2.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l112 lab=R}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l113 lab=IBP}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 420 2100 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=Mr4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l116 lab=R}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l117 lab=R}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l119 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=Mf4 L=2.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l120 lab=R}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l121 lab=IBP}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l123 lab=VSS}
T {replica units 2 to 4} 60 1740 0 0 0.25 0.25 {}
T {replica feeds 2 to 4} 60 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=Ml2 L=2.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l200 lab=X}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l201 lab=IBP}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l203 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=Ml3 L=2.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l204 lab=X}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l205 lab=IBP}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=Ml4 L=2.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l208 lab=X}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l209 lab=IBP}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=Ml5 L=2.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l212 lab=X}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l213 lab=IBP}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l215 lab=VSS}
T {X load units 2 to 5} 60 2340 0 0 0.25 0.25 {}
