* Stand-in for head_n: LN falls a fixed delay after PW rises through a trip

.param standin_trip=0.1 standin_delay=200p standin_stuck=0 standin_supply_n=1e15

* The trip drives a matched line, so the driver turns on exactly standin_delay
* after PW crosses standin_trip. A positive standin_stuck holds LN at VSS.
.subckt head_n VDD VSS PD PW LN IBN
Bcmp cmp VSS v = 0.5*(1 + tanh((v(PW) - {standin_trip})/1m))
Rsource cmp near 50
Tline near VSS far VSS z0=50 td={standin_delay}
Rload far VSS 50
Sdrive LN VSS far VSS standin_driver
.model standin_driver sw vt=0.25 vh=0 ron=10 roff=1e12
Rstuck LN VSS {standin_stuck ? 10 : 1e12}
Rbias IBN VDD 1meg
Rdraw VDD VSS {standin_supply_n}
.ends head_n
