* tail unit testbench

.param vdd=1.8

.include ../../build/xschem/tail.spice
.include ../../build/xschem/outdrv.spice

* line pulse width at mid-supply, with 50 ps edges
.param wlong=300p
.param wshort=150p

* supplies
VDD vdd 0 {vdd}
VTAIL vdd vddt 0

* tail under test, loaded by outdrv into 20 fF
XT vddt 0 ln lp rst q tail
XO vdd 0 q en flag outdrv
CFLAG flag 0 20f
REN vdd en 1k

* reset: high to 5 ns, 14-18 ns and 24-30 ns
VRST rst_src 0 PWL(0 {vdd} 5n {vdd} 5.05n 0 14n 0 14.05n {vdd} 18n {vdd} 18.05n 0 24n 0 24.05n {vdd} 30n {vdd} 30.05n 0)
RRST rst_src rst 1k

* LN pulses at 2 ns (in reset), 8 ns, 26 ns (in reset) and 33 ns
VLN ln_src 0 PWL(0 {vdd} 2n {vdd} 2.05n 0 {2n+wlong} 0 {2.05n+wlong} {vdd}
+ 8n {vdd} 8.05n 0 {8n+wshort} 0 {8.05n+wshort} {vdd}
+ 26n {vdd} 26.05n 0 {26n+wlong} 0 {26.05n+wlong} {vdd}
+ 33n {vdd} 33.05n 0 {33n+wshort} 0 {33.05n+wshort} {vdd})
RLN ln_src ln 1k
CLN ln 0 3f

* LP pulses at 3 ns (in reset) and 20 ns (short)
VLP lp_src 0 PWL(0 0 3n 0 3.05n {vdd} {3n+wlong} {vdd} {3.05n+wlong} 0
+ 20n 0 20.05n {vdd} {20n+wshort} {vdd} {20.05n+wshort} 0)
RLP lp_src lp 1k
CLP lp 0 3f

.control
set num_threads=1
set failed = 0

op
let vmid = v(vdd)/2
let vhigh = 0.9*v(vdd)
let vlow = 0.1*v(vdd)
set vmid = "$&vmid"
set vhigh = "$&vhigh"
set vlow = "$&vlow"

tran 1p 45n

* nothing sets the latch during reset
meas tran q_rst1 max v(q) from=1n to=7.5n
meas tran q_rst2 max v(q) from=24.5n to=32.5n
if q_rst1 < $vlow
  echo pass q_rst1
else
  echo FAIL q_rst1
  set failed = 1
end
if q_rst2 < $vlow
  echo pass q_rst2
else
  echo FAIL q_rst2
  set failed = 1
end

* set from LN, then hold until reset
meas tran ln_below trig v(ln) val=$vmid fall=2 targ v(ln) val=$vmid rise=2
meas tran tq_ln trig v(ln) val=$vmid fall=2 targ v(q) val=$vmid rise=1
meas tran tq90_ln trig v(ln) val=$vmid fall=2 targ v(q) val=$vhigh rise=1
meas tran q_hold min v(q) from=9n to=14n
if tq_ln < 200p
  echo pass tq_ln
else
  echo FAIL tq_ln
  set failed = 1
end
if q_hold > $vhigh
  echo pass q_hold
else
  echo FAIL q_hold
  set failed = 1
end

* cleared by reset
meas tran q_clear max v(q) from=15n to=19.5n
if q_clear < $vlow
  echo pass q_clear
else
  echo FAIL q_clear
  set failed = 1
end

* set from LP
meas tran lp_above trig v(lp) val=$vmid rise=2 targ v(lp) val=$vmid fall=2
meas tran tq_lp trig v(lp) val=$vmid rise=2 targ v(q) val=$vmid rise=2
meas tran tq90_lp trig v(lp) val=$vmid rise=2 targ v(q) val=$vhigh rise=2
meas tran q_hold2 min v(q) from=21n to=24n
if tq_lp < 200p
  echo pass tq_lp
else
  echo FAIL tq_lp
  set failed = 1
end
if q_hold2 > $vhigh
  echo pass q_hold2
else
  echo FAIL q_hold2
  set failed = 1
end

* leakage with Q low, and with Q high once the stack nodes have settled
meas tran itail_low avg i(vtail) from=6n to=7.5n
meas tran itail_high avg i(vtail) from=40n to=45n

if $failed = 0
  echo tail_unit PASS
else
  echo tail_unit FAIL
  quit 1
end
.endc
.end
