inibit model: window gate from the CLK pin to RDEN and the far row driver, with every load of RDEN and row 15
.include @header
.include @netlist
.include @root/build/inibit_ctrl.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vvddb vddb 0 {vdd}

* INPUTS
vs_clk s_clk 0 pwl(0 0 2n 0 2.2n {vdd})
xin_clk s_clk 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
vs_hi s_hi 0 {vdd}
xin_hi s_hi 0 0 vddb vddb hi sky130_fd_sc_hd__buf_2
vs_lo s_lo 0 0
xin_lo s_lo 0 0 vddb vddb lo sky130_fd_sc_hd__buf_2

* CONTROLLER AND WINDOW GATE
* RD is held high, as the latched flag stands before the rise of a read. The controller is here
* as the rest of the load on the CLK pin and on RDEN.
xctrl clk hi lo hi hi hi hi hi hi hi lo lo lo lo rden wren aq0 aq1 aq2 aq3 aq4 aq5 dq0 dq1 dq2 dq3 rdq wrq vdd 0 inibit_ctrl
xwin clk hi lo hi rden wren vdd 0 inibit_wingate

* ROW DRIVERS
* predecoded lines of row 15
xrow0 lo lo rden wren rwl0 rwlb0 wwl0 vdd 0 inibit_rowdrv
xrow1 lo lo rden wren rwl1 rwlb1 wwl1 vdd 0 inibit_rowdrv
xrow2 lo lo rden wren rwl2 rwlb2 wwl2 vdd 0 inibit_rowdrv
xrow3 hi lo rden wren rwl3 rwlb3 wwl3 vdd 0 inibit_rowdrv
xrow4 lo lo rden wren rwl4 rwlb4 wwl4 vdd 0 inibit_rowdrv
xrow5 lo lo rden wren rwl5 rwlb5 wwl5 vdd 0 inibit_rowdrv
xrow6 lo lo rden wren rwl6 rwlb6 wwl6 vdd 0 inibit_rowdrv
xrow7 hi lo rden wren rwl7 rwlb7 wwl7 vdd 0 inibit_rowdrv
xrow8 lo lo rden wren rwl8 rwlb8 wwl8 vdd 0 inibit_rowdrv
xrow9 lo lo rden wren rwl9 rwlb9 wwl9 vdd 0 inibit_rowdrv
xrow10 lo lo rden wren rwl10 rwlb10 wwl10 vdd 0 inibit_rowdrv
xrow11 hi lo rden wren rwl11 rwlb11 wwl11 vdd 0 inibit_rowdrv
xrow12 lo hi rden wren rwl12 rwlb12 wwl12 vdd 0 inibit_rowdrv
xrow13 lo hi rden wren rwl13 rwlb13 wwl13 vdd 0 inibit_rowdrv
xrow14 lo hi rden wren rwl14 rwlb14 wwl14 vdd 0 inibit_rowdrv
xrow15 hi hi rden wren rwl15 rwlb15 wwl15 vdd 0 inibit_rowdrv

* TRISTATE BUFFERS
* word column 3 selected
xtsb0 lo lo rden dl0 vdd 0 inibit_tsb
xtsb1 lo lo rden dl0 vdd 0 inibit_tsb
xtsb2 lo lo rden dl0 vdd 0 inibit_tsb
xtsb3 lo hi rden dl0 vdd 0 inibit_tsb
xtsb4 lo lo rden dl1 vdd 0 inibit_tsb
xtsb5 lo lo rden dl1 vdd 0 inibit_tsb
xtsb6 lo lo rden dl1 vdd 0 inibit_tsb
xtsb7 lo hi rden dl1 vdd 0 inibit_tsb
xtsb8 lo lo rden dl2 vdd 0 inibit_tsb
xtsb9 lo lo rden dl2 vdd 0 inibit_tsb
xtsb10 lo lo rden dl2 vdd 0 inibit_tsb
xtsb11 lo hi rden dl2 vdd 0 inibit_tsb
xtsb12 lo lo rden dl3 vdd 0 inibit_tsb
xtsb13 lo lo rden dl3 vdd 0 inibit_tsb
xtsb14 lo lo rden dl3 vdd 0 inibit_tsb
xtsb15 lo hi rden dl3 vdd 0 inibit_tsb

