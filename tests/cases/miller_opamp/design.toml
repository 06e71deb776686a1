# Two-stage Miller op-amp of the lecture slides (section 9.1) on thick-oxide devices,
# sized for 2 pF and 20 MHz at the typical corner.
load_pf = 2.0
unity_gain_mhz = 20.0
vdd = 3.3
vcm = 1.2
cc_ratio = 0.3
second_stage_ratio = 10.0
corner = "tt"
temp_c = 27

[gm_id]
input = 12.0
load = 12.0
source = 8.0

[l_um]
input = 1.0
load = 1.0
source = 1.0
