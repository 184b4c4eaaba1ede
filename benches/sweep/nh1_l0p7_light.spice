* co-sizing sweep: Nh1 L = 0.7 um (W = 1 um), well load 0.5x and 1x, tt
.param lshunt=0.7

.control
set shunt_length = 0.7
set loads = ( 0.5 1 )
.endc

.include ../../benches/sweep/sweep_body.inc
.end
