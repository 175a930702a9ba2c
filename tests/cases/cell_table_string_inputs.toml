[[cell]]
name = "nelvet__inv_1"
function = "!A"
inputs = "A"
outputs = ["Y"]
drive = 1
