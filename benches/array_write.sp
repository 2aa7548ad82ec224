inibit array_write: 1111 then 0000 written into the far word (15, 3) of the drawn array, every other cell held
.param segment=1
.include ../cells/inibit_array.spice
.include ../tests/cases/array_write.inc

* SUPPLIES
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vvddb vddb 0 {vdd}

* INPUT BUFFERS
* WWL crosses eight pairs, so it gets the larger buffer
xin_wren s_wren 0 0 vddb vddb wren sky130_fd_sc_hd__buf_2
xin_sel0 s_sel0 0 0 vddb vddb sel0 sky130_fd_sc_hd__buf_2
xin_sel1 s_sel1 0 0 vddb vddb sel1 sky130_fd_sc_hd__buf_2
xin_sel2 s_sel2 0 0 vddb vddb sel2 sky130_fd_sc_hd__buf_2
xin_sel3 s_sel3 0 0 vddb vddb sel3 sky130_fd_sc_hd__buf_2
xin_dq0 s_dq0 0 0 vddb vddb dq0 sky130_fd_sc_hd__buf_2
xin_dq1 s_dq1 0 0 vddb vddb dq1 sky130_fd_sc_hd__buf_2
xin_dq2 s_dq2 0 0 vddb vddb dq2 sky130_fd_sc_hd__buf_2
xin_dq3 s_dq3 0 0 vddb vddb dq3 sky130_fd_sc_hd__buf_2
xin_wwl0 s_wwl0 0 0 vddb vddb wwl0 sky130_fd_sc_hd__buf_4
xin_wwl1 s_wwl1 0 0 vddb vddb wwl1 sky130_fd_sc_hd__buf_4
xin_wwl2 s_wwl2 0 0 vddb vddb wwl2 sky130_fd_sc_hd__buf_4
xin_wwl3 s_wwl3 0 0 vddb vddb wwl3 sky130_fd_sc_hd__buf_4
xin_wwl4 s_wwl4 0 0 vddb vddb wwl4 sky130_fd_sc_hd__buf_4
xin_wwl5 s_wwl5 0 0 vddb vddb wwl5 sky130_fd_sc_hd__buf_4
xin_wwl6 s_wwl6 0 0 vddb vddb wwl6 sky130_fd_sc_hd__buf_4
xin_wwl7 s_wwl7 0 0 vddb vddb wwl7 sky130_fd_sc_hd__buf_4
xin_wwl8 s_wwl8 0 0 vddb vddb wwl8 sky130_fd_sc_hd__buf_4
xin_wwl9 s_wwl9 0 0 vddb vddb wwl9 sky130_fd_sc_hd__buf_4
xin_wwl10 s_wwl10 0 0 vddb vddb wwl10 sky130_fd_sc_hd__buf_4
xin_wwl11 s_wwl11 0 0 vddb vddb wwl11 sky130_fd_sc_hd__buf_4
xin_wwl12 s_wwl12 0 0 vddb vddb wwl12 sky130_fd_sc_hd__buf_4
xin_wwl13 s_wwl13 0 0 vddb vddb wwl13 sky130_fd_sc_hd__buf_4
xin_wwl14 s_wwl14 0 0 vddb vddb wwl14 sky130_fd_sc_hd__buf_4
xin_wwl15 s_wwl15 0 0 vddb vddb wwl15 sky130_fd_sc_hd__buf_4

* READ PORTS
* every read port off and RDEN low; the data lines are loaded by nothing but the buffers
vrwl rwl 0 0
vrwlb rwlb 0 {vdd}
vrden rden 0 0

* ARRAY
xdut wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb rwlb
+ sel0 sel1 sel2 sel3 wren rden dq0 dq1 dq2 dq3 dl0 dl1 dl2 dl3 vdd vdda 0 inibit_array

* START STATE OF THE RAILS
.ic v(xdut.vddm1_0)={vdd} v(xdut.vddm2_0)={vdd} v(xdut.vddm1_1)={vdd} v(xdut.vddm2_1)={vdd}
.ic v(xdut.vddm1_2)={vdd} v(xdut.vddm2_2)={vdd} v(xdut.vddm1_3)={vdd} v(xdut.vddm2_3)={vdd}
.ic v(xdut.vddm1_4)={vdd} v(xdut.vddm2_4)={vdd} v(xdut.vddm1_5)={vdd} v(xdut.vddm2_5)={vdd}
.ic v(xdut.vddm1_6)={vdd} v(xdut.vddm2_6)={vdd} v(xdut.vddm1_7)={vdd} v(xdut.vddm2_7)={vdd}
.ic v(xdut.vddm1_8)={vdd} v(xdut.vddm2_8)={vdd} v(xdut.vddm1_9)={vdd} v(xdut.vddm2_9)={vdd}
.ic v(xdut.vddm1_10)={vdd} v(xdut.vddm2_10)={vdd} v(xdut.vddm1_11)={vdd} v(xdut.vddm2_11)={vdd}
.ic v(xdut.vddm1_12)={vdd} v(xdut.vddm2_12)={vdd} v(xdut.vddm1_13)={vdd} v(xdut.vddm2_13)={vdd}
.ic v(xdut.vddm1_14)={vdd} v(xdut.vddm2_14)={vdd} v(xdut.vddm1_15)={vdd} v(xdut.vddm2_15)={vdd}

* The deck judges states at each check only, so it takes the pattern decks' settings (runs/simulator_settings.md).
.option method=trap klu bypass=1 trtol=15 reltol=2e-3
.tran 5n {tstop} 0 2n uic

.control
run
set wr_singlescale
set wr_vecnames
linearize $cell_nodes
wrdata states.txt $cell_nodes
quit
.endc
.end
