* classab_opamp branch currents at its operating point, ff, 3.6 V, -40 C, inputs at vcm
* Run in a folder that holds the kit's .spiceinit and classab_opamp.spice from praxsize emit, with
* PDK=ihp-sg13g2.
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.include classab_opamp.spice
.param vdd=3.6

vsup vdd 0 {vdd}
vref vcm 0 {vdd/2}
iref vdd ibias 10u
ven en 0 {vdd}
vpd pd 0 0
xdut inp inn outp outn outp outn vcm ibias en pd vdd 0 classab_opamp
vip inp vcm 0
vin inn vcm 0
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
op
let idd = -1e6 * i(vsup)
echo "result supply_ua $&idd"
let reference_p = 1e6 * @n.xdut.xbias_n.xm2.nsg13_hv_nmos[ids]
echo "result reference_p_ua $&reference_p"
let tail_n = 1e6 * @n.xdut.xbias_n.xm1.nsg13_hv_nmos[ids]
echo "result tail_n_ua $&tail_n"
let tail_p = 1e6 * @n.xdut.xbias_p.xm1.nsg13_hv_pmos[ids]
echo "result tail_p_ua $&tail_p"
let source_p = 1e6 * @n.xdut.xsrc_p.xm0.nsg13_hv_pmos[ids]
echo "result source_p_ua $&source_p"
let source_n = 1e6 * @n.xdut.xsrc_n.xm0.nsg13_hv_nmos[ids]
echo "result source_n_ua $&source_n"
let replica_p = 1e6 * @n.xdut.xrep_p.xm1.nsg13_hv_pmos[ids]
echo "result replica_p_ua $&replica_p"
let replica_n = 1e6 * @n.xdut.xrep_n.xm1.nsg13_hv_nmos[ids]
echo "result replica_n_ua $&replica_n"
let output = 1e6 * @n.xdut.xout_n_l.xm1.nsg13_hv_nmos[ids]
echo "result output_ua $&output"
.endc
.end
