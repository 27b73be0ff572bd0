# Every instance and signal net keeps its cell and its wiring through the flow. The signal nets are frozen
# before the supplies exist, which the flow must still extend. global_connect skips an instance that is
# dont_touch, so the supply pins are joined before the instances are frozen. The kit's hd cells have the
# same four supply pins as ours, so the trz16 platform's connections serve both blocks.
set_dont_touch [get_nets *]
source $::env(TRENZA_ROOT)/platform/trz16/global_connect.tcl
set_dont_touch [get_cells *]
