# azflash_ctrl through the stock flow on ihp-sg13g2
AZFLASH_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
AZFLASH_ORFS := $(AZFLASH_ROOT)/flow/orfs

export DESIGN_NAME = azflash_ctrl
export PLATFORM    = ihp-sg13g2

# Place the netlist that the converter benches simulate, not a second synthesis of the RTL.
export VERILOG_FILES       = $(AZFLASH_ROOT)/rtl/azflash_ctrl.sv
export SYNTH_NETLIST_FILES = $(AZFLASH_ROOT)/build/ctrl/azflash_ctrl.v
export SDC_FILE            = $(AZFLASH_ORFS)/constraint.sdc
export AZFLASH_SDC         = $(SDC_FILE)

# repair at both timing corners, with the kit's own Liberty
LIBERTY_DIR            = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES   = $(LIBERTY_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES       = $(TYP_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(AZFLASH_ORFS)/tracks.tcl
export FASTROUTE_TCL    = $(AZFLASH_ORFS)/fastroute.tcl

# The phase stage keeps its cells and nets, and its outputs reach the ports unbuffered,
# as in the converter benches.
export PRE_FLOORPLAN_TCL = $(AZFLASH_ORFS)/keep.tcl
export BUFFER_PORTS_ARGS = -inputs

# Timing-driven placement stops when it would buffer a net that feeds the kept stage.
export GPL_TIMING_DRIVEN = 0

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired once the tree is built, against port budgets on the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(AZFLASH_ORFS)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
