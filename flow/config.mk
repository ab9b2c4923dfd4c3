# -----------------------------------------------------------------------------
# config.mk   Stock-flow settings for pll_ctrl on sky130hd
# -----------------------------------------------------------------------------
export PLL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PLL_RTL_DIR  := $(abspath $(PLL_FLOW_DIR)/../rtl)
export PLL_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME     = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
# The kit's full-adder cells ripple through the modulator's chained
# accumulators. Left to ABC, its adders come out about twice as fast.
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 7000
export VERILOG_FILES = $(addprefix $(PLL_RTL_DIR)/,clock_gate.sv sync2.sv reset_sync.sv div_count.sv regs.sv \
                         band_search.sv lock_detect.sv standby.sv seq.sv mash111.sv pll_ctrl.sv)
export SDC_FILE      = $(PLL_FLOW_DIR)/constraint.sdc
export PLL_SDC_FILE  = $(SDC_FILE)

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PLL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION ?= 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY    ?= 0.65

# Timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.05
export SKIP_LAST_GASP         = 1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PLL_FLOW_DIR)/post_cts.tcl

# Clock tree
# Left to itself, CTS builds the tree of clkbuf_16 alone, which drew 2.0 mW
# in lock. Built of clkbuf_8 and clkbuf_4, it draws about half of that.
export CTS_BUF_LIST         = sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__clkbuf_4
export CTS_CLUSTER_SIZE     = 30
export CTS_CLUSTER_DIAMETER = 80

# Routing
# Antennas within a margin of the ratio get jumpers after global routing, so
# that detailed routing finds none and is not run a second time.
export POST_GLOBAL_ROUTE_TCL = $(PLL_FLOW_DIR)/post_grt.tcl

# the flat netlist keeps the SDC's leaf pin names
export SYNTH_HIERARCHICAL = 0
