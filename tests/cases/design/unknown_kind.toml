# a kind that no cell struct draws
[[cell]]
kind = "inductor"
name = "r1"
w_um = 1.0
