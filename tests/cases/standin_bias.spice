* Stand-in for the keeper's reference: outputs set by parameters

.param standin_ibn=100n standin_ibp=100n standin_static=100n
.param standin_slope_n=0 standin_slope_p=0
.param standin_delay=-1 standin_tau_n=0.5u standin_tau_p=0.5u standin_falling=0
.param standin_ripple=0 standin_ripple_period=3u

* Each output is its value times (1 + slope per volt of supply off 1.8 V), and in
* time an exponential settling that starts after the delay (settled already at
* the default delay). A positive standin_falling makes the settling come down
* from twice the value instead.
.subckt keeper VDD VSS PD PDB LN LP IBN IBP
Epdb PDB VSS VDD PD 1
Rln LN VDD 1meg
Rlp LP VSS 1meg
Istatic VDD VSS {standin_static}
Bn IBN VSS I = {standin_ibn} * (1 + {standin_slope_n}*(V(VDD,VSS) - 1.8))
+ * (({standin_falling} > 0) ? (1 + exp(-max(time - {standin_delay}, 0)/{standin_tau_n})) : (1 - exp(-max(time - {standin_delay}, 0)/{standin_tau_n})))
+ * (1 + {standin_ripple}*sin(6.2831853*time/{standin_ripple_period}))
Bp VDD IBP I = {standin_ibp} * (1 + {standin_slope_p}*(V(VDD,VSS) - 1.8))
+ * (({standin_falling} > 0) ? (1 + exp(-max(time - {standin_delay}, 0)/{standin_tau_p})) : (1 - exp(-max(time - {standin_delay}, 0)/{standin_tau_p})))
+ * (1 + {standin_ripple}*sin(6.2831853*time/{standin_ripple_period}))
.ends keeper
