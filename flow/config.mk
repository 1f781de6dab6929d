# pll_logic on asap7

export PLATFORM = asap7

# Use the super-low threshold cells
# The TDC code has half a period of fb into the filter and the tracking, and at the slow corner
# the regular cells leave no margin on that path.
export ASAP7_USE_VT = SLVT
export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = pll_logic

# Read the RTL through slang
export FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)pll_logic.sdc

# Map adders as parallel-prefix trees
# The platform's adder map chains full-adder cells, and a 26-bit chain takes about 0.7 ns at the
# slow corner. Without it the stock flow's synthesis builds each adder as a Kogge-Stone carry
# tree (its default extra map, platforms/common/lcu_kogge_stone.v), which ABC then maps for delay.
export ADDER_MAP_FILE =

# Keep every operator where the RTL puts it
# yosys's resource sharing merges sums whose results are never used at the same edge into one
# sum behind a multiplexer. The filter and the tracking work out one update for every count of
# the TDC code, and shared, those sums would come after the code instead of before it.
export SYNTH_ARGS = -noshare

# Synthesise at the slow corner, repair and time at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Place for wire length only
# At 45% utilisation, timing-driven placement took about 50 s more and gained 0.3 ns of
# slack at the slow corner, on a path that misses by more than 3 ns.
export GPL_TIMING_DRIVEN = 0

# Repair
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20
export SKIP_LAST_GASP = 1

# Repair the worst path only
# The filter's paths miss the slow corner by several ns. Repairing every failing endpoint then
# took minutes in floorplan alone for a few ps an iteration, and the rows read the worst slack.
export TNS_END_PERCENT = 0

# Report each corner
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_report.tcl
