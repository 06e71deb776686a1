# a schematic whose second instance places a cell that no entry draws
[[cell]]
kind = "mos"
name = "sw_n"
polarity = "n"
w_um = 5.0
l_um = 0.45
fingers = 1

[[cell]]
kind = "schematic"
name = "switches"
ports = ["a", "b", "en", "vss"]

[[cell.instance]]
name = "Xon"
cell = "sw_n"

[cell.instance.nets]
d = "a"
g = "en"
s = "b"
vss = "vss"

[[cell.instance]]
name = "Xoff"
cell = "sw_x"

[cell.instance.nets]
d = "a"
g = "vss"
s = "b"
vss = "vss"
