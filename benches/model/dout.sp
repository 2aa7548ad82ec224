inibit model: output stage of bit 3 from DL3 to Q3, DL driven by the tristate buffer of column 15, with the bench's load on Q
.include @header
.include @netlist

* SUPPLIES
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}

* INPUTS
* RBL rises at 2 ns and falls at 16 ns, inside one read window
vs_rbl s_rbl 0 pwl(0 0 2n 0 2.2n {vdd} 16n {vdd} 16.2n 0)
xin_rbl s_rbl 0 0 vddb vddb rbl sky130_fd_sc_hd__buf_2
vs_hi s_hi 0 {vdd}
xin_hi s_hi 0 0 vddb vddb hi sky130_fd_sc_hd__buf_2
vs_lo s_lo 0 0
xin_lo s_lo 0 0 vddb vddb lo sky130_fd_sc_hd__buf_2

* DATA LINE 3
xtsb12 lo lo hi dl vdd 0 inibit_tsb
xtsb13 lo lo hi dl vdd 0 inibit_tsb
xtsb14 lo lo hi dl vdd 0 inibit_tsb
xtsb15 rbl hi hi dl vdd 0 inibit_tsb
xdout dl hi q vdd 0 inibit_dout

* OUTPUT LOAD
xout_q q 0 0 vddb vddb qload sky130_fd_sc_hd__buf_2
cload_q qload 0 1f
cq q 0 10f

* DATA LINE WIRING
* the wire between a bit's four buffers, as the macro level adds it
cdl dl 0 3.7f

.tran 10p 30n 0 50p
.meas tran t_out1 trig v(dl) val={vdd/2} rise=1 targ v(q) val={vdd/2} rise=1
.meas tran t_out0 trig v(dl) val={vdd/2} fall=1 targ v(q) val={vdd/2} fall=1
.end
