[[cell]]
name = "nelvet__inv_1"
function = "!A"
inputs = ["A"]
outputs = ["Y"]
drive = 1
sites = 6

[[cell]]
name = "nelvet__th23_1"
function = ""
inputs = ["A", "B", "C"]
outputs = ["Y"]
drive = 1
threshold = 2
weights = {}
