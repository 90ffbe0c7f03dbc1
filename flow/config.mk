project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
kit_lib := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = slicer_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(project)/rtl/slicer_cal.sv
export SDC_FILE = $(project)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(kit_lib)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(kit_lib)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Only inputs get port buffers. An output has 0.95 ns from the clk pin, of which the clock tree takes about
# 0.45 ns and clk-to-q 0.35 ns, so the flops drive the 10 fF pin loads directly.
export BUFFER_PORTS_ARGS = -inputs
export MAKE_TRACKS = $(project)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(project)/flow/fastroute.tcl

# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells left out, so the fill before detailed routing stays clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(project)/flow/corner_slack.tcl
