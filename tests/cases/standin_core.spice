* Stand-in for jords_core with linear heads and a digital latch

.param standin_trip_pw=0.1 standin_trip_nw=0.2
.param standin_replica_pw=0.5 standin_replica_nw=1.3
.param standin_cc=40f standin_cg=10f standin_rb=16k
.param standin_rclamp=3k
.param standin_delay=200p standin_rise=500p standin_hold=1
.param standin_stall=0
.param standin_start=0 standin_first=0 standin_second=0 standin_step=60n
.param standin_lag=0 standin_ylag=0
.param standin_settle_pw=0 standin_settle_nw=0

* One head serves either well. It senses V(HIGH) - V(LOW), so head_n sees PW
* above VSS and head_p sees NW below VDD, or else its sense gate's excursion
* from the replica, upward at head_n and downward at head_p.
* The sensed excursion passes a first-order lag of standin_lag, X falls 5 V per
* volt from 1.5 V, and Y crosses mid-supply exactly where the lagged excursion
* equals trip. A positive standin_ylag also lags Y behind X, as a comparator's
* own delay would.
.subckt standin_head VDD VSS PD HIGH LOW OUT trip=0.1 replica=0.5 sign=1 settle=0
Eexcursion e VSS HIGH LOW {sign}

* power-down clamp
Sclamp HIGH LOW PD VSS standin_clamp
.model standin_clamp sw vt=0.9 vh=0 ron={standin_rclamp} roff=1e12

* sense gate, high-passed against the replica
Ccouple e g {standin_cc}
Cgate g VSS {standin_cg}
Rbias g r {standin_rb}
* A positive settle ramps the replica from 0 V over that time.
Vreplica r VSS pwl(0 {replica*(settle <= 0)} {max(settle, 1p)} {replica})

* node X and comparator (tests that sense the gate read g r in place of e VSS)
Einput input VSS e VSS {sign}
Rlag input lagged 1k
Clag lagged VSS {standin_lag/1k}
Vrest rest VSS 1.5
Ex x rest lagged VSS -5
Rylag x xlate 1k
Cylag xlate VSS {standin_ylag/1k}
By y VSS v = v(VDD)*0.5*(1 + tanh((1.5 - 5*trip - v(xlate))/20m))
Eout OUT VSS y VSS 1
.ends standin_head

* A positive standin_stall is the time at which a runaway node stops the transient.
.subckt standin_runaway at=0
Vat when 0 {at}
Rstall n 0 1k
Cstall n 0 1f
Bstall 0 n i = 1m*(1 + v(n)*v(n))*(time > v(when))*(v(when) > 0)
.ends standin_runaway

.subckt jords_core VDD VSS PD PW NW RST EN FLAG
xhead_n VDD VSS PD PW VSS yn standin_head trip={standin_trip_pw} replica={standin_replica_pw} settle={standin_settle_pw}
xhead_p VDD VSS PD VDD NW yp standin_head trip={standin_trip_nw} replica={standin_replica_nw} sign=-1 settle={standin_settle_nw}

* lines: LN idle high, LP idle low
Eln LN VSS VDD yn 1
Elp LP VSS yp VSS 1

xstall standin_runaway at={standin_stall}

* supply draw
Isupply VDD VSS pwl(0 {standin_start} 5n {standin_start} 5.1n {standin_first}
+ {standin_step} {standin_first} {standin_step + 0.1n} {standin_second})

* Reset wins over set. The latch also clears itself standin_hold after it is
* set, which the default of 1 s keeps out of every bench.
abridge [yn yp RST EN] [set_n set_p rst_d en_d] standin_adc
aany [set_n set_p] set_any standin_or
ahold q_d q_old standin_hold
aclear [rst_d q_old] clear_d standin_or
anot clear_d clear_b standin_inv
agate [set_any clear_b] set_d standin_and
aone one standin_one
alatch set_d clear_d one NULL NULL q_d NULL standin_latch

* output
adelay q_d q_late standin_delay
aenable [q_late en_d] flag_d standin_and
adac [flag_d] [FLAG] standin_dac

.model standin_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
.model standin_or d_or rise_delay=1p fall_delay=1p
.model standin_inv d_inverter rise_delay=1p fall_delay=1p
.model standin_and d_and rise_delay=1p fall_delay=1p
.model standin_one d_pullup
.model standin_latch d_srlatch sr_delay=1p enable_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0
.model standin_hold d_buffer rise_delay={standin_hold} fall_delay=1p
.model standin_delay d_buffer rise_delay={standin_delay} fall_delay=1p
.model standin_dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise={standin_rise} t_fall=50p
.ends jords_core
