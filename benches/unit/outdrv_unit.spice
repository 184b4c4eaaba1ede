* outdrv unit testbench

.param vdd=1.8

.include ../../build/xschem/outdrv.spice

* supplies
VDD vdd 0 {vdd}
VOUT vdd vddo 0

* outdrv under test into 20 fF
XO vddo 0 q en flag outdrv
CFLAG flag 0 20f

* Q: pulse at 2 ns with EN low, high from 5 to 14 ns, then 16-30 ns, toggles at 22-23 ns
VQ q_src 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 5n 0 5.05n {vdd} 14n {vdd} 14.05n 0
+ 16n 0 16.05n {vdd} 22n {vdd} 22.05n 0 23n 0 23.05n {vdd})
RQ q_src q 1k

* EN: high from 10 to 20 ns
VEN en_src 0 PWL(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
REN en_src en 1k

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

tran 1p 30n

* FLAG stays low while EN is low
meas tran flag_off1 max v(flag) from=0 to=10n
meas tran flag_off2 max v(flag) from=20.5n to=30n
if flag_off1 < $vlow
  echo pass flag_off1
else
  echo FAIL flag_off1
  set failed = 1
end
if flag_off2 < $vlow
  echo pass flag_off2
else
  echo FAIL flag_off2
  set failed = 1
end

* EN releases a pending Q
meas tran ten trig v(en) val=$vmid rise=1 targ v(flag) val=$vhigh rise=1

* Q to FLAG with EN high
meas tran tq50 trig v(q) val=$vmid rise=3 targ v(flag) val=$vmid rise=2
meas tran tq90 trig v(q) val=$vmid rise=3 targ v(flag) val=$vhigh rise=2
meas tran tqfall trig v(q) val=$vmid fall=2 targ v(flag) val=$vlow fall=1
meas tran tenfall trig v(en) val=$vmid fall=1 targ v(flag) val=$vlow fall=2
if tq90 < 300p
  echo pass tq90
else
  echo FAIL tq90
  set failed = 1
end

* leakage, FLAG low and FLAG high
meas tran iout_low avg i(vout) from=0.5n to=1.9n
meas tran iout_high avg i(vout) from=18n to=19.5n

if $failed = 0
  echo outdrv_unit PASS
else
  echo outdrv_unit FAIL
  quit 1
end
.endc
.end
