# a kind that no cell struct draws
[[cell]]
kind = "resistor"
name = "r1"
w_um = 1.0
