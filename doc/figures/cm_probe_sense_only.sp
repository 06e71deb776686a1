* classab_opamp common-mode loop broken between the outputs and the sense inputs only, tt, 3.3 V, 27 C
* Run in a folder that holds the kit's .spiceinit, classab_opamp.spice and biquad_networks.spice from
* praxsize emit, with PDK=ihp-sg13g2. The network net_second_hold stays on the outputs, so the input
* common-mode path through it is left closed; compare the phase at 100 kHz with the loop bench's.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include classab_opamp.spice
.include biquad_networks.spice
.param vdd=3.3 cload=1e-12

vsup vdd 0 {vdd}
vref vcm 0 {vdd/2}
ven en 0 {vdd}
vpd pd 0 0
iref vdd ibias 10u
xdut inp inn outp outn senp senn vcm ibias en pd vdd 0 classab_opamp
cloadp outp 0 {cload}
cloadn outn 0 {cload}
xnp outp inn vcm net_second_hold
xnn outn inp vcm net_second_hold

* common-mode probe from each output to its sense input
vcp outp senp dc 0 ac 0
vcn outn senn dc 0 ac 0
icp 0 outp dc 0 ac 0
icn 0 outn dc 0 ac 0
.nodeset v(inp)={vdd/2} v(inn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
alter vcp acmag = 1
alter vcn acmag = 1
ac dec 10 100k 2g
let v1 = (v(outp) + v(outn)) / 2
let i1 = (i(vcp) + i(vcn)) / 2
alter vcp acmag = 0
alter vcn acmag = 0
alter icp acmag = 1
alter icn acmag = 1
ac dec 10 100k 2g
let v2 = (v(outp) + v(outn)) / 2
let i2 = (i(vcp) + i(vcn)) / 2
let t = -1 / (1 - 1 / (2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2))
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac unity when mag=0 fall=last
meas ac phase find ph when mag=0 fall=last
let low_gain = mag[0]
let low_phase = ph[0]
echo "result low_gain_db $&low_gain"
echo "result low_phase_deg $&low_phase"
echo "result unity_hz $&unity"
echo "result phase_at_unity_deg $&phase"
.endc
.end
