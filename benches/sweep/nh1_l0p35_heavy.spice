* co-sizing sweep: Nh1 L = 0.35 um (W = 1 um), well load 1.5x and 2x, tt
.param lshunt=0.35

.control
set shunt_length = 0.35
set loads = ( 1.5 2 )
.endc

.include ../../benches/sweep/sweep_body.inc
.end
