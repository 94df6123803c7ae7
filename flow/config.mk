export DESIGN_NAME = xtblock
export DESIGN_NICKNAME = xtblock
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/xtblock.v
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export IO_CONSTRAINTS = $(FLOW_DIR)/io.tcl

export DIE_AREA = 0 0 220 120
export CORE_AREA = 10 10 210 110
export PLACE_DENSITY = 0.30
export OR_SEED = 7
export TNS_END_PERCENT = 100
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(FLOW_DIR)/place.tcl
export MAX_ROUTING_LAYER = met4
