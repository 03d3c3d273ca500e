# ------------------------------------------------------------------
# constraint.sdc : sequencer clock, ports and derate
# ------------------------------------------------------------------

current_design domira_sequencer

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------

set clock_period 31.25

create_clock -name sequencer_clock -period $clock_period [get_ports CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_1 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1    -pin X [get_ports {EN POWER_GOOD}]
set_load 0.005 [get_ports {BYPASS READY}]

# EN and POWER_GOOD are asynchronous to CLK. They clear every register and
# close the clock gate, and the two-flop synchroniser absorbs their release,
# so paths from them are false.
set_false_path -from [get_ports {EN POWER_GOOD}]

# BYPASS and READY drive analog switches and a pin buffer, never a flop of
# the clock domain, so they are left without an output delay.

# ------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
