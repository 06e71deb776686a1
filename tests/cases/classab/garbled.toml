# a design file cut off in the middle of a table
biquad = "design/sc_biquad.toml"
clock_mhz = 10.0
[gm_id
input = 10.0
