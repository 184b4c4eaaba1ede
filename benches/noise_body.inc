* Shared body of the noise benches: macro, wells, control and six noise sources.
* The including deck defines the models noise_pw1..3 and noise_nw1..3.

.param vdd=1.8
.param scale1=1 scale2=0 scale3=0

Vdd VDD 0 {vdd}
Vwell VDDW 0 {vdd}

* Reset is released at 0.2 ns, inside the first noise sample, so the whole
* 500 ns record is judged.
Vrst rst_src 0 pwl(0 {vdd} 0.15n {vdd} 0.2n 0)
Rrst rst_src RST 1k
Ven en_src 0 {vdd}
Ren en_src EN 1k
Vpd pd_src 0 0
Rpd pd_src PD 1k

Xcore VDD 0 PD PW NW RST EN FLAG jords_core
Xpw PW VDDW 0 well_pw
Xnw NW VDDW 0 well_nw
Cflag FLAG 0 20f

* one seed pair at a time: the other scales are zero
a_pw1 [%id(0 PW)] noise_pw1
a_pw2 [%id(0 PW)] noise_pw2
a_pw3 [%id(0 PW)] noise_pw3
a_nw1 [%id(0 NW)] noise_nw1
a_nw2 [%id(0 NW)] noise_nw2
a_nw3 [%id(0 NW)] noise_nw3

.control
set num_threads=1
set false_flags = 0
set runs = 0
foreach seed 1 2 3
  alterparam scale1=0
  alterparam scale2=0
  alterparam scale3=0
  alterparam scale$seed=1
  reset
  tran 1p 500n 0 5p
  let fmax = -1
  meas tran fmax max v(flag) from=0.3n to=500n
  meas tran vsup find v(vdd) at=0.1n
  if fmax >= 0 and time[length(time) - 1] > 499.999e-9
    let runs = $runs + 1
    set runs = "$&runs"
    if fmax > 0.5*vsup
      let false_flags = $false_flags + 1
      set false_flags = "$&false_flags"
    end
  end
end
if $runs = 3
  let false_flags = $false_flags
  print false_flags
else
  echo "noise record void: a measure failed"
end
.endc
