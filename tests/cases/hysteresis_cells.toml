# Logic cells for the hysteresis and swing bench tests
[[cell]]
name = "th22"
function = ""
inputs = ["A", "B"]
outputs = ["Y"]
drive = 1
threshold = 2
weights = {}

[[cell]]
name = "th23w2"
function = ""
inputs = ["A", "B", "C"]
outputs = ["Y"]
drive = 1
threshold = 2
weights = { A = 2 }

[[cell]]
name = "th12"
function = "A | B"
inputs = ["A", "B"]
outputs = ["Y"]
drive = 1
