# A two-input threshold gate for the probe's deck test
[[cell]]
name = "th22"
function = ""
inputs = ["A", "B"]
outputs = ["Y"]
drive = 1
threshold = 2
weights = {}
