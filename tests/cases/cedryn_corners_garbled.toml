# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.0V
temp = 27
