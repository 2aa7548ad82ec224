inibit standby: supply currents with every window closed, for all 0, all 1 and checkerboard, whole macro
.param pattern=1
.include ../cells/inibit_macro.spice
.include ../build/inibit_ctrl.spice
.include macro_harness.inc
.include ../tests/cases/standby.inc

* The case stops the clock low after the two reset cycles, so the last 50 ns hold leakage alone.
.csparam window_start={tstop - 50n}
.csparam window_end={tstop}
.csparam supply={vdd}
* KLU runs the transient of this netlist about twice as fast as the default sparse solver.
.option method=gear klu
.save i(vvdd) i(vvdda)
.tran 5n {tstop} 0 1n uic

.control
set wr_singlescale
set wr_vecnames
set worst_vdda = 0
set worst_total = 0

foreach pattern 1 2 3
  alterparam pattern=$pattern
  reset
  run

  * Each measure starts from an impossible value and keeps it if it finds nothing.
  let ivdda = 1
  let ivdd = 1
  let first_q = -1
  let second_q = -1
  meas tran ivdda avg i(vvdda) from=$&window_start to=$&window_end
  meas tran ivdd avg i(vvdd) from=$&window_start to=$&window_end
  meas tran first_q find v(xdut.xarray.xp0_0.q0) at=5n
  meas tran second_q find v(xdut.xarray.xp0_0.q1) at=5n
  if ivdda ge 0 or ivdd ge 0 or first_q lt -0.5 or second_q lt -0.5
    echo "Error: a measure of pattern $pattern found nothing"
    set failed
  end

  * cells (0, 0) and (0, 1) must start as the pattern says
  let code = (first_q gt supply / 2) + 2 * (second_q gt supply / 2)
  let code_expected = ($pattern eq 2) + 2 * ($pattern ge 2)
  if code ne code_expected
    echo "Error: the .ic of pattern $pattern did not take (cells (0, 0) and (0, 1) at $&first_q V and $&second_q V)"
    set failed
  end

  let vdda_na = -1e9 * ivdda
  let total_na = -1e9 * (ivdd + ivdda)
  echo "pattern $pattern: vdda $&vdda_na nA, vdd and vdda $&total_na nA"
  if vdda_na gt $worst_vdda
    set worst_vdda = "$&vdda_na"
  end
  if total_na gt $worst_total
    set worst_total = "$&total_na"
  end

  linearize $cell_nodes v(q0) v(q1) v(q2) v(q3)
  wrdata states{$pattern}.txt $cell_nodes v(q0) v(q1) v(q2) v(q3)
end

* FIGURES
if $?failed
  echo "Error: standby figures withheld after the errors above"
else
  let leak_na_per_bit = $worst_vdda / 256
  let macro_na = $worst_total
  print leak_na_per_bit macro_na
end
* Without quit, ngspice -b runs the analysis a second time after the block.
quit
.endc
.end
