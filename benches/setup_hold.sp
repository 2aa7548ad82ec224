inibit setup and hold: every input valid only from 10 ns before to 2 ns after CLK rise, inverted outside, whole macro
.param segment=1
.include ../cells/inibit_macro.spice
.include ../build/inibit_ctrl_routed.spice
.include macro_harness.inc
.include ../tests/cases/setup_hold.inc

* KLU runs the transient of this netlist about twice as fast as the default sparse solver. The
* trapezoidal method, a 2 ns step limit and device bypass took a cycle from 8.3 s to about 5 s
* against gear and 1 ns, with the same sampled states (runs/simulator_settings.md).
* It judges states at each check only, so it takes the pattern decks' tolerances (runs/simulator_settings.md).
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
