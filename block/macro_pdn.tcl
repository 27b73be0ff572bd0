source $::env(SUPPLIES_TCL)
set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# RAILS
# The rows' met1 rails are the macro's supply pins, as a row cell's are.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met1}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
