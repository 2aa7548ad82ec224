current_design inibit_ctrl

# CLOCK
# 25 MHz, the macro's only clock
set period 40.0
create_clock -name clk -period $period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# The testbenches drive every pin through a kit buf_2. Each output drives one
# predecoder or write driver input, or the window gate, over about 40 um of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# INPUTS
# A, D, CEN and WEN are valid from 10 ns before to 2 ns after CLK rise, so
# they arrive at most 30 ns and at least 2 ns after the rise before it.
set data_inputs [get_ports {A[*] D[*] CEN WEN}]
set_input_delay -clock clk -max [expr {$period - 10.0}] $data_inputs
set_input_delay -clock clk -min 2.0 $data_inputs

# OUTPUTS
# The latches' outputs must settle the predecoder's delay before CLK rise, because
# the window gate opens RDEN or WREN at the rise. The predecoder took at most 1.06 ns
# from A0 to a predecoded line with 20 fF on each line at ss, 1.28 V, -40 C, and 1.91 ns
# at ss, 1.1 V, 0 C (a one-off deck of cells/inibit_predec.spice, not committed), so
# it is given 3 ns. RD and WR get the same budget ahead of the window gate. Every
# output must also hold until CLK falls, which ends the window.
set predecode 3.0
set_output_delay -clock clk -max $predecode [all_outputs]
set_output_delay -clock clk -min [expr {-$period / 2}] [all_outputs]

# EXCEPTIONS
# RSTN is asynchronous. The datasheet keeps CEN high through the first CLK rise after
# release, so a flop that arms one fall late makes no wrong access.
set_false_path -from [get_ports RSTN]

# RDENF and WRENF are the far ends of the macro's own windows. They fall after CLK falls
# and only delay the latches' opening, which the transistor benches time. As clock gating
# inputs they would be checked against CLK, which the interlock breaks by design.
set_false_path -from [get_ports {RDENF WRENF}]
