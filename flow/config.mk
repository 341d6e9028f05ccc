export HUESTEER_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = decoder
export DESIGN_NICKNAME = decoder
export PLATFORM = ihp-sg13g2

# one thread, because global placement spins on every core for a block this small
export NUM_CORES = 1

export VERILOG_FILES = $(HUESTEER_ROOT)/rtl/decoder.sv
export SDC_FILE = $(HUESTEER_ROOT)/flow/decoder.sdc

# the stage module carries the delay match, so synthesis must not flatten it
export SYNTH_KEEP_MODULES = decoder_stage

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan
# The core is wider than the cells need, because the stock grid puts TopMetal2 straps 75.6 um apart
# and stops on a core narrower than about 54 um.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.60

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells, which are clean only when placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
