# Cell entries that the bench must turn down
[[cell]]
name = "weights_list"
function = ""
inputs = ["A", "B", "C"]
outputs = ["Y"]
drive = 1
threshold = 2
weights = [1, 1, 1]

[[cell]]
name = "foreign_pin"
function = "A & C"
inputs = ["A", "B"]
outputs = ["Y"]
drive = 1

[[cell]]
name = "two_outputs"
function = "A"
inputs = ["A"]
outputs = ["Y", "Z"]
drive = 1
