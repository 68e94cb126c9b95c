# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.0
temp = 27
res = "typical"
cap = "typical"
