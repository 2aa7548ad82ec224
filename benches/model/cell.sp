inibit model: far cell (15, 15) onto its read bitline, opened by the far row driver, with the column's read ports and the tristate buffer
.include @header
.include @netlist

* SUPPLIES
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vvddb vddb 0 {vdd}

* INPUTS
vs_rden s_rden 0 pwl(0 0 2n 0 2.2n {vdd})
xin_rden s_rden 0 0 vddb vddb rden sky130_fd_sc_hd__buf_2
vs_hi s_hi 0 {vdd}
xin_hi s_hi 0 0 vddb vddb hi sky130_fd_sc_hd__buf_2
vs_lo s_lo 0 0
xin_lo s_lo 0 0 vddb vddb lo sky130_fd_sc_hd__buf_2

* READING 1
* the bitline starts at the other value, as after a read of the other value
xrowa hi hi rden lo rwla rwlba wwla vdd 0 inibit_rowdrv
xa15_0 lo hi wwla 0 0 rwla rwlba rbl0a rbl1a vdda vdda vdda vdda vdda 0 inibit_pair
xa15_1 lo hi wwla 0 0 rwla rwlba rbl2a rbl3a vdda vdda vdda vdda vdda 0 inibit_pair
xa15_2 lo hi wwla 0 0 rwla rwlba rbl4a rbl5a vdda vdda vdda vdda vdda 0 inibit_pair
xa15_3 lo hi wwla 0 0 rwla rwlba rbl6a rbl7a vdda vdda vdda vdda vdda 0 inibit_pair
xa15_4 lo hi wwla 0 0 rwla rwlba rbl8a rbl9a vdda vdda vdda vdda vdda 0 inibit_pair
xa15_5 lo hi wwla 0 0 rwla rwlba rbl10a rbl11a vdda vdda vdda vdda vdda 0 inibit_pair
xa15_6 lo hi wwla 0 0 rwla rwlba rbl12a rbl13a vdda vdda vdda vdda vdda 0 inibit_pair
xa0_7 lo hi 0 0 0 0 vdd rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
xa1_7 lo hi 0 0 0 0 vdd rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
xa2_7 lo hi 0 0 0 0 vdd rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
xa3_7 lo hi 0 0 0 0 vdd rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
xa4_7 lo hi 0 0 0 0 vdd rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
xa5_7 lo hi 0 0 0 0 vdd rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
xa6_7 lo hi 0 0 0 0 vdd rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
xa7_7 lo hi 0 0 0 0 vdd rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
xa8_7 lo hi 0 0 0 0 vdd rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
xa9_7 lo hi 0 0 0 0 vdd rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
xa10_7 lo hi 0 0 0 0 vdd rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
xa11_7 lo hi 0 0 0 0 vdd rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
xa12_7 lo hi 0 0 0 0 vdd rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
xa13_7 lo hi 0 0 0 0 vdd rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
xa14_7 lo hi 0 0 0 0 vdd rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
xa15_7 lo hi 0 0 0 rwla rwlba rbl14a rbl15a vdda vdda vdda vdda vdda 0 inibit_pair
.ic v(xa15_0.q0)={vdd} v(xa15_0.qb0)=0 v(xa15_0.q1)=0 v(xa15_0.qb1)={vdd}
.ic v(xa15_1.q0)={vdd} v(xa15_1.qb0)=0 v(xa15_1.q1)=0 v(xa15_1.qb1)={vdd}
.ic v(xa15_2.q0)={vdd} v(xa15_2.qb0)=0 v(xa15_2.q1)=0 v(xa15_2.qb1)={vdd}
.ic v(xa15_3.q0)={vdd} v(xa15_3.qb0)=0 v(xa15_3.q1)=0 v(xa15_3.qb1)={vdd}
.ic v(xa15_4.q0)={vdd} v(xa15_4.qb0)=0 v(xa15_4.q1)=0 v(xa15_4.qb1)={vdd}
.ic v(xa15_5.q0)={vdd} v(xa15_5.qb0)=0 v(xa15_5.q1)=0 v(xa15_5.qb1)={vdd}
.ic v(xa15_6.q0)={vdd} v(xa15_6.qb0)=0 v(xa15_6.q1)=0 v(xa15_6.qb1)={vdd}
.ic v(xa0_7.q0)=0 v(xa0_7.qb0)={vdd} v(xa0_7.q1)={vdd} v(xa0_7.qb1)=0
.ic v(xa1_7.q0)={vdd} v(xa1_7.qb0)=0 v(xa1_7.q1)=0 v(xa1_7.qb1)={vdd}
.ic v(xa2_7.q0)=0 v(xa2_7.qb0)={vdd} v(xa2_7.q1)={vdd} v(xa2_7.qb1)=0
.ic v(xa3_7.q0)={vdd} v(xa3_7.qb0)=0 v(xa3_7.q1)=0 v(xa3_7.qb1)={vdd}
.ic v(xa4_7.q0)=0 v(xa4_7.qb0)={vdd} v(xa4_7.q1)={vdd} v(xa4_7.qb1)=0
.ic v(xa5_7.q0)={vdd} v(xa5_7.qb0)=0 v(xa5_7.q1)=0 v(xa5_7.qb1)={vdd}
.ic v(xa6_7.q0)=0 v(xa6_7.qb0)={vdd} v(xa6_7.q1)={vdd} v(xa6_7.qb1)=0
.ic v(xa7_7.q0)={vdd} v(xa7_7.qb0)=0 v(xa7_7.q1)=0 v(xa7_7.qb1)={vdd}
.ic v(xa8_7.q0)=0 v(xa8_7.qb0)={vdd} v(xa8_7.q1)={vdd} v(xa8_7.qb1)=0
.ic v(xa9_7.q0)={vdd} v(xa9_7.qb0)=0 v(xa9_7.q1)=0 v(xa9_7.qb1)={vdd}
.ic v(xa10_7.q0)=0 v(xa10_7.qb0)={vdd} v(xa10_7.q1)={vdd} v(xa10_7.qb1)=0
.ic v(xa11_7.q0)={vdd} v(xa11_7.qb0)=0 v(xa11_7.q1)=0 v(xa11_7.qb1)={vdd}
.ic v(xa12_7.q0)=0 v(xa12_7.qb0)={vdd} v(xa12_7.q1)={vdd} v(xa12_7.qb1)=0
.ic v(xa13_7.q0)={vdd} v(xa13_7.qb0)=0 v(xa13_7.q1)=0 v(xa13_7.qb1)={vdd}
.ic v(xa14_7.q0)=0 v(xa14_7.qb0)={vdd} v(xa14_7.q1)={vdd} v(xa14_7.qb1)=0
.ic v(xa15_7.q0)={vdd} v(xa15_7.qb0)=0 v(xa15_7.q1)={vdd} v(xa15_7.qb1)=0
.ic v(rbl15a)=0
xtsb14a rbl14a lo hi dla vdd 0 inibit_tsb
xtsb15a rbl15a hi hi dla vdd 0 inibit_tsb
xdouta dla hi qa vdd 0 inibit_dout

