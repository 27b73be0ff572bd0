# Settings that both compressor macros share; each macro's own file sets DESIGN_NAME and DIE_AREA and includes this.
export PLATFORM = trz16
export TRENZA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export PLATFORM_DIR = $(TRENZA_ROOT)/platform/trz16

# NETLIST
# The netlist is placed as written. The repair steps run, but every instance and signal net is dont_touch and
# pin swaps, port buffers and buffer removal are off.
export SYNTH_NETLIST_FILES = $(TRENZA_ROOT)/block/$(DESIGN_NAME).v
export SDC_FILE = $(TRENZA_ROOT)/block/macro.sdc
export PRE_SYNTH_TCL = $(TRENZA_ROOT)/block/keep.tcl
export SUPPLIES_TCL = $(TRENZA_ROOT)/block/macro_supplies.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export SKIP_BUFFER_REMOVAL = 1
export SKIP_LAST_GASP = 1
export SKIP_VT_SWAP = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# FLOORPLAN AND PLACEMENT
# The core is exactly the macro's rows, and the tap step places every cell where the plan's rows say instead,
# since the netlist holds the taps.
export CORE_AREA = $(DIE_AREA)
export TAPCELL_TCL = $(TRENZA_ROOT)/block/$(DESIGN_NAME).place.tcl

# POWER
export PDN_TCL = $(TRENZA_ROOT)/block/macro_pdn.tcl
export PWR_NETS_VOLTAGES = VPWR 1.8
export GND_NETS_VOLTAGES = VGND 0.0

# ROUTING
# A core one or two rows high has too few global routing cells for the router's congestion estimate, so the
# global route may overflow and the detailed router resolves it.
export ROUTING_LAYER_ADJUSTMENT = 0.1
export GLOBAL_ROUTE_ARGS = -congestion_iterations 30 -allow_congestion -verbose
