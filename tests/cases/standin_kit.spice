* Stand-in for the kit's 1.8 V transistors, sizes in um

.subckt sky130_fd_pr__nfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0
M1 d g s b standin_nmos l={l*1e-6} w={w*1e-6}
.model standin_nmos nmos level=1 vto=0.45 kp=250u lambda=0.05 cgso=0.3n cgdo=0.3n
.ends

.subckt sky130_fd_pr__pfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0
M1 d g s b standin_pmos l={l*1e-6} w={w*1e-6}
.model standin_pmos pmos level=1 vto=-0.45 kp=80u lambda=0.05 cgso=0.3n cgdo=0.3n
.ends
