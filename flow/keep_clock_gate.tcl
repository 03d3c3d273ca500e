# ------------------------------------------------------------------
# keep_clock_gate.tcl : hold the kit clock gate as instantiated
# ------------------------------------------------------------------

# Set after the grid is built, because global_connect skips an instance
# marked dont_touch and would leave the gate without its supply pins.
set_dont_touch [get_cells clock_gate]
