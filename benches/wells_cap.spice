* Well capacitance at the idle rails
.include wells.spice

.param vdd=1.8
.param wscale=1

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vpw PW 0 dc 0 ac 1
Vnw NW 0 dc {vdd} ac 1

Xpw PW VDD VSS well_pw wscale={wscale}
Xnw NW VDD VSS well_nw wscale={wscale}

.control
set num_threads=1
ac lin 1 1meg 1meg
let cpw_ff = -imag(i(vpw))/(2*pi*real(frequency))*1e15
let cnw_ff = -imag(i(vnw))/(2*pi*real(frequency))*1e15
print cpw_ff cnw_ff
.endc
.end
