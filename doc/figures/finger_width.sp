* Current per drawn um against finger width, sg13_hv devices at L = 1 um, VDS = 1.2 V, VSB = 0.5 V
* Run with PDK=ihp-sg13g2 in a folder that holds a copy of the deck and of the kit's .spiceinit.
* Each ratio is the current per um of a device in four fingers of the given width over that of
* four 10 um fingers.
.lib cornerMOShv.lib mos_tt
.temp 27

vdn dn 0 1.2
vgn gn 0 0
vbn bn 0 -0.5
xn10 dn gn 0 bn sg13_hv_nmos w=40u l=1u ng=4
xn5 dn gn 0 bn sg13_hv_nmos w=20u l=1u ng=4
xn2 dn gn 0 bn sg13_hv_nmos w=8u l=1u ng=4
xn1 dn gn 0 bn sg13_hv_nmos w=4u l=1u ng=4

vdp dp 0 -1.2
vgp gp 0 0
vbp bp 0 0.5
xp10 dp gp 0 bp sg13_hv_pmos w=40u l=1u ng=4
xp5 dp gp 0 bp sg13_hv_pmos w=20u l=1u ng=4
xp2 dp gp 0 bp sg13_hv_pmos w=8u l=1u ng=4
xp1 dp gp 0 bp sg13_hv_pmos w=4u l=1u ng=4

.control
foreach vgs 0.8 1.0 1.5 2.5
  alter vgn dc = $vgs
  alter vgp dc = -$vgs
  op
  let n10 = @n.xn10.nsg13_hv_nmos[ids] / 40
  let n5 = @n.xn5.nsg13_hv_nmos[ids] / 20 / n10
  let n2 = @n.xn2.nsg13_hv_nmos[ids] / 8 / n10
  let n1 = @n.xn1.nsg13_hv_nmos[ids] / 4 / n10
  let p10 = @n.xp10.nsg13_hv_pmos[ids] / 40
  let p5 = @n.xp5.nsg13_hv_pmos[ids] / 20 / p10
  let p2 = @n.xp2.nsg13_hv_pmos[ids] / 8 / p10
  let p1 = @n.xp1.nsg13_hv_pmos[ids] / 4 / p10
  echo vgs $vgs nmos 5um $&n5 2um $&n2 1um $&n1 pmos 5um $&p5 2um $&p2 1um $&p1
end
.endc
.end
