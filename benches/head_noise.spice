* head_noise: each head's own device noise at its sense gate, from .noise at the armed operating point
.include ../netlist/jords_core.spice
.include wells.spice

.param vdd=1.8

.include head_noise_body.inc

.control
set num_threads=1
set broken = 0

* armed operating point, with each gate resting at its replica
op
let gn_offset = abs(v(xcore.xhead_n.g) - v(xcore.xhead_n.r))
let gp_offset = abs(v(xcore.xhead_p.g) - v(xcore.xhead_p.r))
if v(xcore.xhead_n.r) < 0 or v(xcore.xhead_p.r) < 0.1 or gn_offset > 1e-3 or gp_offset > 1e-3
  set broken = 1
end

* RMS at each gate from 10 MHz to 10 GHz, the band of the shaping there (the
* high-pass of Rb and Cc, and the well's pole). onoise_total is in volts.
noise v(xcore.xhead_n.g) Ipw dec 40 10meg 10g
let gate_n_mv = onoise_total*1e3
set gate_n_mv = "$&gate_n_mv"
noise v(xcore.xhead_p.g) Inw dec 40 10meg 10g
let gate_p_mv = onoise_total*1e3
set gate_p_mv = "$&gate_p_mv"

if $broken = 0
  let gate_n_mv = $gate_n_mv
  let gate_p_mv = $gate_p_mv
  print gate_n_mv gate_p_mv
else
  echo "head noise void: the operating point is not the armed one"
end
.endc
.end
