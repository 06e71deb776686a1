* dc: least incremental differential gain of classab_opamp over the output swing
* A servo holds the differential output at each point of the swing through 1 GH, so the amplifier
* runs open loop in the 1 mHz AC run; 1 MF returns the AC drive to the input.

vsup vdd 0 {vdd}
vref vcm 0 {vdd/2}
iref vdd ibias 10u
ven en 0 {vdd}
vpd pd 0 0
vtarget target 0 0
bservo error 0 v = v(target) - (v(outp) - v(outn))
lservo error drive 1e9
vac acin 0 dc 0 ac 1
cac drive acin 1e6
einp inp vcm drive 0 0.5
einn inn vcm drive 0 -0.5
xdut inp inn outp outn outp outn vcm ibias en pd vdd 0 classab_opamp
cloadp outp 0 {cload}
cloadn outn 0 {cload}
.csparam swing = {swing_vpp}

.control
set num_threads=1
let half = swing / 2
let points = 3
let k = 0
let least = 1e3
let middle = 0
while k < points
  let vod = -half + 2 * half * k / (points - 1)
  alter vtarget dc = vod
  ac lin 1 1m 1m
  let g = db(abs(v(outp) - v(outn)))
  if g < least
    let least = g
  end
  if k = (points - 1) / 2
    let middle = g
  end
  destroy
  let k = k + 1
end
echo "gain_min_db = $&least"
echo "gain_mid_db = $&middle"

* output common mode and supply current at mid-swing
alter vtarget dc = 0
op
let vcm_out = (v(outp) + v(outn)) / 2
let cm_offset_mv = 1e3 * (vcm_out - v(vcm))
let idd_ua = -1e6 * i(vsup)
echo "cm_mid_v = $&vcm_out"
echo "cm_offset_mv = $&cm_offset_mv"
echo "idd_ua = $&idd_ua"

* least VDS - VDSsat over every device that carries current; the switches are off by design, but for
* the start-up's sense switch, which is on in triode with the start-up pull-up's current
let least_margin = 10
set tightest = none
* the brackets go in variables, since $device[...] would index the variable
set ds = "[vds]"
set sat = "[vdss]"
foreach device xab_n_l.xm1.nsg13_hv_nmos xab_n_r.xm1.nsg13_hv_nmos xbias_n.xm0.nsg13_hv_nmos xbias_n.xm1.nsg13_hv_nmos xbias_n.xm2.nsg13_hv_nmos xbias_n.xm3.nsg13_hv_nmos xbias_n.xm4.nsg13_hv_nmos xcasc_dyn.xm1.nsg13_hv_nmos xcasc_n_l.xm1.nsg13_hv_nmos xcasc_n_r.xm1.nsg13_hv_nmos xcasc_ref.xm1.nsg13_hv_nmos xcbias_n1.xm1.nsg13_hv_nmos xcbias_n2.xm1.nsg13_hv_nmos xdyn_n.xm0.nsg13_hv_nmos xdyn_n.xm1.nsg13_hv_nmos xfloat_n.xm1.nsg13_hv_nmos xfold_n.xma.nsg13_hv_nmos xfold_n.xmb.nsg13_hv_nmos xin_n.xma.nsg13_hv_nmos xin_n.xmb.nsg13_hv_nmos xload_n.xm1.nsg13_hv_nmos xout_n_l.xm1.nsg13_hv_nmos xout_n_r.xm1.nsg13_hv_nmos xrep_ab_n0.xm1.nsg13_hv_nmos xrep_n.xm1.nsg13_hv_nmos
  let margin = abs(@n.xdut.$device$ds) - @n.xdut.$device$sat
  if margin < least_margin
    let least_margin = margin
    set tightest = $device
  end
end
foreach device xab_p_l.xm1.nsg13_hv_pmos xab_p_r.xm1.nsg13_hv_pmos xbias_p.xm0.nsg13_hv_pmos xbias_p.xm1.nsg13_hv_pmos xbias_p.xm2.nsg13_hv_pmos xbias_p.xm3.nsg13_hv_pmos xbias_p.xm4.nsg13_hv_pmos xcasc_p_l.xm1.nsg13_hv_pmos xcasc_p_r.xm1.nsg13_hv_pmos xcbias_p1.xm1.nsg13_hv_pmos xcbias_p2.xm1.nsg13_hv_pmos xerr.xma.nsg13_hv_pmos xerr.xmb.nsg13_hv_pmos xfloat_p.xm1.nsg13_hv_pmos xfold_p.xma.nsg13_hv_pmos xfold_p.xmb.nsg13_hv_pmos xin_p.xma.nsg13_hv_pmos xin_p.xmb.nsg13_hv_pmos xload_p.xm1.nsg13_hv_pmos xout_p_l.xm1.nsg13_hv_pmos xout_p_r.xm1.nsg13_hv_pmos xrep_ab_p0.xm1.nsg13_hv_pmos xrep_p.xm1.nsg13_hv_pmos xstart_p1.xm1.nsg13_hv_pmos xstart_p2.xm1.nsg13_hv_pmos
  let margin = abs(@n.xdut.$device$ds) - @n.xdut.$device$sat
  if margin < least_margin
    let least_margin = margin
    set tightest = $device
  end
end
let headroom_mv = 1e3 * least_margin
echo "headroom_mv = $&headroom_mv"
echo "headroom device $tightest"
.endc
.end
