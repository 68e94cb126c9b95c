# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.0
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 0.9
res = "high"
cap = "high"
