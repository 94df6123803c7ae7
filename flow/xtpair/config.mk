export DESIGN_NAME = xtpair
export DESIGN_NICKNAME = xtpair
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/xtpair.v
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export IO_CONSTRAINTS = $(FLOW_DIR)/io.tcl

export DIE_AREA = 0 0 120 60
export CORE_AREA = 10 10 110 50
export PLACE_DENSITY = 0.30
export OR_SEED = 11
export TNS_END_PERCENT = 100
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(FLOW_DIR)/place.tcl
export MAX_ROUTING_LAYER = met4
