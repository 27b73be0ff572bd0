# The floorplan and resize steps call repair_timing and repair_design without a switch to skip them,
# and both refuse a library that has no buffer. Every instance and net is dont_touch, so both only say so.
proc repair_timing_helper { args } {
  puts "slice4: repair_timing skipped, every instance and net is dont_touch"
}

proc repair_design_helper { } {
  puts "slice4: repair_design skipped, every instance and net is dont_touch"
}

# slice4 has no clock net, and clock_tree_synthesis refuses a library without buffers before it looks.
proc clock_tree_synthesis { args } {
  puts "slice4: no clock tree, the block has no clock net"
}
