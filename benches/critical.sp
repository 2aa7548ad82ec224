inibit critical: both values written and read on every word of row 15 and word column 3, whole macro
.param segment=1
.include ../cells/inibit_macro.spice
.include ../build/inibit_ctrl.spice
.include macro_harness.inc
.include ../tests/cases/critical.inc

* KLU runs the transient of this netlist about twice as fast as the default sparse solver. The
* trapezoidal method, a 2 ns step limit, device bypass, a looser truncation error factor and a relative
* tolerance of 2e-3 take a cycle to about half the time, with the same states at every cycle's check
* (runs/simulator_settings.md). Edges of Q move by up to a few hundred ps, which this deck does not time.
.option method=trap klu bypass=1 trtol=15 reltol=2e-3
.tran 5n {tstop} 0 2n uic

* The case file sets cell_nodes, the Q node of every cell.
.control
run
linearize $cell_nodes v(q0) v(q1) v(q2) v(q3)
set wr_singlescale
set wr_vecnames
wrdata states.txt $cell_nodes v(q0) v(q1) v(q2) v(q3)
* Without quit, ngspice -b runs the analysis a second time after the block.
quit
.endc
.end
