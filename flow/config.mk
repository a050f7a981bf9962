export DESIGN_NAME     = sinc3_decimator
export DESIGN_NICKNAME = decimator
export PLATFORM        = ihp-sg13g2

# ELKWAVE_ROOT, the project's root, comes from the make command line.
export VERILOG_FILES      = $(ELKWAVE_ROOT)/rtl/sinc3_decimator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ELKWAVE_ROOT)/flow/decimator.sdc

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(ELKWAVE_ROOT)/flow/tracks.tcl

# TIMING CORNERS
# The stock flow repairs one corner unless both are named.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING AND FILL
export FASTROUTE_TCL = $(ELKWAVE_ROOT)/flow/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
