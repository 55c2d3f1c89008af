project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = crow8_rows
export PLATFORM = crow8
export PLATFORM_DIR = $(project)/build/platform/crow8

# the netlist is already mapped to crow8 cells, so synthesis only copies it
export SYNTH_NETLIST_FILES = $(project)/block/crow8_rows.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(project)/block/crow8_rows.sdc

# 84 sites by 9 rows, the core origin on the 0.48 x 3.36 grid
export DIE_AREA = 0 0 49.92 43.68
export CORE_AREA = 4.80 6.72 45.12 36.96
export PLACE_DENSITY = 0.45

# the block keeps its netlist as written: no step may add, remove or resize a cell
export POST_SYNTH_TCL = $(project)/block/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
