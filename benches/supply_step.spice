* supply_step: FLAG must stay low while the armed macro's supply steps 50 mV up and back down
.include ../netlist/jords_core.spice
.include wells.spice

.param vdd=1.8
.param step=50m

* The wells keep their own supply, so only the macro's rail moves.
Vdd VDD 0 pwl(0 {vdd} 10n {vdd} 30n {vdd + step} 60n {vdd + step} 80n {vdd})
Vwell VDDW 0 {vdd}

* armed: reset released at 3 ns
Vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
Rrst rst_src RST 1k
Ven en_src 0 {vdd}
Ren en_src EN 1k
Vpd pd_src 0 0
Rpd pd_src PD 1k

Xcore VDD 0 PD PW NW RST EN FLAG jords_core
Xpw PW VDDW 0 well_pw
Xnw NW VDDW 0 well_nw
Cflag FLAG 0 20f

.control
set num_threads=1
tran 20p 120n
let fmax = -1
meas tran fmax max v(flag) from=3.5n to=120n
meas tran vsup find v(vdd) at=1n
if fmax >= 0 and time[length(time) - 1] > 119.999e-9
  let step_flags = 0
  if fmax > 0.5*vsup
    let step_flags = 1
  end
  print step_flags
else
  echo "supply step run void: a measure failed or the transient stopped"
end
.endc
.end
