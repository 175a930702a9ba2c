# A corner on a kit that is not installed
[[corner]]
name = "nokit"
process = "nokit"
vdd = 0.5
temp = 25

[spice]
options = "gmin=1e-15 method=gear"
