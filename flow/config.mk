# rx_digital (rtl/) through the stock OpenROAD flow (ORFS under $FLOW_HOME) on the ihp-sg13g2 platform.
# Read by $FLOW_HOME/Makefile as DESIGN_CONFIG (flow/Makefile passes it, out of tree: WORK_HOME is
# build/flow or the bench's folder). Paths count from this file, so the flow runs from any folder.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = rx_digital
export DESIGN_NICKNAME = rx_digital
export PLATFORM        = ihp-sg13g2

# The SystemVerilog as it is, through Yosys's built-in slang frontend.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# The same file under a name of the project's own: the flow unsets SDC_FILE before the clock tree, and
# flow/post_cts.tcl reads it again there.
export ILINK_SDC_FILE = $(FLOW_DIR)/constraint.sdc
# signoff's SDC helper (at_mean_arrival: port budgets from the registers' mean clock arrival), beside
# the installed signoff command; benches/flow.sh sets it the same way.
SIGNOFF_CMD := $(realpath $(shell command -v signoff))
export SIGNOFF_SDC_TCL ?= $(abspath $(dir $(SIGNOFF_CMD))/../sdc.tcl)
ifeq ($(wildcard $(SIGNOFF_SDC_TCL)),)
  $(error SIGNOFF_SDC_TCL ($(SIGNOFF_SDC_TCL)) is not signoff's SDC helper: is signoff on PATH?)
endif

# Both of the kit's outer corners (the platform's Liberty: slow 1.08 V 125 C, fast 1.32 V -40 C), so
# that repair sees setup at the slow corner and hold at the fast one. Synthesis maps on the slow
# library, the corner that sets the speed.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# Floorplan: the cells at half the core (at 8beda61: 104,600 um2 after synthesis on the slow library,
# 127,900 um2 and 8,869 cells routed, 812 flops).
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.62

# The platform's tracks miss the cells' grid (site 0.48 um wide, rows 3.78 um = 9 x 0.42 um): these
# tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and FastRoute's layer adjustment at 0.3
# (Metal2 0.5).
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The kit's fanout limit of 8 binds the clock tree too: leaves of at most 8 sinks, and buffers along
# the root every 100 um.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Repair: once, after the clock tree, in flow/post_cts.tcl instead of the stock step
# (SKIP_CTS_REPAIR_TIMING): the SDC is read again there with the tree built, so that the register port's
# and the outputs' budgets count from the registers' mean clock arrival before hold and setup are
# repaired (the stock repair_timing_helper: hold with 100 ps of margin, its misses at the fast corner;
# setup to zero, the slow corner). No repair after global routing: there the repair crashed (DRT-9419, an
# instance it had just inserted unknown to the pin access) after cycling for minutes at one WNS
# (docs/failures.md), so the hold margin covers the routed wires instead. A setup margin in this pass made
# the repair insert chains of buffers and end worse (0.15 ns, docs/failures.md). Then a second setup pass to
# ILINK_SETUP_MARGIN2 without the buffering move (routing moves near-zero paths by about 0.1 ns), and hold
# again (flow/post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl
export ILINK_SETUP_MARGIN2 = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT    = 100
export SKIP_INCREMENTAL_REPAIR = 1

# Fill without the platform's decap cells: only sg13g2_fill_1 and _2 (the kit's closing notes).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

