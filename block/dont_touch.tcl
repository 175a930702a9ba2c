# Sourced after the power grid: every instance and signal net stays as written from here on
# (design review R10). Not earlier, because global_connect skips dont_touch instances
# (ODB-0383) and would leave their supply pins open. The supply nets stay free, because the
# final global_connect skips dont_touch nets (ODB-0379) and would leave the fillers open.
set_dont_touch [get_cells *]
foreach net [[ord::get_db_block] getNets] {
  if { [lsearch -exact {POWER GROUND} [$net getSigType]] < 0 } {
    $net setDoNotTouch 1
  }
}
