export DESIGN_NAME     = almgyr_ctrl
export DESIGN_NICKNAME = almgyr_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(ALMGYR_ROOT)/rtl/almgyr_ctrl.sv
export SDC_FILE           = $(ALMGYR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan wide enough for two TopMetal1 straps of the stock grid
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export PLACE_DENSITY = 0.60

# Repair at both Liberty corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cell grid and a layer adjustment of 0.3
export MAKE_TRACKS   = $(ALMGYR_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(ALMGYR_ROOT)/flow/fastroute.tcl

# Leave the ports unbuffered
# Each port buffer leaks about 10 nA at ff_hot in power-down, and the ports only reach the level shifters beside the block.
export DONT_BUFFER_PORTS = 1

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
