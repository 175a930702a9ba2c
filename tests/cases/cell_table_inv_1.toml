# INV_1 alone, for the Liberty cases that hold only INV_1

[[cell]]
name = "nelvet__inv_1"
function = "!A"
inputs = ["A"]
outputs = ["Y"]
drive = 1
sites = 6
