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
T {14 x W=0.42 L=15 in series, gates at VSS: about 0.05 uA at tt.} -40 -220 0 0 0.25 0.25 {}
T {L stays at 15 because W=0.42 L=20 fails the ss model check (negative Pclm).} -40 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MPref1
L=15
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
C {devices/lab_pin.sym} 20 -110 0 1 {name=p33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 1 {name=p34 sig_type=std_logic lab=REF1}
C {devices/lab_pin.sym} 20 -80 0 1 {name=p35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -80 0 0 {name=p36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 -80 0 0 {name=MPref2
L=15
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
C {devices/lab_pin.sym} 200 -110 0 1 {name=p37 sig_type=std_logic lab=REF1}
C {devices/lab_pin.sym} 200 -50 0 1 {name=p38 sig_type=std_logic lab=REF2}
C {devices/lab_pin.sym} 200 -80 0 1 {name=p39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -80 0 0 {name=p40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 -80 0 0 {name=MPref3
L=15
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
C {devices/lab_pin.sym} 380 -110 0 1 {name=p41 sig_type=std_logic lab=REF2}
C {devices/lab_pin.sym} 380 -50 0 1 {name=p42 sig_type=std_logic lab=REF3}
C {devices/lab_pin.sym} 380 -80 0 1 {name=p43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 -80 0 0 {name=p44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 540 -80 0 0 {name=MPref4
L=15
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
C {devices/lab_pin.sym} 560 -110 0 1 {name=p45 sig_type=std_logic lab=REF3}
C {devices/lab_pin.sym} 560 -50 0 1 {name=p46 sig_type=std_logic lab=REF4}
C {devices/lab_pin.sym} 560 -80 0 1 {name=p47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -80 0 0 {name=p48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 -80 0 0 {name=MPref5
L=15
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
C {devices/lab_pin.sym} 740 -110 0 1 {name=p49 sig_type=std_logic lab=REF4}
C {devices/lab_pin.sym} 740 -50 0 1 {name=p50 sig_type=std_logic lab=REF5}
C {devices/lab_pin.sym} 740 -80 0 1 {name=p51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -80 0 0 {name=p52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -80 0 0 {name=MPref6
L=15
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
C {devices/lab_pin.sym} 920 -110 0 1 {name=p53 sig_type=std_logic lab=REF5}
C {devices/lab_pin.sym} 920 -50 0 1 {name=p54 sig_type=std_logic lab=REF6}
C {devices/lab_pin.sym} 920 -80 0 1 {name=p55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -80 0 0 {name=p56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -80 0 0 {name=MPref7
L=15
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
C {devices/lab_pin.sym} 1100 -110 0 1 {name=p57 sig_type=std_logic lab=REF6}
C {devices/lab_pin.sym} 1100 -50 0 1 {name=p58 sig_type=std_logic lab=REF7}
C {devices/lab_pin.sym} 1100 -80 0 1 {name=p59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 -80 0 0 {name=p60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPref8
L=15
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
C {devices/lab_pin.sym} 20 70 0 1 {name=p61 sig_type=std_logic lab=REF7}
C {devices/lab_pin.sym} 20 130 0 1 {name=p62 sig_type=std_logic lab=REF8}
C {devices/lab_pin.sym} 20 100 0 1 {name=p63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=p64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 100 0 0 {name=MPref9
L=15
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
C {devices/lab_pin.sym} 200 70 0 1 {name=p65 sig_type=std_logic lab=REF8}
C {devices/lab_pin.sym} 200 130 0 1 {name=p66 sig_type=std_logic lab=REF9}
C {devices/lab_pin.sym} 200 100 0 1 {name=p67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 100 0 0 {name=p68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 100 0 0 {name=MPref10
L=15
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
C {devices/lab_pin.sym} 380 70 0 1 {name=p69 sig_type=std_logic lab=REF9}
C {devices/lab_pin.sym} 380 130 0 1 {name=p70 sig_type=std_logic lab=REF10}
C {devices/lab_pin.sym} 380 100 0 1 {name=p71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 100 0 0 {name=p72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 540 100 0 0 {name=MPref11
L=15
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
C {devices/lab_pin.sym} 560 70 0 1 {name=p73 sig_type=std_logic lab=REF10}
C {devices/lab_pin.sym} 560 130 0 1 {name=p74 sig_type=std_logic lab=REF11}
C {devices/lab_pin.sym} 560 100 0 1 {name=p75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 100 0 0 {name=p76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=MPref12
L=15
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
C {devices/lab_pin.sym} 740 70 0 1 {name=p77 sig_type=std_logic lab=REF11}
C {devices/lab_pin.sym} 740 130 0 1 {name=p78 sig_type=std_logic lab=REF12}
C {devices/lab_pin.sym} 740 100 0 1 {name=p79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 100 0 0 {name=p80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MPref13
L=15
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
C {devices/lab_pin.sym} 920 70 0 1 {name=p81 sig_type=std_logic lab=REF12}
C {devices/lab_pin.sym} 920 130 0 1 {name=p82 sig_type=std_logic lab=REF13}
C {devices/lab_pin.sym} 920 100 0 1 {name=p83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 100 0 0 {name=p84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 100 0 0 {name=MPref14
L=15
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
C {devices/lab_pin.sym} 1100 70 0 1 {name=p85 sig_type=std_logic lab=REF13}
C {devices/lab_pin.sym} 1100 130 0 1 {name=p86 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1100 100 0 1 {name=p87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 100 0 0 {name=p88 sig_type=std_logic lab=VSS}
T {mirrors} -40 320 0 0 0.4 0.4 {}
T {IBN = IBP = 2 x Iref. The ratio is the number of output units, W=1 L=4 each.} -40 360 0 0 0.25 0.25 {}
T {Units are repeated because a W=2 pfet has a 43 mV higher threshold than a W=1 one in this model, which halved IBN.} -40 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPdiode
L=4
W=1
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
C {devices/lab_pin.sym} 20 470 0 1 {name=p89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 530 0 1 {name=p90 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 20 500 0 1 {name=p91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=p92 sig_type=std_logic lab=PBIAS}
T {unit} -20 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 500 0 0 {name=MPout1
L=4
W=1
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
C {devices/lab_pin.sym} 270 470 0 1 {name=p93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 270 530 0 1 {name=p94 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 270 500 0 1 {name=p95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 230 500 0 0 {name=p96 sig_type=std_logic lab=PBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 500 500 0 0 {name=MPout2
L=4
W=1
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
C {devices/lab_pin.sym} 520 470 0 1 {name=p97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 530 0 1 {name=p98 sig_type=std_logic lab=IBP}
C {devices/lab_pin.sym} 520 500 0 1 {name=p99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 500 0 0 {name=p100 sig_type=std_logic lab=PBIAS}
T {2 units to IBP, into head_p} 230 550 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNdiode
L=4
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
C {devices/lab_pin.sym} 20 670 0 1 {name=p101 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 730 0 1 {name=p102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 700 0 1 {name=p103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 700 0 0 {name=p104 sig_type=std_logic lab=NBIAS}
T {unit, as head_n diode} -20 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 700 0 0 {name=MNmir
L=4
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
C {devices/lab_pin.sym} 270 670 0 1 {name=p105 sig_type=std_logic lab=PBIAS}
C {devices/lab_pin.sym} 270 730 0 1 {name=p106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 270 700 0 1 {name=p107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 230 700 0 0 {name=p108 sig_type=std_logic lab=NBIAS}
T {unit to PBIAS} 230 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 700 0 0 {name=MNout1
L=4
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
C {devices/lab_pin.sym} 520 670 0 1 {name=p109 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 520 730 0 1 {name=p110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 700 0 1 {name=p111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 700 0 0 {name=p112 sig_type=std_logic lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 750 700 0 0 {name=MNout2
L=4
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
C {devices/lab_pin.sym} 770 670 0 1 {name=p113 sig_type=std_logic lab=IBN}
C {devices/lab_pin.sym} 770 730 0 1 {name=p114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 700 0 1 {name=p115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 730 700 0 0 {name=p116 sig_type=std_logic lab=NBIAS}
T {2 units from IBN, out of head_n} 480 750 0 0 0.25 0.25 {}
