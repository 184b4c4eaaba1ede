v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -520 0 0 {name=p3 lab=LN}
C {devices/ipin.sym} -500 -480 0 0 {name=p4 lab=LP}
C {devices/ipin.sym} -500 -440 0 0 {name=p5 lab=RST}
C {devices/opin.sym} -500 -400 0 0 {name=p6 lab=Q}
T {LN inverter} -40 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPinv
L=0.15
W=2.5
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=p7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=p8 sig_type=std_logic lab=LNB}
C {devices/lab_pin.sym} 20 -400 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=p10 sig_type=std_logic lab=LN}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=MNinv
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
C {devices/lab_pin.sym} 20 -290 0 1 {name=p11 sig_type=std_logic lab=LNB}
C {devices/lab_pin.sym} 20 -230 0 1 {name=p12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -260 0 1 {name=p13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -260 0 0 {name=p14 sig_type=std_logic lab=LN}
T {set gate, QB = NOR(LNB, LP, Q)} 500 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -400 0 0 {name=MPq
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
C {devices/lab_pin.sym} 560 -430 0 1 {name=p15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -370 0 1 {name=p16 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 560 -400 0 1 {name=p17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -400 0 0 {name=p18 sig_type=std_logic lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 540 -300 0 0 {name=MPlp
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
C {devices/lab_pin.sym} 560 -330 0 1 {name=p19 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 560 -270 0 1 {name=p20 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 560 -300 0 1 {name=p21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -300 0 0 {name=p22 sig_type=std_logic lab=LP}
C {sky130_fd_pr/pfet_01v8.sym} 540 -200 0 0 {name=MPlnb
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
C {devices/lab_pin.sym} 560 -230 0 1 {name=p23 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 560 -170 0 1 {name=p24 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 560 -200 0 1 {name=p25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -200 0 0 {name=p26 sig_type=std_logic lab=LNB}
C {sky130_fd_pr/nfet_01v8.sym} 540 -40 0 0 {name=MNlnb
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 560 -70 0 1 {name=p27 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 560 -10 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -40 0 1 {name=p29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -40 0 0 {name=p30 sig_type=std_logic lab=LNB}
C {sky130_fd_pr/nfet_01v8.sym} 740 -40 0 0 {name=MNlp
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 760 -70 0 1 {name=p31 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 760 -10 0 1 {name=p32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -40 0 1 {name=p33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -40 0 0 {name=p34 sig_type=std_logic lab=LP}
C {sky130_fd_pr/nfet_01v8.sym} 940 -40 0 0 {name=MNq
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
C {devices/lab_pin.sym} 960 -70 0 1 {name=p35 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 960 -10 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -40 0 1 {name=p37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -40 0 0 {name=p38 sig_type=std_logic lab=Q}
T {output gate, Q = NOR(QB, RST)} 1400 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -400 0 0 {name=MPrst
L=0.15
W=4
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
C {devices/lab_pin.sym} 1460 -430 0 1 {name=p39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 -370 0 1 {name=p40 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 1460 -400 0 1 {name=p41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=p42 sig_type=std_logic lab=RST}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -300 0 0 {name=MPqb
L=0.15
W=4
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
C {devices/lab_pin.sym} 1460 -330 0 1 {name=p43 sig_type=std_logic lab=X3}
C {devices/lab_pin.sym} 1460 -270 0 1 {name=p44 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=p45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=p46 sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -140 0 0 {name=MNqb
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
C {devices/lab_pin.sym} 1460 -170 0 1 {name=p47 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1460 -110 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 -140 0 1 {name=p49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -140 0 0 {name=p50 sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -140 0 0 {name=MNrst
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -170 0 1 {name=p51 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1660 -110 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 -140 0 1 {name=p53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -140 0 0 {name=p54 sig_type=std_logic lab=RST}
T {RST opens MPrst and grounds Q, so reset wins over any line state.} 1400 -60 0 0 0.2 0.2 {}
T {MPqb sits next to Q because QB is the input that switches on a set.} 1400 -30 0 0 0.2 0.2 {}
T {6x nfet, raises LNB on a set, trips near mid-supply} 80 -420 0 0 0.25 0.25 {}
T {min, LNB falls only as LN recovers} 80 -270 0 0 0.25 0.25 {}
T {0.84, with MPlp restores QB within the read-clear} 620 -410 0 0 0.25 0.25 {}
T {0.84, with MPq restores QB within the read-clear} 620 -310 0 0 0.25 0.25 {}
T {min, its gate loads LNB on the set path} 620 -210 0 0 0.25 0.25 {}
T {4x, drops QB on an LN set} 480 20 0 0 0.25 0.25 {}
T {3x, drops QB on an LP set} 700 50 0 0 0.25 0.25 {}
T {min, holds QB low once Q is high} 900 80 0 0 0.25 0.25 {}
T {4.0, raises Q into outdrv on a set} 1520 -310 0 0 0.25 0.25 {}
T {4.0, in series with MPqb} 1520 -410 0 0 0.25 0.25 {}
T {min, holds Q low} 1520 -150 0 0 0.25 0.25 {}
T {reset transistor, 2x, sinks the charge MPqb passes in reset} 1720 -150 0 0 0.25 0.25 {}
