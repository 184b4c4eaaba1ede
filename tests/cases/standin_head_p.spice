* Stand-in for head_p: LP goes high a fixed time after NW falls past a trip

.param standin_delay=300p standin_trip=0.3 standin_rest=0 standin_supply_p=1e15

* The state is set once NW is standin_trip below VDD. LP copies it through a
* matched line, exactly standin_delay later, and never rests below standin_rest.
.subckt head_p VDD VSS PDB NW LP IBP
Rbias IBP VSS 5meg
Rdraw VDD VSS {standin_supply_p}
Bdrop drop VSS v = v(VDD) - v(NW)
Cstate state VSS 10f
Rclear state VSS 1g
Sset VDD state drop VSS standin_trip
.model standin_trip sw vt={standin_trip} vh=0 ron=10 roff=1e12
Bdrive drive VSS v = v(state)
Rsource drive near 50
Tline near VSS far VSS z0=50 td={standin_delay}
Rload far VSS 50
BLP LP VSS v = max(standin_rest, 2*v(far))
.ends head_p
