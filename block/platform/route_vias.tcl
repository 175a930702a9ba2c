# Sourced before global and detailed routing. The threshold gates run met2 along the row
# inside the cell, on tracks 0.68 um apart, and a pin between two of them only takes a via
# whose met2 lies along the row too. The router's first choice stands across it.
detailed_route_set_default_via M1M2_PR_M
