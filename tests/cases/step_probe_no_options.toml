# Corners but no [spice] table
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.5
temp = 25
