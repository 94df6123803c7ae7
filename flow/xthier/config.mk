export DESIGN_NAME = xthier
export DESIGN_NICKNAME = xthier
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/xthier.v
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export IO_CONSTRAINTS = $(FLOW_DIR)/io.tcl

# the modules are kept through synthesis and the netlist written from the final database
export SYNTH_HIERARCHICAL = 1
export SYNTH_KEEP_MODULES = rxa rxb
export OPENROAD_HIERARCHICAL = 1

export DIE_AREA = 0 0 90 70
export CORE_AREA = 10 10 80 60
export PLACE_DENSITY = 0.45
export OR_SEED = 17
export TNS_END_PERCENT = 100
export MAX_ROUTING_LAYER = met4

# clusters of at most three flops, so that the clock tree has unequal leaves and the flow balances them with dummy
# loads
export CTS_CLUSTER_SIZE = 3
export CTS_CLUSTER_DIAMETER = 20
