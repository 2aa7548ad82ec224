set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
if {![file isfile $liberty]} {
    error "inibit_ctrl: Liberty file not found: $liberty"
}

# READ
yosys read_slang [file join $root rtl inibit_ctrl.sv]
yosys read_liberty -lib $liberty
yosys hierarchy -check -top inibit_ctrl

# GENERIC SYNTHESIS
yosys synth -top inibit_ctrl -flatten

# MAP TO KIT CELLS
# The lpflow cells are kept out because the inputisolatch is otherwise picked
# for the plain latches and the power-gating cells need rails we do not have.
yosys dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys opt_clean -purge

# LATCH ENABLE DRIVE
# The NOR of CLK and the two windows opens all twelve latches. An x1 gate with
# high-Vt pull-ups takes about 12 ns to rise at ss and 1.1 V, so it is upsized;
# the assertion stops the build if synthesis ever maps it differently.
yosys chtype -map sky130_fd_sc_hd__nor3_1 sky130_fd_sc_hd__nor3_4 t:sky130_fd_sc_hd__nor3_1
yosys select -assert-count 1 t:sky130_fd_sc_hd__nor3_4

# CHECKS
yosys select -assert-none t:\$*
yosys check -assert
yosys stat -liberty $liberty

yosys write_json [file join $root build inibit_ctrl.json]
