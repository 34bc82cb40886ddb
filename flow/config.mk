# ORFS design configuration of the wake-up sequencer
LONCAF_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = loncaf_seq
export DESIGN_NICKNAME = loncaf_seq
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(LONCAF_ROOT)/rtl/loncaf_seq.sv
export SDC_FILE = $(LONCAF_ROOT)/flow/loncaf_seq.sdc

# The kit has no 0 C view. At 1.6 V the cold ss view is slower than the hot
# one, so it bounds the slow end of 0 to 100 C, and the hot ff view gives the
# leakage at ff_hot.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.1

# A dummy load from the tree builder has an open output, on which the final
# report's worst-path image stops and leaves its window open.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load
