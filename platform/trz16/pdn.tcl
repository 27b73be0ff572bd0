# GLOBAL CONNECTIONS
source [file join [file dirname [info script]] global_connect.tcl]
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ROW RAILS AND STRAPS
# The followpins lie on the template's 0.48 um met1 rails. The met4 straps fall every 30 sites
# and the met5 straps every 2 rows, so that a slice of 30 um still takes two of each.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {13.800} -offset {6.900}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {10.880} -offset {5.440}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
