export PLATFORM = asap7
export DESIGN_NAME = menhir_logic

export VERILOG_FILES = $(sort $(wildcard rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = flow/constraints.sdc

# the platform's half-adder map makes every counter ripple (860 ps for the 13-bit count at the slow
# corner, against a 550 ps count clock); without it abc maps yosys's parallel-prefix carries
export ADDER_MAP_FILE =

# synthesis at the slow corner, repair and timing at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export NUM_CORES = 1

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# a site of padding on each side leaves room at the pins: pin access then takes 14 s instead of
# 100 s, and the first routing pass leaves a sixth fewer violations
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 10
export SKIP_LAST_GASP = 1
export SKIP_REPORT_METRICS = 1

# routing, with the access points that global routing found
export MAX_ROUTING_LAYER = M7
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1

export POST_FINAL_REPORT_TCL = flow/slack.tcl
