* Monitored well loads from the kit's junction diodes, with an estimated wire load

* Each half of the 128 diffusions (64 at VSS, 64 at VDD) is lumped into one diode.

.subckt well_pw PW VDD VSS wscale=1
.param well_area=96 well_perim=40
.param diff_area={64*0.42*0.29} diff_perim={64*2*(0.42+0.29)}

* p-well to deep n-well
Xdnw PW VDD sky130_fd_pr__model__parasitic__diode_pw2dn area={well_area*wscale} perim={well_perim*wscale}

* n+ diffusions
Xnsd_high PW VDD sky130_fd_pr__diode_pw2nd_05v5 area={diff_area*wscale} perim={diff_perim*wscale}
Xnsd_low PW VSS sky130_fd_pr__diode_pw2nd_05v5 area={diff_area*wscale} perim=0

* The grounded half carries its sidewall as a capacitor at the card's density.
* ngspice builds the forward sidewall charge with the area junction's F1 term, so
* with this card (php 0.2, pb 0.729) the charge steps by about 1 fC when PW passes
* 0.1 V and the transient stops. The card's mjsw of 0.0009 and ctp of 1e-5 keep
* the sidewall within 0.2 percent of a fixed capacitor.
Cnsd_low_side PW VSS {3.6001e-17*sw_func_nsd_pw_cj*diff_perim*wscale}

* wire load
Cwire PW VSS {10f*wscale}
.ends well_pw

* The kit's combined models have no p-substrate to n-well diode, so the n-well
* junction uses diode_pd2nw, whose card is the n-well to p-well junction.
.subckt well_nw NW VDD VSS wscale=1
.param well_area=96 well_perim=40
.param diff_area={64*0.42*0.29} diff_perim={64*2*(0.42+0.29)}

* substrate to n-well
Xnwell VSS NW sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area*wscale} perim={well_perim*wscale}

* p+ diffusions
* The same sidewall fault steps the charge by 0.1 fC (-40 C) to 0.8 fC (125 C) when
* NW falls 0.41 V to 0.31 V below VDD. The transient runs through it, so the card
* is kept.
Xpsd_low VSS NW sky130_fd_pr__diode_pd2nw_05v5 area={diff_area*wscale} perim={diff_perim*wscale}
Xpsd_high VDD NW sky130_fd_pr__diode_pd2nw_05v5 area={diff_area*wscale} perim={diff_perim*wscale}

* wire load
Cwire NW VSS {10f*wscale}
.ends well_nw
