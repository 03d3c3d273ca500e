# ------------------------------------------------------------------
# config.mk : ORFS settings for the sequencer
# ------------------------------------------------------------------

export DESIGN_NAME     = domira_sequencer
export DESIGN_NICKNAME = domira_sequencer
export PLATFORM        = sky130hd

# ------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------

export VERILOG_FILES      = $(DOMIRA_ROOT)/rtl/domira_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DOMIRA_ROOT)/flow/constraint.sdc

# SDC_FILE is unset by the time the CTS hook runs, so the hooks read the
# constraints under this name.
export SEQUENCER_SDC      = $(DOMIRA_ROOT)/flow/constraint.sdc

# ------------------------------------------------------------------
# Liberty corners
# ------------------------------------------------------------------

KIT_LIB                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------

export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.28 54.4
export PLACE_DENSITY      = 0.40

# ------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------

export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DOMIRA_ROOT)/flow/post_cts.tcl
export POST_PDN_TCL           = $(DOMIRA_ROOT)/flow/keep_clock_gate.tcl
export POST_FINAL_REPORT_TCL  = $(DOMIRA_ROOT)/flow/corner_reports.tcl

# EN and POWER_GOOD gate the clock ahead of the clock gate, and the stock
# metrics then trace paths from them without end.
export SKIP_REPORT_METRICS    = 1
