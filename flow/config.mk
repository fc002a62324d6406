export DESIGN_NAME = allrail_chopctl
export DESIGN_NICKNAME = allrail_chopctl
export PLATFORM = ihp-sg13g2

export CHOPCTL_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export CHOPCTL_ROOT := $(abspath $(CHOPCTL_DIR)/..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(CHOPCTL_ROOT)/rtl/allrail_chopctl.sv
export SDC_FILE = $(CHOPCTL_DIR)/allrail_chopctl.sdc

export PDK_ROOT ?= /opt/pdk

# the kit's own liberty, in place of the platform's older copies
export KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export IO_CONSTRAINTS = $(CHOPCTL_DIR)/pins.tcl
export MAKE_TRACKS = $(CHOPCTL_DIR)/tracks.tcl

# clock tree and repair; the kit's fanout limit of 8 binds the tree too, so leaves are clustered
# by 8 at most and the root is buffered every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# the input and output delays count from the mean clock arrival, which exists only once the tree
# is built, so the flow's own repair after the tree is skipped and done again in the hook with the
# constraints read afresh; the flow has unset SDC_FILE by then, hence CHOPCTL_SDC
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CHOPCTL_DIR)/post_cts.tcl
export CHOPCTL_SDC = $(SDC_FILE)

# route
export FASTROUTE_TCL = $(CHOPCTL_DIR)/fastroute.tcl

# no decap cells: their Metal1 reaches into the row, and the flow fills only after detailed
# routing, where they could short the routes already there
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
