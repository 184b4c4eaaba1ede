* Stand-in for jords_seq_io driven by set times

.param standin_up1=18n standin_up2=138n standin_up3=254n standin_up4=370n
.param standin_down1=122.9n standin_down2=239.05n standin_down3=356n
.param standin_on1=1 standin_on2=1 standin_on3=1 standin_on4=1
.param standin_clear1=1 standin_clear2=2

* READY crosses mid-supply at each up and down time and CLEAR rises for one
* 4 ns cycle at each clear time, all with 50 ps edges. EN is READY, and RST is
* high while READY is low or CLEAR is high.
.subckt jords_seq_io CLK PD RCLR RST EN READY DVDD DVSS vdd=1.8
Vready READY DVSS pwl(0 0
+ {standin_up1 - 25p} 0 {standin_up1 + 25p} {vdd*standin_on1}
+ {standin_down1 - 25p} {vdd*standin_on1} {standin_down1 + 25p} 0
+ {standin_up2 - 25p} 0 {standin_up2 + 25p} {vdd*standin_on2}
+ {standin_down2 - 25p} {vdd*standin_on2} {standin_down2 + 25p} 0
+ {standin_up3 - 25p} 0 {standin_up3 + 25p} {vdd*standin_on3}
+ {standin_down3 - 25p} {vdd*standin_on3} {standin_down3 + 25p} 0
+ {standin_up4 - 25p} 0 {standin_up4 + 25p} {vdd*standin_on4})
Vclear clear DVSS pwl(0 0
+ {standin_clear1 - 25p} 0 {standin_clear1 + 25p} {vdd}
+ {standin_clear1 + 4n - 25p} {vdd} {standin_clear1 + 4n + 25p} 0
+ {standin_clear2 - 25p} 0 {standin_clear2 + 25p} {vdd}
+ {standin_clear2 + 4n - 25p} {vdd} {standin_clear2 + 4n + 25p} 0)
Een EN DVSS READY DVSS 1
Brst RST DVSS v = max(v(DVDD) - v(READY), v(clear))
.ends
