export DESIGN_NAME = trz_slice4
export PLATFORM = sky130hd
export TRENZA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# CELLS
# The kit's sky130hd platform, with the trz source library added beside the kit's cells.
export ADDITIONAL_LEFS = $(TRENZA_ROOT)/lef/trz.lef
export ADDITIONAL_LIBS = $(TRENZA_ROOT)/lib/trz__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(wildcard $(TRENZA_ROOT)/build/gds/trz_*.gds)

# NETLIST
# The netlist is placed as written. The kit has buffers, so the repair steps run, but every instance and signal
# net is dont_touch and pin swaps, port buffers and buffer removal are off.
export SYNTH_NETLIST_FILES = $(TRENZA_ROOT)/block/trz_slice4.v
export SDC_FILE = $(TRENZA_ROOT)/block/trz_slice4.sdc
export PRE_SYNTH_TCL = $(TRENZA_ROOT)/block/keep.tcl
# The kit's hd cells have the same four supply pins as ours, so the trz16 platform's connections serve.
export SUPPLIES_TCL = $(TRENZA_ROOT)/platform/trz16/global_connect.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export SKIP_BUFFER_REMOVAL = 1
export SKIP_LAST_GASP = 1
export SKIP_VT_SWAP = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export GPL_TIMING_DRIVEN = 0

# Antenna diodes would be instances that the structural netlist does not hold.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# POWER GRID
# The kit's straps, 27.2 um apart, do not fit a core of 27 um. The trz16 grid has the same met1 followpins,
# 0.48 um every 5.44 um, and straps close enough for a slice.
export PDN_TCL = $(TRENZA_ROOT)/platform/trz16/pdn.tcl
