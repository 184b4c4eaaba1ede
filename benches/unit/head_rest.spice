* head_rest: each head's rest current when armed, its bias current taken off
.include ../wells.spice

.param vdd=1.8

* Each head on a supply of its own. The probes carry each bias current between
* the keeper and its head, so that IBN, which head_n's bias diode draws from
* VDDN, can be taken off head_n's figure.
Vdd VDD 0 {vdd}
Vddn VDDN 0 {vdd}
Vddp VDDP 0 {vdd}
Vwell VDDW 0 {vdd}
Vpd PD 0 0

Xhead_n VDDN 0 PD PW LN IBN_HEAD head_n
Vprobe_ibn IBN_HEAD IBN 0
Xhead_p VDDP 0 PDB NW LP IBP_HEAD head_p
Vprobe_ibp IBP IBP_HEAD 0
Xkeeper VDD 0 PD PDB LN LP IBN IBP keeper
Xpw PW VDDW 0 well_pw
Xnw NW VDDW 0 well_nw

.save i(vddn) i(vddp) i(vprobe_ibn) i(vprobe_ibp)

.control
set num_threads=1

* A failed operating point becomes a transient one, so the currents are
* averaged over the last 20 ns of a transient. A head whose bias carries under
* 1 nA is not armed, and gets no figure.
tran 0.5n 60n 0 1n
let ivddn = 1
let ivddp = 1
let ibn = -1
let ibp = -1
meas tran ivddn avg i(vddn) from=40n to=60n
meas tran ivddp avg i(vddp) from=40n to=60n
meas tran ibn avg i(vprobe_ibn) from=40n to=60n
meas tran ibp avg i(vprobe_ibp) from=40n to=60n
if ivddn < 0 and ivddp < 0 and ibn > 1e-9 and ibp > 1e-9 and time[length(time) - 1] > 59.999e-9
  let rest_n_ua = (-ivddn - ibn)*1e6
  let rest_p_ua = -ivddp*1e6
  let ibn_na = ibn*1e9
  let ibp_na = ibp*1e9
  print rest_n_ua rest_p_ua ibn_na ibp_na
else
  echo "rest run void: a measure failed or the transient stopped early"
end
.endc
.end
