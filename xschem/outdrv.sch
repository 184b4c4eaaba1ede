v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -560 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -520 0 0 {name=p3 lab=Q}
C {devices/ipin.sym} -500 -480 0 0 {name=p4 lab=EN}
C {devices/opin.sym} -500 -440 0 0 {name=p5 lab=FLAG}
T {NAND} -40 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPq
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=p6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=p7 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 20 -400 0 1 {name=p8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=p9 sig_type=std_logic lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPen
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=p10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -370 0 1 {name=p11 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 220 -400 0 1 {name=p12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=p13 sig_type=std_logic lab=EN}
T {0.84} 280 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -220 0 0 {name=MNq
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
C {devices/lab_pin.sym} 20 -250 0 1 {name=p14 sig_type=std_logic lab=NF}
C {devices/lab_pin.sym} 20 -190 0 1 {name=p15 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 20 -220 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -220 0 0 {name=p17 sig_type=std_logic lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=MNen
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
C {devices/lab_pin.sym} 20 -150 0 1 {name=p18 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 20 -90 0 1 {name=p19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -120 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -120 0 0 {name=p21 sig_type=std_logic lab=EN}
T {1.26 series pair} 80 -180 0 0 0.25 0.25 {}
T {EN low holds NF high through MPen, so FLAG cannot rise.} -40 -40 0 0 0.2 0.2 {}
T {FLAG driver} 500 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 -400 0 0 {name=MPout
L=0.15
W=3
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
C {devices/lab_pin.sym} 560 -430 0 1 {name=p22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -370 0 1 {name=p23 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 560 -400 0 1 {name=p24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -400 0 0 {name=p25 sig_type=std_logic lab=NF}
T {3.0, 20 fF to 90 % in 0.23 ns at ss_cold} 620 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -260 0 0 {name=MNout
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 560 -290 0 1 {name=p26 sig_type=std_logic lab=FLAG}
C {devices/lab_pin.sym} 560 -230 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 -260 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -260 0 0 {name=p29 sig_type=std_logic lab=NF}
T {1.5} 620 -270 0 0 0.25 0.25 {}
