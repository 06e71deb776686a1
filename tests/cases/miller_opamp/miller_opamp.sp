* two-stage Miller op-amp of the lecture slides (section 9.1) and its benches
* Included by a top deck that sets the corner, the temperature and sizing.param.

.subckt miller_opamp inp inn out vdd vss bias
xq8 bias bias vdd vdd sg13_hv_pmos w={w_q8} l={l_q8} ng={ng_q8}
xq5 tail bias vdd vdd sg13_hv_pmos w={w_q5} l={l_q5} ng={ng_q5}
xq1 mirror inn tail vdd sg13_hv_pmos w={w_q1} l={l_q1} ng={ng_q1}
xq2 n1 inp tail vdd sg13_hv_pmos w={w_q2} l={l_q2} ng={ng_q2}
xq3 mirror mirror vss vss sg13_hv_nmos w={w_q3} l={l_q3} ng={ng_q3}
xq4 n1 mirror vss vss sg13_hv_nmos w={w_q4} l={l_q4} ng={ng_q4}
xq6 out n1 vss vss sg13_hv_nmos w={w_q6} l={l_q6} ng={ng_q6}
xq7 out bias vdd vdd sg13_hv_pmos w={w_q7} l={l_q7} ng={ng_q7}
cc n1 out {cc}
.ends

* open loop: the output returns to inn through 1 Tohm, and 1 F holds inn at AC ground
vdd_a vdd_a 0 {vdd}
iref_a bias_a 0 {iref}
vcm_a cm_a 0 {vcm}
vin_a inp_a cm_a dc 0 ac 1
xa inp_a inn_a out_a vdd_a 0 bias_a miller_opamp
rfb_a out_a inn_a 1e12
chold_a inn_a 0 1
cload_a out_a 0 {cload}

* unity-gain buffer stepped by 1 V around vcm, for the slew rate
vdd_b vdd_b 0 {vdd}
iref_b bias_b 0 {iref}
vin_b inp_b 0 pulse({vcm - 0.5} {vcm + 0.5} 100n 100p 100p 500n 1u)
xb inp_b out_b out_b vdd_b 0 bias_b miller_opamp
cload_b out_b 0 {cload}

.csparam vcm_level = {vcm}

.control
ac dec 50 0.1 10g
let gain = vdb(out_a)
let phase = 180 / pi * cph(out_a)
meas ac dc_gain_db find gain at=0.1
meas ac unity_gain_hz when gain=0 fall=last
meas ac unity_phase_deg find phase at=unity_gain_hz
let phase_margin_deg = 180 + unity_phase_deg
echo result dc_gain_db $&dc_gain_db
echo result unity_gain_hz $&unity_gain_hz
echo result phase_margin_deg $&phase_margin_deg
tran 0.1n 1.1u
let low_level = vcm_level - 0.3
let high_level = vcm_level + 0.3
meas tran rise_low when v(out_b)=low_level rise=1
meas tran rise_high when v(out_b)=high_level rise=1
meas tran fall_high when v(out_b)=high_level fall=1
meas tran fall_low when v(out_b)=low_level fall=1
let slew_rise_v_per_us = 0.6 / (rise_high - rise_low) * 1e-6
let slew_fall_v_per_us = 0.6 / (fall_low - fall_high) * 1e-6
echo result slew_rise_v_per_us $&slew_rise_v_per_us
echo result slew_fall_v_per_us $&slew_fall_v_per_us
.endc
