* head_noise_rb: the share of each head's bias resistor Rb in the noise at its sense gate
.include ../netlist/jords_core.spice
.include wells.spice

.param vdd=1.8

.include head_noise_body.inc

.control
set num_threads=1

* The kit's poly resistors can be silent in ngspice, which would leave head_noise
* low. The summary of every device gives Rb's body and head terms by name, so
* this deck needs the schematic's instance names (signoff sim --schematic).
noise v(xcore.xhead_n.g) Ipw dec 40 10meg 10g 1
let rb_n_mv = sqrt(onoise_total_r.xcore.xhead_n.xrb.x0.rbody^2 + onoise_total_r.xcore.xhead_n.xrb.x0.rhead^2)*1e3
let rb_n_share = rb_n_mv/(onoise_total*1e3)
set rb_n_mv = "$&rb_n_mv"
set rb_n_share = "$&rb_n_share"
noise v(xcore.xhead_p.g) Inw dec 40 10meg 10g 1
let rb_p_mv = sqrt(onoise_total_r.xcore.xhead_p.xrb.x0.rbody^2 + onoise_total_r.xcore.xhead_p.xrb.x0.rhead^2)*1e3
let rb_p_share = rb_p_mv/(onoise_total*1e3)

let rb_n_mv = $rb_n_mv
let rb_n_share = $rb_n_share
print rb_n_mv rb_n_share rb_p_mv rb_p_share
.endc
.end
