* wake: PD falling to READY at four phases against CLK, and no FLAG under white noise
.include ../netlist/jords_core.spice
.include ../netlist/jords_seq_io.spice
.include wells.spice

.param vdd=1.8
.param period=4n edge=50p

Vdd VDD 0 {vdd}
Vdvdd DVDD 0 {vdd}
Vwell VDDW 0 {vdd}

* CLK rises at 2 + 4k ns. Icarus runs once a session, so the four wake-ups
* share one transient: PD falls 100 ps before an edge, 50 ps after one, and
* 1 ns and 2 ns after one, and rises again 113 ns after each fall.
Vclk clk_src 0 pulse(0 {vdd} {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})
Vpd pd_src 0 pwl(0 {vdd} 9.875n {vdd} 9.925n 0 122.875n 0 122.925n {vdd}
+ 126.025n {vdd} 126.075n 0 239.025n 0 239.075n {vdd}
+ 242.975n {vdd} 243.025n 0 355.975n 0 356.025n {vdd}
+ 359.975n {vdd} 360.025n 0)
Vrclr rclr_src 0 0
Rclk clk_src CLK 1k
Rpd pd_src PD 1k
Rrclr rclr_src RCLR 1k

Xcore VDD 0 PD PW NW RST EN FLAG jords_core
Xseq CLK PD RCLR RST EN READY DVDD 0 jords_seq_io vdd={vdd}
Xpw PW VDDW 0 well_pw
Xnw NW VDDW 0 well_nw
Cflag FLAG 0 20f
Cready READY 0 20f

* 25 uA RMS white noise on both wells, read by the filesource model
a_pw [%id(0 PW)] noise_pw
a_nw [%id(0 NW)] noise_nw
.model noise_pw filesource (file="$ROOT/build/noise/white25_pw_1.pwl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model noise_nw filesource (file="$ROOT/build/noise/white25_nw_1.pwl" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* The filesource model sets no breakpoints, and beside the co-simulation, which
* cannot take back a timestep, runs then stopped with "timestep too small". This
* sawtooth puts a breakpoint at the start of every 50 ps noise sample, so each
* sample's ramp begins on a time point (doc/design_notes.md, "Wake run time").
Vsamples samples 0 pwl(0 0 50p 1) r=0
Rsamples samples 0 1k

.control
set num_threads=1
tran 50p 473n
meas tran vsup find v(vdd) at=1n
let half = vsup/2
let pdfall = vector(4)
let pdfall[0] = 9.9e-9
let pdfall[1] = 126.05e-9
let pdfall[2] = 243e-9
let pdfall[3] = 360e-9
let ready_worst = -1
let spurious_flags = 0
let runs = 0
let k = 0
while k < 4
  let kk = k + 1
  let tpd = pdfall[k]
  let tready = -1
  let fmax = -1
  meas tran tready when v(ready)=$&half rise=$&kk
  if tready > tpd
    let tstop = tready + 100e-9
    meas tran fmax max v(flag) from=$&tpd to=$&tstop
    if fmax >= 0
      let runs = runs + 1
      if tready - tpd > ready_worst
        let ready_worst = tready - tpd
      end
      if fmax > half
        let spurious_flags = spurious_flags + 1
      end
    end
  end
  let k = k + 1
end

if runs = 4 and time[length(time) - 1] > 472.999e-9
  let ready_ns = ready_worst*1e9
  print ready_ns spurious_flags
else
  echo "wake run void: READY never rose or a measure failed"
end
.endc
.end
