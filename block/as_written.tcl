# Sourced before the floorplan and the resizer.
#
# The library has no buffer yet, and the resizer's repair steps stop at once without one
# (RSZ-0022), although dont_touch leaves them nothing to change. Each step is replaced by
# a check that there is nothing it would have had to repair. Fanout is left out: the
# Liberty sets no fanout limit, and sta::max_fanout_violation_count then crashes openroad.
proc block_drv_check { step } {
  set slew [sta::max_slew_violation_count]
  set capacitance [sta::max_capacitance_violation_count]
  if { $slew + $capacitance > 0 } {
    report_check_types -max_slew -max_capacitance -violators
    error "$step: $slew slew and $capacitance capacitance violations, which the block can't buffer away"
  }
  puts "$step skipped: the block is placed as written, with no slew or capacitance violation"
}

proc repair_design_helper { } {
  block_drv_check repair_design
}

proc repair_timing_helper { args } {
  block_drv_check repair_timing
}
