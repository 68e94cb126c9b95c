# A spec block whose bound is no number
[[spec]]
name = "supply_sensitivity"
max = ten
unit = "%"
