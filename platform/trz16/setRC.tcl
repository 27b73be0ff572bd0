# The rows sit on the kit's hd metal stack, so its layer and via RC values serve unchanged.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
