* strike_nw: least n-well charge that sets FLAG, and the delay at 30 fC
.include ../netlist/jords_core.spice
.include wells.spice

.param vdd=1.8
.param qstrike=30f tstrike=6n
.param tr_strike=10p tf_strike=100p

* double-exponential strike out of the n-well
Istrike NW 0 exp(0 {qstrike/(tf_strike-tr_strike)} {tstrike} {tr_strike} {tstrike} {tf_strike})

.include strike_body.inc
.end
