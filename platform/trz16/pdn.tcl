# GLOBAL CONNECTIONS
source $::env(PLATFORM_DIR)/global_connect.tcl
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# ROW RAILS AND STRAPS
# The followpins lie on the template's 0.48 um met1 rails. The met4 straps fall every 60 sites
# and the met5 straps every 5 rows.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.600} -offset {13.800}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch {27.200} -offset {13.600}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
