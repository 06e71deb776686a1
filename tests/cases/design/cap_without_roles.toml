# a capacitor array must say what its two capacitors are
[[cell]]
kind = "cap_array"
name = "c1"
units = [16, 5]
unit_um = 5.8
