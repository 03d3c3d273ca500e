# ------------------------------------------------------------------
# corner_reports.tcl : paths at each Liberty corner after routing
# ------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# worst paths
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        report_checks -scenes $corner -path_delay $delay -group_path_count 1 \
            -format full_clock_expanded -fields {slew cap} -digits 4 \
            > $::env(REPORTS_DIR)/6_${check}_${corner}.rpt
    }
}

# clock pin of the clock gate
set gate_net [get_nets -of_objects [get_pins clock_gate/CLK]]
set channel  [open $::env(REPORTS_DIR)/6_clock_gate.rpt w]
puts $channel "cell [get_property [get_cells clock_gate] ref_name]"
puts $channel "net [get_full_name $gate_net]"
foreach pin [get_pins -of_objects $gate_net] {
    if {[get_property $pin direction] eq "output"} {
        set driver [get_cells -of_objects $pin]
        puts $channel "driver [get_full_name $pin] [get_property $driver ref_name]"
    }
}
foreach port [get_ports -quiet -of_objects $gate_net] {
    puts $channel "driver port [get_full_name $port]"
}
close $channel

# netlist for SPICE
# The stock 6_final.v leaves out every physical-only cell, decaps too, so a
# netlist with all cells and their supply pins is written beside it.
write_verilog -include_pwr_gnd $::env(RESULTS_DIR)/6_final_cells.v
