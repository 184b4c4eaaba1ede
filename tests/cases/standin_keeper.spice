* Stand-in for the keeper: resistive keepers, with off devices as resistors

.param standin_rkeep_n=100k standin_rkeep_p=50k standin_wrong_way=0
.param standin_roff_n=1g standin_roff_p=2g
.param standin_sink_n=1e15 standin_source_p=1e15

* A positive standin_wrong_way returns the LN keeper to VSS.
.subckt keeper VDD VSS PD PDB LN LP IBN IBP
Epdb PDB VSS VDD PD 1
Rkeep_up LN VDD {standin_wrong_way ? 1e15 : standin_rkeep_n}
Rkeep_down LN VSS {standin_wrong_way ? standin_rkeep_n : 1e15}
Rkeep_p LP VSS {standin_rkeep_p}
* bias outputs as resistors: IBN sunk to VSS, IBP fed from VDD
Rsink_n IBN VSS {standin_sink_n}
Rsource_p IBP VDD {standin_source_p}
.ends keeper

* Every kit transistor in the hold bench is off or diode-connected, so each is
* its off resistance from drain to source.
.subckt sky130_fd_pr__nfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0
Roff d s {standin_roff_n}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0
Roff d s {standin_roff_p}
.ends
