# Every instance and signal net keeps its cell and its wiring through the flow. The signal nets are frozen
# before the supplies exist, which the flow must still extend. global_connect skips an instance that is
# dont_touch, so the supply pins are joined before the instances are frozen, by the connections that the
# design's configuration names in SUPPLIES_TCL.
set_dont_touch [get_nets *]
source $::env(SUPPLIES_TCL)
set_dont_touch [get_cells *]
