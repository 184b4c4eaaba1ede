* Shared circuit of head_noise and head_noise_rb: the macro armed on its wells,
* with a small-signal input on each well for the noise analysis

* KLU gives wrong .noise results in ngspice 45
.option sparse

* armed: PD low, reset released, FLAG enabled
Vdd VDD 0 {vdd}
Vwell VDDW 0 {vdd}
Vrst rst_src 0 0
Rrst rst_src RST 1k
Ven en_src 0 {vdd}
Ren en_src EN 1k
Vpd pd_src 0 0
Rpd pd_src PD 1k

Xcore VDD 0 PD PW NW RST EN FLAG jords_core
Xpw PW VDDW 0 well_pw
Xnw NW VDDW 0 well_nw
Cflag FLAG 0 20f

* noise inputs, idle at DC
Ipw 0 PW dc 0 ac 1
Inw NW 0 dc 0 ac 1
