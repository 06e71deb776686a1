# every cell of this design is commented out

# [[cell]]
# kind = "mos"
# name = "mos_n"
# polarity = "n"
# w_um = 9.0
# l_um = 0.5
# fingers = 3
