# Sourced before clock tree synthesis. The block has no clock, and clock_tree_synthesis
# stops at once on a library with no clock buffer (RSZ-0110) before it finds that out.
# The guard refuses an SDC that defines a clock; no cell of the library has a clock pin.
if { [llength [all_clocks]] != 0 } {
  error "the SDC defines a clock, so clock tree synthesis can't be left out"
}
rename clock_tree_synthesis ""
proc clock_tree_synthesis { args } {
  puts "clock_tree_synthesis skipped: the block has no clock"
}
