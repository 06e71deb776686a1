Gain-of-4 charge-transfer stage with an ideal amplifier of finite gain, static gain error
* The test writes amp_gain.param beside this deck and runs it with ngspice -b.
.include amp_gain.param
.param unit_cap = 1p
.param vin_dc = 0.2
.param stage_gain = 4

* input and non-overlapping phases
Vin in 0 dc {vin_dc}
Vp1 p1 0 pwl(0 1 1u 1 1.001u 0)
Vp2 p2 0 pwl(0 0 1.019u 0 1.02u 1)

* sampling and feedback capacitors, beta = 1/5
Cs bot x {4 * unit_cap}
Cf x out {unit_cap}

* phase 1: bottom plate to the input, summing node to ground, feedback capacitor reset
S1 bot in p1 0 sw
S2 x 0 p1 0 sw
S3 x out p1 0 sw

* phase 2: bottom plate to ground
S4 bot 0 p2 0 sw

* amplifier
Eamp out 0 0 x {amp_gain}

* Roff is raised to 1e15 so that leakage off the summing node stays below 1e-8 of the held charge
* during the transfer and cannot be mistaken for gain error.
.model sw sw vt=0.5 vh=0 ron=1 roff=1e15

.tran 1n 3u

* static error at the end of the transfer, and its drift over the last microsecond
.meas tran vout_mid find v(out) at=2u
.meas tran vout_end find v(out) at=3u
.meas tran static_error param='1 - abs(vout_end) / (stage_gain * vin_dc)'
.meas tran settle_drift param='abs(vout_end - vout_mid) / (stage_gain * vin_dc)'
.end
