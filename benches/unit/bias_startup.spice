* bias_startup: the keeper's reference from a 1 us supply ramp, PD high
.param vdd=1.8

Vkeep VDD 0 PWL(0 0 1u {vdd})
Vpd pd_src 0 PWL(0 0 1u {vdd})
Rpd pd_src PD 1k
Xkeeper VDD 0 PD PDB LN LP IBN IBP keeper
Cln LN 0 3f
Clp LP 0 3f

* head bias diodes, as in head_n and head_p
Vibn IBND IBN 0
XHN IBND IBND VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vibp IBP IBPD 0
XHP IBPD IBPD 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
tran 10n 20u 0 20n

* final values, and the drift between two late windows to catch a slow oscillation
meas tran ibn_end avg i(vibn) from=18u to=20u
meas tran ibp_end avg i(vibp) from=18u to=20u
meas tran ibn_late avg i(vibn) from=12u to=14u
meas tran ibp_late avg i(vibp) from=12u to=14u
meas tran ibn_swing pp i(vibn) from=12u to=20u
meas tran ibp_swing pp i(vibp) from=12u to=20u
let ibn_final_na = ibn_end*1e9
let ibp_final_na = ibp_end*1e9
let drift_n = max(abs(ibn_end/ibn_late - 1), ibn_swing/ibn_end)
let drift_p = max(abs(ibp_end/ibp_late - 1), ibp_swing/ibp_end)
let drift_pct = 100*max(drift_n, drift_p)

* time from the start of the ramp to 90 % of each final value
let ibn_90 = 0.9*ibn_end
let ibp_90 = 0.9*ibp_end
meas tran tn when i(vibn)=ibn_90 rise=1
meas tran tp when i(vibp)=ibp_90 rise=1
let ibn_start_us = tn*1e6
let ibp_start_us = tp*1e6
let tstart_us = max(ibn_start_us, ibp_start_us)
print ibn_final_na ibp_final_na drift_pct ibn_start_us ibp_start_us tstart_us
.endc
.end
