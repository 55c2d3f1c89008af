export PROCESS = ihp-sg13g2

# technology and cells
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/crow8_stdcell.lef
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/crow8_slow_1p08V_125C.lib
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/crow8_typ_1p20V_25C.lib
# the flow times the slow corner, which the block's constraints must meet
export LIB_FILES ?= $(SLOW_LIB_FILES)
export GDS_FILES = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# cells that the flow may insert
export PLACE_SITE = crow8Site
export TIEHI_CELL_AND_PORT = crow8_tie HI
export TIELO_CELL_AND_PORT = crow8_tie LO
export MIN_BUF_CELL_AND_PORTS = crow8_buf_1 A X
export ABC_DRIVER_CELL = crow8_buf_1
export ABC_LOAD_IN_FF = 3.0
export FILL_CELLS = crow8_fill_1 crow8_fill_2
export TAP_CELL_NAME = crow8_tap
export CTS_BUF_LIST = crow8_buf_1
export DONT_USE_CELLS =

# the library has no antenna diode
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export MAX_REPAIR_ANTENNAS_ITER_GRT =
export MAX_REPAIR_ANTENNAS_ITER_DRT =

# floorplan
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal2

# placement and routing
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5

# stream out and extraction
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export GDS_LAYER_MAP = $(PLATFORM_DIR)/sg13g2.map
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# supplies
export PWR_NETS_VOLTAGES = VDD 1.08
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
