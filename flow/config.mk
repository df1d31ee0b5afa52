# instra_ctrl on ASAP7
export PLATFORM    = asap7
export DESIGN_NAME = instra_ctrl
export FLOW_HOME_PROJECT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# SystemVerilog through slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_HOME_PROJECT)/rtl/*.sv))
export SDC_FILE      = $(FLOW_HOME_PROJECT)/flow/constraint.sdc

# Synthesise at the slow corner and repair at slow and fast. A hold margin of 40 ps cost 480 more hold buffers and
# 4 more CPU-minutes than 20 ps.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# Floorplan for about 3,500 cells, 500 of them ties for the flops' unused set pins
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Run on one thread, and bound setup repair to the worst 5 % of failing endpoints without the last gasp
export NUM_CORES = 1
export SKIP_LAST_GASP = 1
export TNS_END_PERCENT = 5

# Reuse the global router's pin access in detailed routing, which saves 2 CPU-minutes
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1

# Skip the IR drop analysis of the final report, since the bench reports power itself
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
