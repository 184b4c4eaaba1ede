* JORDS analog core: heads, keeper, tail and output driver with estimated wire loads

.subckt jords_core VDD VSS PD PW NW RST EN FLAG

* heads
xhead_n VDD VSS PD PW LN IBN head_n
xhead_p VDD VSS PDB NW LP IBP head_p

* line keeper and bias
xkeeper VDD VSS PD PDB LN LP IBN IBP keeper

* latch and output
xtail VDD VSS LN LP RST Q tail
xoutdrv VDD VSS Q EN FLAG outdrv

* Estimated wire loads, until the layout's extraction replaces them. The lines
* run the length of a head pair; the bias and PD nets are short.
Cw_ln LN VSS 3f
Cw_lp LP VSS 3f
Cw_ibn IBN VSS 1f
Cw_ibp IBP VSS 1f
Cw_pdb PDB VSS 2f
Cw_q Q VSS 1f

.ends jords_core
