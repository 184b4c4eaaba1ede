* strike_pw: least p-well charge that sets FLAG, and the delay at 20 fC
.include ../netlist/jords_core.spice
.include wells.spice

.param vdd=1.8
.param qstrike=20f tstrike=6n
.param tr_strike=10p tf_strike=100p

* double-exponential strike into the p-well
Istrike 0 PW exp(0 {qstrike/(tf_strike-tr_strike)} {tstrike} {tr_strike} {tstrike} {tf_strike})

.include strike_body.inc
.end
