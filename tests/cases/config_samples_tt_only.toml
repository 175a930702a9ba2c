[[corner]]
name = "tt"
process = "tt"
vdd = 0.5
temp = 25

[[corner]]
name = "sf_n40"
process = "sf"
vdd = 0.5
temp = -40

[[spec]]
name = "v_up_mismatch"
figure = "hysteresis_inv_1.v_up_mv"
min = 50
max = 450
samples = 30

[[spec]]
name = "v_down_mismatch"
figure = "hysteresis_inv_1.v_down_mv"
min = 50
max = 450
samples = 30
corners = ["tt"]

[[spec]]
name = "hysteresis_mismatch"
figure = "hysteresis_inv_1.hysteresis_mv"
min = 50
samples = 30
corners = ["tt", "sf_n40"]

[[spec]]
name = "v_up"
figure = "hysteresis_inv_1.v_up_mv"
min = 50
max = 450
