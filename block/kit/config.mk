# ORFS configuration of kit_slice, the routing slice in the kit's cells
export DESIGN_NAME = kit_slice
export DESIGN_NICKNAME = kit_slice
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROOT)/block/kit_slice.v
export SDC_FILE = $(ROOT)/block/kit/kit_slice.sdc

export CORE_UTILIZATION ?= 70
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY ?= 0.8
export USE_FILL = 1

# the power plan and routing layers of block/flow.tcl
export PDN_TCL = $(ROOT)/block/kit/pdn.tcl
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5

# no steps that our flow lacks where ORFS lets them go: no port buffers,
# no tie fanout, no timing repair, and placement neither timing nor
# routability driven; repair_design after placement and the clock tree stay
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
