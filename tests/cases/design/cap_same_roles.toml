[[cell]]
kind = "cap_array"
name = "c1"
units = [16, 5]
roles = ["cint", "cint"]
unit_um = 5.8
