inibit read_access: write and read 1111 and 0000 at the far word (15, 3), whole macro
.param segment=1
.include ../cells/inibit_macro.spice
.include ../build/inibit_ctrl.spice
.include macro_harness.inc
.include ../tests/cases/read_access.inc

* KLU runs the transient of this netlist about twice as fast as the default sparse solver. The
* trapezoidal method and device bypass gave the access time of gear within the tolerance in
* runs/simulator_settings.md.
.option method=trap klu bypass=1
.tran 5n {tstop} 0 0.25n uic

* tacc.txt keeps every time point for the access time.
.control
run
set wr_singlescale
set wr_vecnames
wrdata tacc.txt v(clk) v(q0) v(q1) v(q2) v(q3)
linearize $cell_nodes v(q0) v(q1) v(q2) v(q3)
wrdata states.txt $cell_nodes v(q0) v(q1) v(q2) v(q3)
* Without quit, ngspice -b runs the analysis a second time after the block.
quit
.endc
.end
