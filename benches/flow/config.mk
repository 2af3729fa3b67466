# ==========================================================================
# config.mk  ORFS settings for rx_logic on asap7
# ==========================================================================

FLOW_BENCH_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT   := $(abspath $(FLOW_BENCH_DIR)/../..)

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = rx_logic
export DESIGN_NICKNAME    = rx_logic
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_BENCH_DIR)/rx_logic.sdc

# --------------------------------------------------------------------------
# Libraries
# --------------------------------------------------------------------------

# With RVT or LVT cells the vote sum and the clock count step of the
# sequencer miss 1 GHz at the slow library, so the logic uses SLVT cells.
export ASAP7_USE_VT      ?= SLVT
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# --------------------------------------------------------------------------
# Synthesis
# --------------------------------------------------------------------------

# The platform's adder map builds every sum as a ripple of full-adder cells,
# which ABC cannot restructure, and the vote sum then misses the 824 ps
# clk1g cycle at the slow library. With the map left empty ABC builds the
# adders from gates. ABC would otherwise take its delay target from the
# first clock in the SDC (clk_ref), so the clk1g period is given instead.
export ADDER_MAP_FILE         :=
export ABC_CLOCK_PERIOD_IN_PS  = 824

# --------------------------------------------------------------------------
# Floorplan, repair, run
# --------------------------------------------------------------------------

export CORE_UTILIZATION   = 45
export PLACE_DENSITY      = 0.60
export HOLD_SLACK_MARGIN  = 5
export PRE_FLOORPLAN_TCL  = $(FLOW_BENCH_DIR)/keep_divider.tcl
export NUM_CORES         ?= 4
