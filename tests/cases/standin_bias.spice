* Stand-in for the keeper's reference: outputs set by parameters

.param standin_ibn=100n standin_ibp=100n standin_static=100n
.param standin_slope_n=0 standin_slope_p=0
.param standin_delay=-1 standin_tau_n=0.5u standin_tau_p=0.5u standin_falling=0
.param standin_ripple=0 standin_ripple_period=3u
.param standin_zeta=0.5 standin_zeta_fall=0.5 standin_hold=0

* Each output is its value times (1 + slope per volt of supply off 1.8 V), and in
* time an exponential settling that starts after the delay (settled already at
* the default delay). A positive standin_falling makes the settling come down
* from twice the value instead.
.subckt keeper VDD VSS PD PDB LN LP IBN IBP
Epdb PDB VSS VDD PD 1
Rln LN VDD 1meg
Rlp LP VSS 1meg
Istatic VDD VSS {standin_static}
* Diode node NBIAS: 1 Mohm, then a second-order low-pass (5 MHz, damping
* standin_zeta up to 7 us and standin_zeta_fall after) whose output raises IBN
* by 10 percent per mV. A positive
* standin_hold keeps the low-pass output once it has passed 4 mV.
Rnbias NBIAS VSS 1meg
Enbias NBA VSS NBIAS VSS 1
Bloop NBA NBB I = V(NBA,NBB) / (2*31.623k*(time < 7u ? {standin_zeta} : {standin_zeta_fall}))
Lloop NBB NBF 1m
Cloop NBF VSS 1p
Bhold NBH VSS V = ({standin_hold} > 0 && V(NBH2) > 4m) ? 5m : V(NBF)
Rhold NBH NBH2 1k
Chold NBH2 VSS 1f
Bn IBN VSS I = {standin_ibn} * (1 + 100*V(NBH)) * (1 + {standin_slope_n}*(V(VDD,VSS) - 1.8))
+ * (({standin_falling} > 0) ? (1 + exp(-max(time - {standin_delay}, 0)/{standin_tau_n})) : (1 - exp(-max(time - {standin_delay}, 0)/{standin_tau_n})))
+ * (1 + {standin_ripple}*sin(6.2831853*time/{standin_ripple_period}))
Bp VDD IBP I = {standin_ibp} * (1 + {standin_slope_p}*(V(VDD,VSS) - 1.8))
+ * (({standin_falling} > 0) ? (1 + exp(-max(time - {standin_delay}, 0)/{standin_tau_p})) : (1 - exp(-max(time - {standin_delay}, 0)/{standin_tau_p})))
+ * (1 + {standin_ripple}*sin(6.2831853*time/{standin_ripple_period}))
.ends keeper
