# The kit's latch-up distance, as its own sky130hd platform places taps. The checkerboard
# puts a tap every 13.8 um (30 sites) in the first and last rows, so only cells of up to
# 29 sites fit there; inner rows have runs of 59 and 60 sites between taps.
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
