* classab_opamp open loop at ff, 3.6 V, -40 C, times the highest feedback factor
* Run in a folder that holds the kit's .spiceinit, classab_opamp.spice from praxsize emit and loop.param
* (cload = the sizing report's load_bcs_pf, beta = its feedback_high).
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.include classab_opamp.spice
.include loop.param
vsup vdd 0 3.6
vref vcm 0 1.8
iref vdd ibias 10u
ven en 0 3.6
vpd pd 0 0
bservo error 0 v = - (v(outp) - v(outn))
lservo error drive 1e9
vac acin 0 dc 0 ac 1
cac drive acin 1e6
einp inp vcm drive 0 0.5
einn inn vcm drive 0 -0.5
xdut inp inn outp outn outp outn vcm ibias en pd vdd 0 classab_opamp
cloadp outp 0 {cload}
cloadn outn 0 {cload}
.csparam feedback = {beta}
.control
set num_threads=1
ac dec 40 1 10g
let loop = feedback * (v(outp) - v(outn))
let mag = db(loop)
let ph = 180 / pi * cph(loop)
meas ac unity when mag=0 fall=last
meas ac phase find ph when mag=0 fall=last
let pm = 180 + phase
echo "result unity_hz $&unity"
echo "result pm_deg $&pm"
.endc
.end
