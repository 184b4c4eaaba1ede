* Stand-in for the tail: an ideal set-reset latch with a fixed output delay

.param standin_delay=100p standin_clear=1

* The state is set while LN is below mid-supply and cleared while RST is above
* it. Q copies the state through a matched line, exactly standin_delay later.
.subckt tail VDD VSS LN LP RST Q
Cstate state VSS 10f
Sset VDD state VDD LN standin_level
Sclear state VSS RST VSS standin_clear
.model standin_level sw vt=0.9 vh=0 ron=10 roff=1e12
.model standin_clear sw vt=0.9 vh=0 ron={standin_clear ? 10 : 1e12} roff=1e12
Bdrive drive VSS v = v(state)
Rsource drive near 50
Tline near VSS far VSS z0=50 td={standin_delay}
Rload far VSS 50
BQ Q VSS v = 2*v(far)
.ends tail
