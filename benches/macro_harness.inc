* MACRO SUPPLIES
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}

* TESTBENCH SUPPLY
* The buffers and loads run from vddb to keep their current out of the macro's power figures.
vvddb vddb 0 {vdd}

* INPUT BUFFERS
xin_clk s_clk 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
xin_rstn s_rstn 0 0 vddb vddb rstn sky130_fd_sc_hd__buf_2
xin_cen s_cen 0 0 vddb vddb cen sky130_fd_sc_hd__buf_2
xin_wen s_wen 0 0 vddb vddb wen sky130_fd_sc_hd__buf_2
xin_a0 s_a0 0 0 vddb vddb a0 sky130_fd_sc_hd__buf_2
xin_a1 s_a1 0 0 vddb vddb a1 sky130_fd_sc_hd__buf_2
xin_a2 s_a2 0 0 vddb vddb a2 sky130_fd_sc_hd__buf_2
xin_a3 s_a3 0 0 vddb vddb a3 sky130_fd_sc_hd__buf_2
xin_a4 s_a4 0 0 vddb vddb a4 sky130_fd_sc_hd__buf_2
xin_a5 s_a5 0 0 vddb vddb a5 sky130_fd_sc_hd__buf_2
xin_d0 s_d0 0 0 vddb vddb d0 sky130_fd_sc_hd__buf_2
xin_d1 s_d1 0 0 vddb vddb d1 sky130_fd_sc_hd__buf_2
xin_d2 s_d2 0 0 vddb vddb d2 sky130_fd_sc_hd__buf_2
xin_d3 s_d3 0 0 vddb vddb d3 sky130_fd_sc_hd__buf_2

* MACRO
xdut clk rstn cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 q0 q1 q2 q3 vdd vdda 0 inibit_macro

* OUTPUT LOADS
xout_q0 q0 0 0 vddb vddb qload0 sky130_fd_sc_hd__buf_2
cload_q0 qload0 0 1f
cq0 q0 0 10f
xout_q1 q1 0 0 vddb vddb qload1 sky130_fd_sc_hd__buf_2
cload_q1 qload1 0 1f
cq1 q1 0 10f
xout_q2 q2 0 0 vddb vddb qload2 sky130_fd_sc_hd__buf_2
cload_q2 qload2 0 1f
cq2 q2 0 10f
xout_q3 q3 0 0 vddb vddb qload3 sky130_fd_sc_hd__buf_2
cload_q3 qload3 0 1f
cq3 q3 0 10f

* START STATE OF THE RAILS
* The decks start with uic, which skips an operating point that took minutes on this netlist, so the
* virtual rails start at VDDA with the cells rather than charging from 0 under them.
.ic v(xdut.xarray.vddm1_0)={vdd} v(xdut.xarray.vddm2_0)={vdd} v(xdut.xarray.vddm1_1)={vdd} v(xdut.xarray.vddm2_1)={vdd} v(xdut.xarray.vddm1_2)={vdd} v(xdut.xarray.vddm2_2)={vdd} v(xdut.xarray.vddm1_3)={vdd} v(xdut.xarray.vddm2_3)={vdd}
.ic v(xdut.xarray.vddm1_4)={vdd} v(xdut.xarray.vddm2_4)={vdd} v(xdut.xarray.vddm1_5)={vdd} v(xdut.xarray.vddm2_5)={vdd} v(xdut.xarray.vddm1_6)={vdd} v(xdut.xarray.vddm2_6)={vdd} v(xdut.xarray.vddm1_7)={vdd} v(xdut.xarray.vddm2_7)={vdd}
.ic v(xdut.xarray.vddm1_8)={vdd} v(xdut.xarray.vddm2_8)={vdd} v(xdut.xarray.vddm1_9)={vdd} v(xdut.xarray.vddm2_9)={vdd} v(xdut.xarray.vddm1_10)={vdd} v(xdut.xarray.vddm2_10)={vdd} v(xdut.xarray.vddm1_11)={vdd} v(xdut.xarray.vddm2_11)={vdd}
.ic v(xdut.xarray.vddm1_12)={vdd} v(xdut.xarray.vddm2_12)={vdd} v(xdut.xarray.vddm1_13)={vdd} v(xdut.xarray.vddm2_13)={vdd} v(xdut.xarray.vddm1_14)={vdd} v(xdut.xarray.vddm2_14)={vdd} v(xdut.xarray.vddm1_15)={vdd} v(xdut.xarray.vddm2_15)={vdd}