* READING 0
* the bitline starts at the other value, as after a read of the other value
xrowb hi hi rden lo rwlb rwlbb wwlb vdd 0 inibit_rowdrv
xb15_0 lo hi wwlb 0 0 rwlb rwlbb rbl0b rbl1b vdda vdda vdda vdda vdda 0 inibit_pair
xb15_1 lo hi wwlb 0 0 rwlb rwlbb rbl2b rbl3b vdda vdda vdda vdda vdda 0 inibit_pair
xb15_2 lo hi wwlb 0 0 rwlb rwlbb rbl4b rbl5b vdda vdda vdda vdda vdda 0 inibit_pair
xb15_3 lo hi wwlb 0 0 rwlb rwlbb rbl6b rbl7b vdda vdda vdda vdda vdda 0 inibit_pair
xb15_4 lo hi wwlb 0 0 rwlb rwlbb rbl8b rbl9b vdda vdda vdda vdda vdda 0 inibit_pair
xb15_5 lo hi wwlb 0 0 rwlb rwlbb rbl10b rbl11b vdda vdda vdda vdda vdda 0 inibit_pair
xb15_6 lo hi wwlb 0 0 rwlb rwlbb rbl12b rbl13b vdda vdda vdda vdda vdda 0 inibit_pair
xb0_7 lo hi 0 0 0 0 vdd rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
xb1_7 lo hi 0 0 0 0 vdd rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
xb2_7 lo hi 0 0 0 0 vdd rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
xb3_7 lo hi 0 0 0 0 vdd rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
xb4_7 lo hi 0 0 0 0 vdd rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
xb5_7 lo hi 0 0 0 0 vdd rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
xb6_7 lo hi 0 0 0 0 vdd rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
xb7_7 lo hi 0 0 0 0 vdd rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
xb8_7 lo hi 0 0 0 0 vdd rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
xb9_7 lo hi 0 0 0 0 vdd rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
xb10_7 lo hi 0 0 0 0 vdd rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
xb11_7 lo hi 0 0 0 0 vdd rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
xb12_7 lo hi 0 0 0 0 vdd rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
xb13_7 lo hi 0 0 0 0 vdd rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
xb14_7 lo hi 0 0 0 0 vdd rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
xb15_7 lo hi 0 0 0 rwlb rwlbb rbl14b rbl15b vdda vdda vdda vdda vdda 0 inibit_pair
.ic v(xb15_0.q0)={vdd} v(xb15_0.qb0)=0 v(xb15_0.q1)=0 v(xb15_0.qb1)={vdd}
.ic v(xb15_1.q0)={vdd} v(xb15_1.qb0)=0 v(xb15_1.q1)=0 v(xb15_1.qb1)={vdd}
.ic v(xb15_2.q0)={vdd} v(xb15_2.qb0)=0 v(xb15_2.q1)=0 v(xb15_2.qb1)={vdd}
.ic v(xb15_3.q0)={vdd} v(xb15_3.qb0)=0 v(xb15_3.q1)=0 v(xb15_3.qb1)={vdd}
.ic v(xb15_4.q0)={vdd} v(xb15_4.qb0)=0 v(xb15_4.q1)=0 v(xb15_4.qb1)={vdd}
.ic v(xb15_5.q0)={vdd} v(xb15_5.qb0)=0 v(xb15_5.q1)=0 v(xb15_5.qb1)={vdd}
.ic v(xb15_6.q0)={vdd} v(xb15_6.qb0)=0 v(xb15_6.q1)=0 v(xb15_6.qb1)={vdd}
.ic v(xb0_7.q0)=0 v(xb0_7.qb0)={vdd} v(xb0_7.q1)={vdd} v(xb0_7.qb1)=0
.ic v(xb1_7.q0)={vdd} v(xb1_7.qb0)=0 v(xb1_7.q1)=0 v(xb1_7.qb1)={vdd}
.ic v(xb2_7.q0)=0 v(xb2_7.qb0)={vdd} v(xb2_7.q1)={vdd} v(xb2_7.qb1)=0
.ic v(xb3_7.q0)={vdd} v(xb3_7.qb0)=0 v(xb3_7.q1)=0 v(xb3_7.qb1)={vdd}
.ic v(xb4_7.q0)=0 v(xb4_7.qb0)={vdd} v(xb4_7.q1)={vdd} v(xb4_7.qb1)=0
.ic v(xb5_7.q0)={vdd} v(xb5_7.qb0)=0 v(xb5_7.q1)=0 v(xb5_7.qb1)={vdd}
.ic v(xb6_7.q0)=0 v(xb6_7.qb0)={vdd} v(xb6_7.q1)={vdd} v(xb6_7.qb1)=0
.ic v(xb7_7.q0)={vdd} v(xb7_7.qb0)=0 v(xb7_7.q1)=0 v(xb7_7.qb1)={vdd}
.ic v(xb8_7.q0)=0 v(xb8_7.qb0)={vdd} v(xb8_7.q1)={vdd} v(xb8_7.qb1)=0
.ic v(xb9_7.q0)={vdd} v(xb9_7.qb0)=0 v(xb9_7.q1)=0 v(xb9_7.qb1)={vdd}
.ic v(xb10_7.q0)=0 v(xb10_7.qb0)={vdd} v(xb10_7.q1)={vdd} v(xb10_7.qb1)=0
.ic v(xb11_7.q0)={vdd} v(xb11_7.qb0)=0 v(xb11_7.q1)=0 v(xb11_7.qb1)={vdd}
.ic v(xb12_7.q0)=0 v(xb12_7.qb0)={vdd} v(xb12_7.q1)={vdd} v(xb12_7.qb1)=0
.ic v(xb13_7.q0)={vdd} v(xb13_7.qb0)=0 v(xb13_7.q1)=0 v(xb13_7.qb1)={vdd}
.ic v(xb14_7.q0)=0 v(xb14_7.qb0)={vdd} v(xb14_7.q1)={vdd} v(xb14_7.qb1)=0
.ic v(xb15_7.q0)={vdd} v(xb15_7.qb0)=0 v(xb15_7.q1)=0 v(xb15_7.qb1)={vdd}
.ic v(rbl15b)={vdd}
xtsb14b rbl14b lo hi dlb vdd 0 inibit_tsb
xtsb15b rbl15b hi hi dlb vdd 0 inibit_tsb
xdoutb dlb hi qb vdd 0 inibit_dout

* DATA LINE WIRING
* the wire between a bit's four buffers, as the macro level adds it
cdla dla 0 3.7f
cdlb dlb 0 3.7f

.tran 10p 12n 0 50p
.meas tran t_cell1 trig v(rwlba) val={vdd/2} fall=1 targ v(rbl15a) val={vdd/2} rise=1
.meas tran t_cell0 trig v(rwlbb) val={vdd/2} fall=1 targ v(rbl15b) val={vdd/2} fall=1
.end
