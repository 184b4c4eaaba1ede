* keeper_bias: IBN and IBP into the heads' bias diodes, and their supply dependence
.param vdd=1.8
.param vsup={vdd}

* the keeper on its own supply, so that its static current can be told from IBN
Vkeep VDDK 0 {vsup}
Vload VDD 0 {vsup}
Vpd pd_src 0 0
Rpd pd_src PD 1k
Xkeeper VDDK 0 PD PDB LN LP IBN IBP keeper
Cln LN 0 3f
Clp LP 0 3f

* head bias diodes, as in head_n and head_p
Vibn IBND IBN 0
XHN IBND IBND VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Vibp IBP IBPD 0
XHP IBPD IBPD 0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1

* at the corner's supply
op
let ibn_na = i(vibn)*1e9
let ibp_na = i(vibp)*1e9
let static_na = (-i(vkeep) - i(vibp))*1e9
print ibn_na ibp_na static_na

* over the supply range, against 1.8 V
set runs = ( 1.8 1.62 1.98 )
set ibn_list = ( )
set ibp_list = ( )
foreach supply $runs
  alterparam vsup = $supply
  reset
  op
  let ibn_run = i(vibn)
  let ibp_run = i(vibp)
  set ibn_list = ( $ibn_list $&ibn_run )
  set ibp_list = ( $ibp_list $&ibp_run )
end
let ibn_v = vector(3)
let ibp_v = vector(3)
let k = 0
foreach value $ibn_list
  let ibn_v[k] = $value
  let k = k + 1
end
let k = 0
foreach value $ibp_list
  let ibp_v[k] = $value
  let k = k + 1
end
let dev_n = abs(ibn_v/ibn_v[0] - 1)
let dev_p = abs(ibp_v/ibp_v[0] - 1)
let supply_pct = 100*max(vecmax(dev_n), vecmax(dev_p))
let ibn_low_na = ibn_v[1]*1e9
let ibn_high_na = ibn_v[2]*1e9
let ibp_low_na = ibp_v[1]*1e9
let ibp_high_na = ibp_v[2]*1e9
print ibn_low_na ibn_high_na ibp_low_na ibp_high_na supply_pct
.endc
.end
