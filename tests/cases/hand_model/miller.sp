* two-stage amplifier, plain Miller compensation, small signal
.include params.inc

vin in 0 dc 0 ac 1

* first stage
g1 n1 0 in 0 {gm1}
r1 n1 0 {r1}
c1 n1 0 {c1}

* second stage
g2 out 0 n1 0 {gm2}
r2 out 0 {r2}
c2 out 0 {c2}
cc n1 out {cc}

* loop gain beta * A, taken open at the input transconductor because it draws no current
efb fb 0 out 0 {beta}

.control
pz in 0 out 0 vol pz
print all
ac dec 200 1m 100g
let mag = vdb(fb)
let phase = 180 / pi * cph(fb)
meas ac dc_gain_db find mag at=1m
meas ac unity_hz when mag=0 fall=last
meas ac unity_phase_deg find phase when mag=0 fall=last
meas ac w180_hz when phase=-180 cross=1
meas ac w180_mag_db find mag when phase=-180 cross=1
echo "result dc_gain_db $&dc_gain_db"
echo "result unity_hz $&unity_hz"
echo "result unity_phase_deg $&unity_phase_deg"
echo "result w180_mag_db $&w180_mag_db"
.endc
.end
