.include ../cells/inibit_pair.spice
.include ../cells/inibit_dvdd.spice
.include ../cells/inibit_rowdrv.spice
.include ../cells/inibit_cwldrv.spice
.include ../cells/inibit_wdrv.spice
.include ../cells/inibit_wingate.spice
.include ../cells/inibit_tsb.spice
.include ../cells/inibit_dout.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vvddb vddb 0 {vdd}
* ground of the write driver: the level of the low write bitline, set by the search
vlow vlow 0 0

* CLOCK AND DATA
* one window, opened by the real window gate at CLK rise (20 ns) and closed at CLK fall (40 ns)
vclk s_clk 0 pwl(0 0 20n 0 20.2n {vdd} 40n {vdd} 40.2n 0)
xbclk s_clk 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
vd s_d 0 {wval*vdd}
xbd s_d 0 0 vddb vddb d sky130_fd_sc_hd__buf_2

* WINDOW, ROW 15 AND COLUMNS 0 AND 1
xwin clk 0 vdd vdd rden wren vdd 0 inibit_wingate
xrow15 vdd vdd rden wren rwl15 rwlb15 wwl15 vdd 0 inibit_rowdrv
xcwl0 vdd wren cwl0 vdd 0 inibit_cwldrv
xcwl1 0 wren cwl1 vdd 0 inibit_cwldrv
xwd d cwl0 cwl1 wbl wblb vdd vlow inibit_wdrv
xdv0 dvcwl0 wbl wblb vddm1_0 vddm2_0 vdd vdda 0 inibit_dvdd
xdv1 dvcwl1 wbl wblb vddm1_1 vddm2_1 vdd vdda 0 inibit_dvdd

* ASSIST SETTING
* assist = 0 ties the generators' CWL inputs to ground, so both rails stay on their switches through the
* write. The ties are static 1 mohm and 1 tohm resistors, because ngspice's .if stops on the kit's parameters.
rdvcwl0 cwl0 dvcwl0 {1m + (1 - assist) * 1t}
rdvcwl1 cwl1 dvcwl1 {1m + (1 - assist) * 1t}
rdvoff0 dvcwl0 0 {1m + assist * 1t}
rdvoff1 dvcwl1 0 {1m + assist * 1t}
* next stage of each read bitline
xtsb0 rbl0 0 0 dl vdd 0 inibit_tsb
xtsb1 rbl1 0 0 dl vdd 0 inibit_tsb
xkeep dl vdd dout vdd 0 inibit_dout
cdout dout 0 10f

* COLUMN
xp0 wbl wblb 0 cwl0 cwl1 0 vdd rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair
xp1 wbl wblb 0 cwl0 cwl1 0 vdd rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair
xp2 wbl wblb 0 cwl0 cwl1 0 vdd rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair
xp3 wbl wblb 0 cwl0 cwl1 0 vdd rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair
xp4 wbl wblb 0 cwl0 cwl1 0 vdd rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair
xp5 wbl wblb 0 cwl0 cwl1 0 vdd rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair
xp6 wbl wblb 0 cwl0 cwl1 0 vdd rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair
xp7 wbl wblb 0 cwl0 cwl1 0 vdd rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair
xp8 wbl wblb 0 cwl0 cwl1 0 vdd rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair
xp9 wbl wblb 0 cwl0 cwl1 0 vdd rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair
xp10 wbl wblb 0 cwl0 cwl1 0 vdd rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair
xp11 wbl wblb 0 cwl0 cwl1 0 vdd rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair
xp12 wbl wblb 0 cwl0 cwl1 0 vdd rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair
xp13 wbl wblb 0 cwl0 cwl1 0 vdd rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair
xp14 wbl wblb 0 cwl0 cwl1 0 vdd rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair
xp15 wbl wblb wwl15 cwl0 cwl1 rwl15 rwlb15 rbl0 rbl1 vddm1_0 vddm2_0 vddm1_1 vddm2_1 vdda 0 inibit_pair

* START STATE
* Column 0 holds the opposite of the written value in every row, so the dropped rail feeds 15 half-selected
* pull-ups. With xshare = 1 every X and XB of the other rows is left opposite to its cell, the worst charge
* sharing and the deepest sag; with xshare = 0 each equals its cell, so the rail barely drops.
.param xshare=1
.param xlevel={(xshare * wval + (1 - xshare) * (1 - wval)) * vdd}
.param xblevel={vdd - xlevel}
.ic v(xp0.q0)={(1-wval)*vdd} v(xp0.qb0)={wval*vdd} v(xp0.x)={xlevel} v(xp0.xb)={xblevel}
.ic v(xp1.q0)={(1-wval)*vdd} v(xp1.qb0)={wval*vdd} v(xp1.x)={xlevel} v(xp1.xb)={xblevel}
.ic v(xp2.q0)={(1-wval)*vdd} v(xp2.qb0)={wval*vdd} v(xp2.x)={xlevel} v(xp2.xb)={xblevel}
.ic v(xp3.q0)={(1-wval)*vdd} v(xp3.qb0)={wval*vdd} v(xp3.x)={xlevel} v(xp3.xb)={xblevel}
.ic v(xp4.q0)={(1-wval)*vdd} v(xp4.qb0)={wval*vdd} v(xp4.x)={xlevel} v(xp4.xb)={xblevel}
.ic v(xp5.q0)={(1-wval)*vdd} v(xp5.qb0)={wval*vdd} v(xp5.x)={xlevel} v(xp5.xb)={xblevel}
.ic v(xp6.q0)={(1-wval)*vdd} v(xp6.qb0)={wval*vdd} v(xp6.x)={xlevel} v(xp6.xb)={xblevel}
.ic v(xp7.q0)={(1-wval)*vdd} v(xp7.qb0)={wval*vdd} v(xp7.x)={xlevel} v(xp7.xb)={xblevel}
.ic v(xp8.q0)={(1-wval)*vdd} v(xp8.qb0)={wval*vdd} v(xp8.x)={xlevel} v(xp8.xb)={xblevel}
.ic v(xp9.q0)={(1-wval)*vdd} v(xp9.qb0)={wval*vdd} v(xp9.x)={xlevel} v(xp9.xb)={xblevel}
.ic v(xp10.q0)={(1-wval)*vdd} v(xp10.qb0)={wval*vdd} v(xp10.x)={xlevel} v(xp10.xb)={xblevel}
.ic v(xp11.q0)={(1-wval)*vdd} v(xp11.qb0)={wval*vdd} v(xp11.x)={xlevel} v(xp11.xb)={xblevel}
.ic v(xp12.q0)={(1-wval)*vdd} v(xp12.qb0)={wval*vdd} v(xp12.x)={xlevel} v(xp12.xb)={xblevel}
.ic v(xp13.q0)={(1-wval)*vdd} v(xp13.qb0)={wval*vdd} v(xp13.x)={xlevel} v(xp13.xb)={xblevel}
.ic v(xp14.q0)={(1-wval)*vdd} v(xp14.qb0)={wval*vdd} v(xp14.x)={xlevel} v(xp14.xb)={xblevel}
.ic v(xp15.q0)={(1-wval)*vdd} v(xp15.qb0)={wval*vdd}
.ic v(xp0.q1)={wval*vdd} v(xp0.qb1)={(1-wval)*vdd} v(xp15.q1)={wval*vdd} v(xp15.qb1)={(1-wval)*vdd}
.ic v(dl)=0
