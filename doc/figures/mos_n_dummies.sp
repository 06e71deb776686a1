* Capacitance at d, g and s of mos_n as Magic extracts it, with the dummy gates on s and d (8b376a4) and on vss (bbc37d3)
* Run with PDK=ihp-sg13g2 in a folder that holds a copy of the deck and of the kit's .spiceinit.
* Each node is driven alone with 1 V AC at 1 MHz, every other node held by its DC source, so the
* imaginary part of the drive current is the whole capacitance of that node.
.lib cornerMOShv.lib mos_tt
.temp 27

.subckt mos_n_before d g s vss
X0 d g s vss sg13_hv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
X1 d d d vss sg13_hv_nmos ad=0.57p pd=3.38u as=2.2596p ps=19.28u w=3u l=0.5u pre_layout=0
X2 s s s vss sg13_hv_nmos ad=1.02p pd=6.68u as=2.2596p ps=19.28u w=3u l=0.5u pre_layout=0
X3 s g d vss sg13_hv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
X4 d g s vss sg13_hv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
Cw0 d g 2.6991e-16
Cw1 d s 7.7782e-16
Cw2 d vss 8.6871e-16
Cw3 g s 5.7249e-16
Cw4 g vss 1.4234e-15
Cw5 s vss 7.2733e-16
.ends mos_n_before

.subckt mos_n_after d g s vss
X0 d g s vss sg13_hv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
X1 d vss d vss sg13_hv_nmos ad=0.57p pd=3.38u as=2.0592p ps=17.4u w=3u l=0.5u pre_layout=0
X2 s vss s vss sg13_hv_nmos ad=1.02p pd=6.68u as=2.0592p ps=17.4u w=3u l=0.5u pre_layout=0
X3 s g d vss sg13_hv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
X4 d g s vss sg13_hv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.5u pre_layout=0
Cw0 d g 2.374e-16
Cw1 d s 7.6766e-16
Cw2 d vss 6.5686e-16
Cw3 g s 5.1056e-16
Cw4 g vss 1.51674e-15
Cw5 s vss 5.1607e-16
.ends mos_n_after

* the device on: g at 1.2 V, d at mid-supply, s and vss grounded
vdb db 0 1.65
vgb gb 0 1.2
vsb sb 0 0
xb db gb sb 0 mos_n_before
vda da 0 1.65
vga ga 0 1.2
vsa sa 0 0
xa da ga sa 0 mos_n_after

.control
foreach node d g s
  alter @v{$node}b[acmag] = 1
  alter @v{$node}a[acmag] = 1
  ac lin 1 1meg 1meg
  let before = -imag(i(v{$node}b)) / (2 * pi * 1e6) * 1e15
  let after = -imag(i(v{$node}a)) / (2 * pi * 1e6) * 1e15
  echo "$node before_ff $&before after_ff $&after"
  alter @v{$node}b[acmag] = 0
  alter @v{$node}a[acmag] = 0
end
.endc
.end
