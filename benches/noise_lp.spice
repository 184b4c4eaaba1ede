* noise_lp: false flags over three seeds of 500 ns with 5 uA RMS noise low-passed at 50 MHz on both wells
.include ../netlist/jords_core.spice
.include wells.spice
.include noise_body.inc

.model noise_pw1 filesource (file="$ROOT/build/noise/lp5_pw_1.pwl" amploffset=[0] amplscale=[{scale1*level}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_pw2 filesource (file="$ROOT/build/noise/lp5_pw_2.pwl" amploffset=[0] amplscale=[{scale2*level}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_pw3 filesource (file="$ROOT/build/noise/lp5_pw_3.pwl" amploffset=[0] amplscale=[{scale3*level}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_nw1 filesource (file="$ROOT/build/noise/lp5_nw_1.pwl" amploffset=[0] amplscale=[{scale1*level}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_nw2 filesource (file="$ROOT/build/noise/lp5_nw_2.pwl" amploffset=[0] amplscale=[{scale2*level}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_nw3 filesource (file="$ROOT/build/noise/lp5_nw_3.pwl" amploffset=[0] amplscale=[{scale3*level}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.end
