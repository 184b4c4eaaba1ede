v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -760 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -720 0 0 {name=p3 lab=PD}
C {devices/opin.sym} -500 -680 0 0 {name=p4 lab=PDB}
C {devices/iopin.sym} -500 -640 0 0 {name=p5 lab=LN}
C {devices/iopin.sym} -500 -600 0 0 {name=p6 lab=LP}
C {devices/iopin.sym} -500 -560 0 0 {name=p7 lab=IBN}
C {devices/iopin.sym} -500 -520 0 0 {name=p8 lab=IBP}
T {PDB inverter} -40 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPinv
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 1 {name=p10 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 20 -600 0 1 {name=p11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=p12 sig_type=std_logic lab=PD}
T {2x min, PDB drives the head_p clamp (W=4) gate} 80 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -460 0 0 {name=MNinv
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -490 0 1 {name=p13 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 20 -430 0 1 {name=p14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -460 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -460 0 0 {name=p16 sig_type=std_logic lab=PD}
T {min} 80 -470 0 0 0.25 0.25 {}
T {line keepers, armed} 500 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -600 0 0 {name=MPkeep
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -630 0 1 {name=p17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -570 0 1 {name=p18 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 560 -600 0 1 {name=p19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -600 0 0 {name=p20 sig_type=std_logic lab=PD}
T {L=1 weak, nfet driver leaks 0.2 nA at ff_hot} 620 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -460 0 0 {name=MNkeep
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -490 0 1 {name=p21 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 560 -430 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -460 0 1 {name=p23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -460 0 0 {name=p24 sig_type=std_logic lab=PDB}
T {L=1, 10x pfet driver leak at ff_hot (3.3 uA) droops 38 mV} 620 -470 0 0 0.25 0.25 {}
T {The drivers still pull their lines through mid-supply within 70 ps at every corner.} 500 -380 0 0 0.2 0.2 {}
T {power-down hold} 1300 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -600 0 0 {name=MPhold
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -630 0 1 {name=p25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1360 -570 0 1 {name=p26 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1360 -600 0 1 {name=p27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=p28 sig_type=std_logic lab=PDB}
T {min, nothing to fight} 1420 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -460 0 0 {name=MNhold
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 -490 0 1 {name=p29 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1360 -430 0 1 {name=p30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 -460 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -460 0 0 {name=p32 sig_type=std_logic lab=PD}
T {min, nothing to fight} 1420 -470 0 0 0.25 0.25 {}
T {bias reference, not gated by PD} -40 -260 0 0 0.4 0.4 {}
T {Beta multiplier in weak inversion, about 54 nA at tt, so IBN = IBP = 2 Iref. MNk4 is an lvt unit (W=1.2), whose lower threshold lets it carry most of the K side.} -40 -220 0 0 0.25 0.25 {}
T {Mirror ratios are counts of identical units, because the threshold moves with W in this kit. The diode and IBN units are 0.6 wide against the K units' 3: the ss corner narrows every unit by 45 nm, which raises the K-to-diode ratio and the voltage across R there (and lowers both at ff), against the resistor's own spread.} -40 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=MNdiode1
L=6
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -90 0 1 {name=p201 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -60 0 1 {name=p203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -60 0 0 {name=p204 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} -140 -60 0 0 {name=MNdiode2
L=6
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -120 -90 0 1 {name=p340 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -120 -30 0 1 {name=p341 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -60 0 1 {name=p342 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 -60 0 0 {name=p343 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} -280 -60 0 0 {name=MNdiode3
L=6
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -260 -90 0 1 {name=p344 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} -260 -30 0 1 {name=p345 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 -60 0 1 {name=p346 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -300 -60 0 0 {name=p347 sig_type=std_logic lab=NBIAS}
T {3 diode units, W=0.6 L=6, narrow on purpose (see the note above)} -300 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -60 0 0 {name=MNk1
L=6
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -90 0 1 {name=p205 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 260 -30 0 1 {name=p206 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 260 -60 0 1 {name=p207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -60 0 0 {name=p208 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 380 -60 0 0 {name=MNk2
L=6
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -90 0 1 {name=p209 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 400 -30 0 1 {name=p210 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 400 -60 0 1 {name=p211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -60 0 0 {name=p212 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 520 -60 0 0 {name=MNk3
L=6
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -90 0 1 {name=p213 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 540 -30 0 1 {name=p214 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 540 -60 0 1 {name=p215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -60 0 0 {name=p216 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 -60 0 0 {name=MNk4
L=6
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -90 0 1 {name=p217 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 680 -30 0 1 {name=p218 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 680 -60 0 1 {name=p219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -60 0 0 {name=p220 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MNk5
L=6
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -90 0 1 {name=p221 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p222 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 820 -60 0 1 {name=p223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -60 0 0 {name=p224 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 940 -60 0 0 {name=MNk6
L=6
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -90 0 1 {name=p225 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 960 -30 0 1 {name=p226 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 960 -60 0 1 {name=p227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -60 0 0 {name=p228 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -60 0 0 {name=MNk7
L=6
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -90 0 1 {name=p229 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=p230 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1100 -60 0 1 {name=p231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -60 0 0 {name=p232 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -60 0 0 {name=MNk8
L=6
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -90 0 1 {name=p233 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=p234 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1240 -60 0 1 {name=p235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -60 0 0 {name=p236 sig_type=std_logic lab=NBIAS}
T {7 units and MNk4 over R: about 107 mV across R at tt. The lvt step gives a part that hardly moves with temperature, so the current rises 25 to 30 percent from -40 to 125 C, against 57 with svt units only.} 240 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -60 0 0 {name=MNout1
L=6
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -90 0 1 {name=p237 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1480 -30 0 1 {name=p238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -60 0 1 {name=p239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=p240 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -60 0 0 {name=MNout2
L=6
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=p241 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=p242 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=p243 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=p244 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -60 0 0 {name=MNout3
L=6
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 -90 0 1 {name=p348 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1760 -30 0 1 {name=p349 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 -60 0 1 {name=p350 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -60 0 0 {name=p351 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -60 0 0 {name=MNout4
L=6
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1900 -90 0 1 {name=p352 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 1900 -30 0 1 {name=p353 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1900 -60 0 1 {name=p354 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 -60 0 0 {name=p355 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 -60 0 0 {name=MNout5
L=6
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 -90 0 1 {name=p356 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 2040 -30 0 1 {name=p357 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 -60 0 1 {name=p358 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 -60 0 0 {name=p359 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -60 0 0 {name=MNout6
L=6
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -90 0 1 {name=p360 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=p361 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 -60 0 1 {name=p362 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2140 -60 0 0 {name=p363 sig_type=std_logic lab=NBIAS}
T {6 units from IBN, out of head_n, the same as the diode units} 1440 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPmir
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 130 0 1 {name=p245 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 190 0 1 {name=p246 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 160 0 1 {name=p247 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 160 0 0 {name=p248 sig_type=std_logic lab=PBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MPdiode
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 130 0 1 {name=p249 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 190 0 1 {name=p250 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 220 160 0 1 {name=p251 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 160 0 0 {name=p252 sig_type=std_logic lab=PBIAS}
T {1:1 mirror, W=2 L=8} -20 210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MPout1
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 130 0 1 {name=p253 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 190 0 1 {name=p254 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 420 160 0 1 {name=p255 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 160 0 0 {name=p256 sig_type=std_logic lab=PBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MPout2
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 130 0 1 {name=p257 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 190 0 1 {name=p258 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 620 160 0 1 {name=p259 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 160 0 0 {name=p260 sig_type=std_logic lab=PBIAS}
T {2 units to IBP, into head_p} 380 210 0 0 0.25 0.25 {}
T {R: 16 x res_high_po_0p35 L=124.2 in series, about 2.0 Mohm at tt} -40 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=R1
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=r1t sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 0 430 0 1 {name=r1b sig_type=std_logic lab=RES1}
C {devices/lab_pin.sym} -20 400 0 0 {name=r1s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 80 400 0 0 {name=R2
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 370 0 1 {name=r2t sig_type=std_logic lab=RES1}
C {devices/lab_pin.sym} 80 430 0 1 {name=r2b sig_type=std_logic lab=RES2}
C {devices/lab_pin.sym} 60 400 0 0 {name=r2s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 160 400 0 0 {name=R3
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 370 0 1 {name=r3t sig_type=std_logic lab=RES2}
C {devices/lab_pin.sym} 160 430 0 1 {name=r3b sig_type=std_logic lab=RES3}
C {devices/lab_pin.sym} 140 400 0 0 {name=r3s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 400 0 0 {name=R4
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 240 370 0 1 {name=r4t sig_type=std_logic lab=RES3}
C {devices/lab_pin.sym} 240 430 0 1 {name=r4b sig_type=std_logic lab=RES4}
C {devices/lab_pin.sym} 220 400 0 0 {name=r4s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 400 0 0 {name=R5
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 370 0 1 {name=r5t sig_type=std_logic lab=RES4}
C {devices/lab_pin.sym} 320 430 0 1 {name=r5b sig_type=std_logic lab=RES5}
C {devices/lab_pin.sym} 300 400 0 0 {name=r5s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 400 0 0 {name=R6
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 370 0 1 {name=r6t sig_type=std_logic lab=RES5}
C {devices/lab_pin.sym} 400 430 0 1 {name=r6b sig_type=std_logic lab=RES6}
C {devices/lab_pin.sym} 380 400 0 0 {name=r6s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 480 400 0 0 {name=R7
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 370 0 1 {name=r7t sig_type=std_logic lab=RES6}
C {devices/lab_pin.sym} 480 430 0 1 {name=r7b sig_type=std_logic lab=RES7}
C {devices/lab_pin.sym} 460 400 0 0 {name=r7s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 560 400 0 0 {name=R8
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 370 0 1 {name=r8t sig_type=std_logic lab=RES7}
C {devices/lab_pin.sym} 560 430 0 1 {name=r8b sig_type=std_logic lab=RES8}
C {devices/lab_pin.sym} 540 400 0 0 {name=r8s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 640 400 0 0 {name=R9
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 640 370 0 1 {name=r9t sig_type=std_logic lab=RES8}
C {devices/lab_pin.sym} 640 430 0 1 {name=r9b sig_type=std_logic lab=RES9}
C {devices/lab_pin.sym} 620 400 0 0 {name=r9s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 400 0 0 {name=R10
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 370 0 1 {name=r10t sig_type=std_logic lab=RES9}
C {devices/lab_pin.sym} 720 430 0 1 {name=r10b sig_type=std_logic lab=RES10}
C {devices/lab_pin.sym} 700 400 0 0 {name=r10s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 400 0 0 {name=R11
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 370 0 1 {name=r11t sig_type=std_logic lab=RES10}
C {devices/lab_pin.sym} 800 430 0 1 {name=r11b sig_type=std_logic lab=RES11}
C {devices/lab_pin.sym} 780 400 0 0 {name=r11s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 400 0 0 {name=R12
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 370 0 1 {name=r12t sig_type=std_logic lab=RES11}
C {devices/lab_pin.sym} 880 430 0 1 {name=r12b sig_type=std_logic lab=RES12}
C {devices/lab_pin.sym} 860 400 0 0 {name=r12s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 400 0 0 {name=R13
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 370 0 1 {name=r13t sig_type=std_logic lab=RES12}
C {devices/lab_pin.sym} 960 430 0 1 {name=r13b sig_type=std_logic lab=RES13}
C {devices/lab_pin.sym} 940 400 0 0 {name=r13s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 400 0 0 {name=R14
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 370 0 1 {name=r14t sig_type=std_logic lab=RES13}
C {devices/lab_pin.sym} 1040 430 0 1 {name=r14b sig_type=std_logic lab=RES14}
C {devices/lab_pin.sym} 1020 400 0 0 {name=r14s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 400 0 0 {name=R15
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 370 0 1 {name=r15t sig_type=std_logic lab=RES14}
C {devices/lab_pin.sym} 1120 430 0 1 {name=r15b sig_type=std_logic lab=RES15}
C {devices/lab_pin.sym} 1100 400 0 0 {name=r15s sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 520 0 0 {name=R16
L=124.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 490 0 1 {name=r16t sig_type=std_logic lab=RES15}
C {devices/lab_pin.sym} 0 550 0 1 {name=r16b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 520 0 0 {name=r16s sig_type=std_logic lab=VSS}
T {start-up, off once the loop runs} -40 680 0 0 0.4 0.4 {}
T {SU rests low on MNleak's leakage when no current flows, so MPstart feeds NBIAS. A running loop lifts SU to VDD through MPsense.} -40 710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=MPstart
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 790 0 1 {name=p321 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 850 0 1 {name=p322 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 820 0 1 {name=p323 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 820 0 0 {name=p324 sig_type=std_logic lab=SU}
T {strong kick: a weak one leaves a slow tail at ss_cold} -20 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 820 0 0 {name=MPsense
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 790 0 1 {name=p325 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 270 850 0 1 {name=p326 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 270 820 0 1 {name=p327 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 230 820 0 0 {name=p328 sig_type=std_logic lab=PBIAS}
T {unit, about 52 nA against pA of leakage} 230 895 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 820 0 0 {name=MNleak
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 790 0 1 {name=p329 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 520 850 0 1 {name=p330 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 820 0 1 {name=p331 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 820 0 0 {name=p332 sig_type=std_logic lab=VSS}
T {off, out-leaks the loop's off pfets} 480 870 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 820 0 0 {name=MNcap
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 790 0 1 {name=p333 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 850 0 1 {name=p334 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 820 0 1 {name=p335 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 730 820 0 0 {name=p336 sig_type=std_logic lab=SU}
T {gate cap holds SU low while VDD ramps} 730 895 0 0 0.25 0.25 {}
