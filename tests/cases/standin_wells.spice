* Stand-in wells, each a shunt resistor and a capacitance

.param standin_rpw=2.25k standin_cpw=66f standin_rnw=2.7k standin_cnw=55f

.subckt well_pw PW VDD VSS wscale=1
Rshunt PW VSS {standin_rpw}
Cwell PW VSS {standin_cpw*wscale}
.ends well_pw

.subckt well_nw NW VDD VSS wscale=1
Rshunt NW VDD {standin_rnw}
Cwell NW VSS {standin_cnw*wscale}
.ends well_nw
