# Reads ODB with the Liberty files of LIBERTY_TT and LIBERTY_SS and the constraints of SDC, with SPEF where the
# block is routed and placement estimates where it is not, and writes REPORT.
set root [file normalize [file join [file dirname [info script]] ..]]
set report $::env(REPORT)
set scratch $report.part
file delete -force $scratch

# CORNERS
define_corners tt ss
foreach corner {tt ss} variable {LIBERTY_TT LIBERTY_SS} {
  foreach path $::env($variable) {
    read_liberty -corner $corner $path
  }
}
read_db $::env(ODB)
read_sdc $::env(SDC)
source $root/platform/trz16/setRC.tcl

# PARASITICS
# OpenRCX has one extraction corner for the kit's hd stack, so both Liberty corners take the same SPEF.
set routed [expr { [info exists ::env(SPEF)] && $::env(SPEF) ne "" }]
if { $routed } {
  read_spef -corner tt $::env(SPEF)
  read_spef -corner ss $::env(SPEF)
  set parasitics "SPEF $::env(SPEF)"
} else {
  estimate_parasitics -placement
  set parasitics "estimated from placement"
}

# REPORT
# Taps and fills, the cells with no signal pin, are counted apart from the logic.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]
set die [$block getDieArea]
array set area {logic 0.0 physical 0.0}
array set count {logic 0 physical 0}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set kind physical
  foreach mterm [$master getMTerms] {
    if { [$mterm getSigType] eq "SIGNAL" } {
      set kind logic
    }
  }
  set area($kind) [expr { $area($kind) + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
  incr count($kind)
}

set out [open $scratch w]
puts $out "$::env(DESIGN) from $::env(ODB), parasitics $parasitics"
puts $out [format "die %.2f x %.2f um, core %.1f um2" \
  [expr { [$die dx] / double($dbu) }] [expr { [$die dy] / double($dbu) }] $core_area]
puts $out [format "logic %d instances, %.1f um2, %.1f %% of the core" $count(logic) $area(logic) \
  [expr { 100 * $area(logic) / $core_area }]]
puts $out [format "taps and fills %d instances, %.1f um2" $count(physical) $area(physical)]
close $out
if { $routed } {
  utl::redirectFileAppendBegin $scratch
  report_wire_length -net * -detailed_route -summary
  utl::redirectFileEnd
}
foreach corner {tt ss} {
  report_checks -corner $corner -path_delay max -fields {input_pin slew cap} -digits 3 >> $scratch
}
file rename -force $scratch $report
