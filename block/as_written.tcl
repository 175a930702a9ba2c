# Sourced before the floorplan, the resizer and the post-placement repair.
#
# The library has no buffer yet, and the resizer's repairs stop at once without one
# (RSZ-0022), although dont_touch leaves them nothing to change.
proc repair_design_helper { } {
  puts "repair_design skipped: the block is placed as written"
}
proc repair_timing_helper { args } {
  puts "repair_timing skipped: the block is placed as written"
}