* ROW 15
* write window closed, column wordlines low and every virtual rail at VDDA, as between writes
xp15_0 lo hi wwl15 0 0 rwl15 rwlb15 rbl0 rbl1 vdda vdda vdda vdda vdda 0 inibit_pair
xp15_1 lo hi wwl15 0 0 rwl15 rwlb15 rbl2 rbl3 vdda vdda vdda vdda vdda 0 inibit_pair
xp15_2 lo hi wwl15 0 0 rwl15 rwlb15 rbl4 rbl5 vdda vdda vdda vdda vdda 0 inibit_pair
xp15_3 lo hi wwl15 0 0 rwl15 rwlb15 rbl6 rbl7 vdda vdda vdda vdda vdda 0 inibit_pair
xp15_4 lo hi wwl15 0 0 rwl15 rwlb15 rbl8 rbl9 vdda vdda vdda vdda vdda 0 inibit_pair
xp15_5 lo hi wwl15 0 0 rwl15 rwlb15 rbl10 rbl11 vdda vdda vdda vdda vdda 0 inibit_pair
xp15_6 lo hi wwl15 0 0 rwl15 rwlb15 rbl12 rbl13 vdda vdda vdda vdda vdda 0 inibit_pair
xp15_7 lo hi wwl15 0 0 rwl15 rwlb15 rbl14 rbl15 vdda vdda vdda vdda vdda 0 inibit_pair
.ic v(xp15_0.q0)={vdd} v(xp15_0.qb0)=0 v(xp15_0.q1)=0 v(xp15_0.qb1)={vdd}
.ic v(xp15_1.q0)={vdd} v(xp15_1.qb0)=0 v(xp15_1.q1)=0 v(xp15_1.qb1)={vdd}
.ic v(xp15_2.q0)={vdd} v(xp15_2.qb0)=0 v(xp15_2.q1)=0 v(xp15_2.qb1)={vdd}
.ic v(xp15_3.q0)={vdd} v(xp15_3.qb0)=0 v(xp15_3.q1)=0 v(xp15_3.qb1)={vdd}
.ic v(xp15_4.q0)={vdd} v(xp15_4.qb0)=0 v(xp15_4.q1)=0 v(xp15_4.qb1)={vdd}
.ic v(xp15_5.q0)={vdd} v(xp15_5.qb0)=0 v(xp15_5.q1)=0 v(xp15_5.qb1)={vdd}
.ic v(xp15_6.q0)={vdd} v(xp15_6.qb0)=0 v(xp15_6.q1)=0 v(xp15_6.qb1)={vdd}
.ic v(xp15_7.q0)={vdd} v(xp15_7.qb0)=0 v(xp15_7.q1)=0 v(xp15_7.qb1)={vdd}

* DATA LINE WIRING
* the wire between a bit's four buffers, as the macro level adds it
cdl0 dl0 0 3.7f
cdl1 dl1 0 3.7f
cdl2 dl2 0 3.7f
cdl3 dl3 0 3.7f

.tran 10p 8n 0 50p
.meas tran t_window trig v(clk) val={vdd/2} rise=1 targ v(rden) val={vdd/2} rise=1
* RWLB falls one stage before RWL rises and opens the read ports' pMOS first, so the row ends at RWLB
.meas tran t_row trig v(rden) val={vdd/2} rise=1 targ v(rwlb15) val={vdd/2} fall=1
.meas tran t_row_rwl trig v(rden) val={vdd/2} rise=1 targ v(rwl15) val={vdd/2} rise=1
.end
