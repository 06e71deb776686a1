* classab_opamp differential loop opened at its input, net_second_hold, tt, 3.3 V, 27 C
* Run in a folder that holds the kit's .spiceinit, classab_opamp.spice and biquad_networks.spice
* from praxsize emit, with PDK=ihp-sg13g2. A second method beside the Tian probes of benches/loop.sp:
* the loop is cut between each virtual ground and the amplifier input. An inductor keeps the DC
* path through the cut and a capacitor brings the AC drive in after it. A replica amplifier with en
* low (outputs held at vcm, input pairs still biased) loads the virtual grounds as the amplifier
* input does in the closed loop. Writes the loop gain to loop_open.data for pole_fit.py.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include classab_opamp.spice
.include biquad_networks.spice
.param vdd=3.3 cload=1p

vsup vdd 0 {vdd}
vref vcm 0 {vdd/2}
ven en 0 {vdd}
voff off 0 0
vpd pd 0 0

* amplifier under test; feedback goes outp -> inn and outn -> inp
iref vdd ibias 10u
xdut inp inn outp outn outp outn vcm ibias en pd vdd 0 classab_opamp
cloadp outp 0 {cload}
cloadn outn 0 {cload}
xnetp outp vgn vcm net_second_hold
xnetn outn vgp vcm net_second_hold

* the cut: DC through the inductors, AC drive in antiphase through the capacitors
lcutp vgp inp 1e6
lcutn vgn inn 1e6
cdrivep inp drivep 1
cdriven inn driven 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180

* replica load on the virtual grounds
irep vdd ibias_rep 10u
xrep vgp vgn rep_p rep_n rep_p rep_n vcm ibias_rep off pd vdd 0 classab_opamp
crepp rep_p 0 {cload}
crepn rep_n 0 {cload}

.nodeset v(inp)={vdd/2} v(inn)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(rep_p)={vdd/2} v(rep_n)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 40 10k 3g
* positive at low frequency for a negative-feedback loop
let t = -(v(vgp) - v(vgn)) / (v(inp) - v(inn))
let mag = db(t)
let ph = 180 / pi * cph(t)
meas ac unity when mag=0 fall=last
meas ac phase find ph when mag=0 fall=last
let pm = 180 + phase
echo "result unity_hz $&unity"
echo "result pm_deg $&pm"
wrdata loop_open.data t
.endc
.end
