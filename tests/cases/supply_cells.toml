# Logic cells for the supply bench tests
[[cell]]
name = "supply_buf"
function = "A"
inputs = ["A"]
outputs = ["Y"]
drive = 1

[[cell]]
name = "supply_xor2"
function = "A ^ B"
inputs = ["A", "B"]
outputs = ["Y"]
drive = 1
