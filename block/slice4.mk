export DESIGN_NAME = slice4
export PLATFORM = trz16
export TRENZA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
export PLATFORM_DIR = $(TRENZA_ROOT)/platform/trz16

# NETLIST
# The netlist is placed as written. trz16_buf_8 lets the repair steps run, but every instance and signal net is
# dont_touch and pin swaps, port buffers and buffer removal are off.
export SYNTH_NETLIST_FILES = $(TRENZA_ROOT)/block/slice4.v
export SDC_FILE = $(TRENZA_ROOT)/block/slice4.sdc
export PRE_SYNTH_TCL = $(TRENZA_ROOT)/block/keep.tcl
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

# The library has no antenna diode.
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
