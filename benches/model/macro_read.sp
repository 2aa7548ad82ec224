inibit model: transistor read access at the far word (15, 3), whole macro, each read swinging the bitline fully
.include @header
.include @netlist
.include @levels
.include @root/build/inibit_ctrl.spice
.include @root/benches/macro_harness.inc
.include @root/tests/cases/model_read.inc

.save v(xdut.rden) v(xdut.rwl15) v(xdut.rwlb15) v(xdut.xarray.rbl15) v(xdut.dl3)
* device bypass as read_access takes it (runs/simulator_settings.md)
.option method=trap klu bypass=1
.tran 5n {tstop} 0 0.25n uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata macro_read.txt v(clk) v(q0) v(q1) v(q2) v(q3)
wrdata macro_path.txt v(clk) v(xdut.rden) v(xdut.rwlb15) v(xdut.xarray.rbl15) v(xdut.dl3) v(q3)
linearize $cell_nodes v(q0) v(q1) v(q2) v(q3)
wrdata states.txt $cell_nodes v(q0) v(q1) v(q2) v(q3)
* Without quit, ngspice -b runs the analysis a second time after the block.
quit
.endc
.end
