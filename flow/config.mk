# iricol controller, stock flow settings

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = iricol_ctrl
export DESIGN_NICKNAME = iricol_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/iricol_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Column drivers as in the RTL
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_drivers.tcl

# Slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Registers stay dfrbpq_1, as in the project's own synthesis
export DONT_USE_CELLS += sg13g2_dfrbp_1 sg13g2_dfrbpq_2 sg13g2_sdfbbp_1 sg13g2_sdfrbp_1 sg13g2_sdfrbp_2 sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2

# No port buffers
# The inputs come from the chip's own logic beside the macro, and PRE_N, SAE and WDEN leave
# through the kit buffers that the RTL sizes for the columns. The 23 input buffers that the flow
# added otherwise raised the standby current at ff from 9.53 to 10.17 uA, over the 10 uA goal.
export DONT_BUFFER_PORTS = 1

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60

# Clock tree
# The SDC's output budgets move with the tree, so timing is repaired after it is read again.
# The flow unsets SDC_FILE before that step, so the path goes under a name of its own.
export CTRL_SDC = $(FLOW_DIR)/constraint.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# A buf_2 drives a leaf of eight flops. A tree of buf_4 cost 0.32 pJ more a read at tt and
# 0.48 uA more standby current at ff in the whole-circuit benches.
export CTS_BUF_LIST = sg13g2_buf_2

# Routing grid on the cells' pitch
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decaps, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
