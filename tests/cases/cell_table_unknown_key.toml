[[cell]]
name = "nelvet__inv_1"
function = "!A"
inputs = ["A"]
outputs = ["Y"]
drive = 1
height = 2.38
