# Sourced after the power grid: every instance and net stays as written from here on
# (design review R10). Not earlier, because global_connect skips dont_touch instances
# (ODB-0383) and would leave their supply pins open.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
