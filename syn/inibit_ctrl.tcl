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
# The latch enable and the input latches are hand-written cells (cells/), so
# their models are read for the ports alone and kept as black boxes.
yosys read_slang [file join $root rtl inibit_ctrl.sv] [file join $root rtl inibit_latchen.sv] \
    [file join $root rtl inibit_inlatch.sv] --top inibit_ctrl \
    --blackboxed-module inibit_latchen --blackboxed-module inibit_inlatch
yosys read_liberty -lib $liberty
yosys hierarchy -check -top inibit_ctrl

# GENERIC SYNTHESIS
yosys synth -top inibit_ctrl -flatten

# MAP TO KIT CELLS
# The lpflow cells are kept out because their power-gating cells need rails
# we do not have.
yosys dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
yosys opt_clean -purge

# TIES
# The reset flop's D is a constant 1, which OpenROAD cannot route as a net, so it comes
# from a kit tie cell.
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean

# INPUT PATH
# No kit latch may take an input: their high-Vt pull-ups miss the low phase at
# ss and 1.0 V.
yosys select -assert-count 1 t:inibit_latchen
yosys select -assert-count 12 t:inibit_inlatch
yosys select -assert-none t:sky130_fd_sc_hd__dl*

# CHECKS
yosys select -assert-none t:\$*
yosys check -assert
yosys stat -liberty $liberty

# OUTPUT
# The Verilog netlist is what the OpenROAD flow places and routes.
yosys write_json [file join $root build inibit_ctrl.json]
yosys write_verilog -noattr -noexpr [file join $root build inibit_ctrl.v]
