# OpenROAD flow settings of the training logic on asap7, read by flow/run.py

export PLATFORM = asap7
export DESIGN_NAME = akapam_logic
export DESIGN_NICKNAME = akapam_logic

export VERILOG_FILES = $(sort $(wildcard $(AKAPAM_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(AKAPAM_ROOT)/flow/constraint.sdc

# corners: synthesis on the slow library, repair and timing at slow and fast
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# The typical corner is timed only for the word timing file, after routing; repair never sees it.
export TYPICAL_LIB_FILES = $(TC_NLDM_LIB_FILES)

# floorplan and placement
# Outputs go unbuffered: the words' flops drive their ports directly, since a port buffer costs
# them about 40 ps of the 400 ps to the serializer at the slow corner.
export BUFFER_PORTS_ARGS = -inputs
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# Padding leaves free sites between neighbours, so that their pins' M1 and M2 access does not
# crowd, which would leave thousands of spacing violations to the router's first pass.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export PLACE_DENSITY_LB_ADDON = 0.05

# power grid
export PDN_TCL = $(AKAPAM_ROOT)/flow/pdn.tcl

# Smaller clusters than the default keep the clk_word tree short, since its latency counts
# against the words to the serializers.
export CTS_CLUSTER_SIZE = 30
export CTS_CLUSTER_DIAMETER = 25

# Timing repair in ps. Repair aims 25 ps above zero on its placement estimate, since routing
# takes some of it back.
export HOLD_SLACK_MARGIN = 15
export SETUP_SLACK_MARGIN = 25

# Repair after the clock tree runs in POST_CTS_TCL, once the SDC has been read again with the
# tree built. SDC_FILE is unset by then, so the path travels under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AKAPAM_ROOT)/flow/post_cts.tcl
export AKAPAM_SDC = $(AKAPAM_ROOT)/flow/constraint.sdc

# Reports the flow's rows do not use: each stage's metrics and the IR drop of the finished grid.
# run.py takes its cell count from its own timing runs.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
