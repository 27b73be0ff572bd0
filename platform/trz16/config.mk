# The metal stack, rule decks and layer map are the kit's, read where they are installed.
$(if $(PDK_ROOT),,$(error PDK_ROOT is not set; the kit's layer map and KLayout technology lie under it))
export PROCESS = 130
export TRZ16_ROOT ?= $(abspath $(PLATFORM_DIR)/../..)
KIT_PLATFORM = $(FLOW_HOME)/platforms/sky130hd
KIT_KLAYOUT = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech

# TECHNOLOGY AND CELLS
# The flow reads SC_LEF as one file, and the site must be read before the cells that name it.
export TECH_LEF = $(KIT_PLATFORM)/lef/sky130_fd_sc_hd.tlef
export SC_LEF = $(TRZ16_ROOT)/lef/trz16_site.lef
export ADDITIONAL_LEFS += $(TRZ16_ROOT)/lef/trz16.lef
export GDS_FILES = $(wildcard $(TRZ16_ROOT)/build/gds/trz16_*.gds) $(ADDITIONAL_GDS)

# CORNERS
export CORNERS = tt ss
export TT_LIB_FILES = $(TRZ16_ROOT)/lib/trz16__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export SS_LIB_FILES = $(TRZ16_ROOT)/lib/trz16__ss_100C_1v60.lib
export LIB_FILES = $(TT_LIB_FILES) $(SS_LIB_FILES)

# BUFFER AND TIE CELLS
export DONT_USE_CELLS ?=
export MIN_BUF_CELL_AND_PORTS = trz16_buf_8 A X
export ABC_DRIVER_CELL = trz16_buf_8
export TIEHI_CELL_AND_PORT = trz16_tie_1 HI
export TIELO_CELL_AND_PORT = trz16_tie_1 LO

# FLOORPLAN
export PLACE_SITE = trz16
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = trz16_tap_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# PLACEMENT
export PLACE_DENSITY ?= 0.60

# ROUTING
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5

# FILL
export FILL_CELLS ?= trz16_fill_1

# EXTRACTION AND STREAM-OUT
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(KIT_KLAYOUT)/sky130A.lyt
export GDS_LAYER_MAP = $(KIT_KLAYOUT)/sky130A.map
export KLAYOUT_DRC_FILE = $(KIT_PLATFORM)/drc/sky130hd.lydrc

# SUPPLIES
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
