* bias_loop: the keeper's reference kicked by a current step into its diode node, armed
.param vdd=1.8 kick=5n

Vdd VDD 0 {vdd}
Vpd pd_src 0 0
Rpd pd_src PD 1k
Xkeeper VDD 0 PD PDB LN LP IBN IBP keeper
Cln LN 0 3f
Clp LP 0 3f

* head bias diodes, as in head_n and head_p
Vibn IBND IBN 0
XHN IBND IBND VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vibp IBP IBPD 0
XHP IBPD IBPD 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* About 5 percent of the diode's current, on for 5 us. The loop around the
* nfet diode and the pfet mirror has gain, so IBN moves by more than the kick.
Ikick 0 xkeeper.nbias pwl(0 0 2u 0 2.01u {kick} 7u {kick} 7.01u 0)

.control
set num_threads=1
tran 5n 12u 0 10n

* levels before, during and after the kick, and the far swings of each edge
let ibn_before = -1
let ibn_during = -1
let ibn_after = -1
let rise_top = -1
let fall_bottom = -1
meas tran ibn_before avg i(vibn) from=1.5u to=2u
meas tran ibn_during avg i(vibn) from=6.5u to=7u
meas tran ibn_after avg i(vibn) from=11.5u to=12u
meas tran rise_top max i(vibn) from=2u to=7u
meas tran fall_bottom min i(vibn) from=7u to=12u
let ibn_na = ibn_before*1e9
let step = ibn_during - ibn_before
let kick_pct = 100*step/ibn_before
print ibn_na kick_pct

* A dead reference, a kick that moves nothing, or a loop that does not come
* back to where it started leaves the overshoot unprinted.
if ibn_before > 20e-9 and step > 0.005*ibn_before and abs(ibn_after/ibn_before - 1) < 0.01 and time[length(time) - 1] > 11.999e-6
  let rise_over = (rise_top - ibn_during)/step
  let fall_over = (ibn_after - fall_bottom)/step
  let overshoot_pct = 100*max(rise_over, fall_over)
  print overshoot_pct
else
  echo "loop run void: no reference current, no response to the kick, or no return"
end
.endc
.end
