* co-sizing sweep: Nh1 L = 1.0 um (W = 1 um), well load 1.5x and 2x, tt
.param lshunt=1.0

.control
set shunt_length = 1.0
set loads = ( 1.5 2 )
.endc

.include ../../benches/sweep/sweep_body.inc
.end
