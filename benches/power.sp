inibit power: seeded random reads and writes at 25 MHz, whole macro
.param segment=1
.include ../cells/inibit_macro.spice
.include ../build/inibit_ctrl.spice
.include macro_harness.inc
.include ../tests/cases/power.inc

* KLU runs the transient of this netlist about twice as fast as the default sparse solver. The
* trapezoidal method with device bypass and a 2 ns step limit takes 40% less time than gear at 1 ns and
* reads 1.5% more power, with the same states (runs/simulator_settings.md).
.option method=trap klu bypass=1
.save i(vvdd) i(vvdda)
.tran 5n {tstop} 0 2n uic

* POWER
* A source that delivers current reports it as negative.
.meas tran ivdd avg i(vvdd) from=100n to={tstop}
.meas tran ivdda avg i(vvdda) from=100n to={tstop}
.meas tran power_uw param='-1e6 * vdd * (ivdd + ivdda)'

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
