* jords_seq in Icarus through d_cosim, with kit output drivers

.subckt jords_seq_io CLK PD RCLR RST EN READY DVDD DVSS vdd=1.8

* Input bridges
abridge_in [%vd(CLK DVSS) %vd(PD DVSS) %vd(RCLR DVSS)] [clk_d pd_d rclr_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Sequencer
* signoff replaces $ROOT by the project root. To run by hand, use a copy with
* it replaced, as make seq-demo does. ngspice lowers the case of this path, so
* such a copy needs a root without capitals.
aseq [clk_d pd_d rclr_d] [rst_n_d en_d ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/jords_seq.vvp"] delay=1p

* Output bridges
* Every bridge sees 0 at the operating point, before d_cosim has run, so RST
* leaves Icarus inverted and this bridge inverts it back. The operating point
* is then the power-down state, with the tail held in reset.
abridge_rst [rst_n_d] [%vd(rst_gate DVSS)] seq_out_inverted
abridge_out [en_d ready_d] [%vd(en_gate DVSS) %vd(ready_gate DVSS)] seq_out
.model seq_out_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=10p t_fall=10p
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

* RST driver
XMrst1n rst_mid rst_gate DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrst1p rst_mid rst_gate DVDD DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrst2n RST rst_mid DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrst2p RST rst_mid DVDD DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* EN driver
XMen1n en_mid en_gate DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen1p en_mid en_gate DVDD DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMen2n EN en_mid DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen2p EN en_mid DVDD DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* READY driver
XMready1n ready_mid ready_gate DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMready1p ready_mid ready_gate DVDD DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMready2n READY ready_mid DVSS DVSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMready2p READY ready_mid DVDD DVDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
