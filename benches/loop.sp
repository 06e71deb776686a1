* loop: differential and common-mode loop gain of classab_opamp in each feedback network of the biquad
* Each amplifier closes its loop through one network of build/benches/biquad_networks.spice (praxsize emit).
* Tian probes sit between its outputs and everything they drive: a differential set, then a
* common-mode set ahead of the sense inputs, the load and the network, so each breaks its whole loop.
* The fifth amplifier repeats the last network without the common-mode set.

.include $ROOT/build/benches/biquad_networks.spice

vsup vdd 0 {vdd}
vref vcm 0 {vdd/2}
ven en 0 {vdd}
vpd pd 0 0

.subckt harness inp inn ap an xp xn vcm en pd vdd vss
iref vdd ibias 10u
xdut inp inn ap an xp xn vcm ibias en pd vdd vss classab_opamp
cloadp xp vss {cload}
cloadn xn vss {cload}
.ends harness

* one amplifier per network: differential probe (vd, id), then common-mode probe (vc, ic)
xh1 i1p i1n a1p a1n x1p x1n vcm en pd vdd 0 harness
vd1p a1p m1p dc 0 ac 0
vd1n a1n m1n dc 0 ac 0
id1p 0 a1p dc 0 ac 0
id1n 0 a1n dc 0 ac 0
vc1p m1p x1p dc 0 ac 0
vc1n m1n x1n dc 0 ac 0
ic1p 0 m1p dc 0 ac 0
ic1n 0 m1n dc 0 ac 0
xn1p x1p i1n vcm net_first_transfer
xn1n x1n i1p vcm net_first_transfer

xh2 i2p i2n a2p a2n x2p x2n vcm en pd vdd 0 harness
vd2p a2p m2p dc 0 ac 0
vd2n a2n m2n dc 0 ac 0
id2p 0 a2p dc 0 ac 0
id2n 0 a2n dc 0 ac 0
vc2p m2p x2p dc 0 ac 0
vc2n m2n x2n dc 0 ac 0
ic2p 0 m2p dc 0 ac 0
ic2n 0 m2n dc 0 ac 0
xn2p x2p i2n vcm net_first_hold
xn2n x2n i2p vcm net_first_hold

xh3 i3p i3n a3p a3n x3p x3n vcm en pd vdd 0 harness
vd3p a3p m3p dc 0 ac 0
vd3n a3n m3n dc 0 ac 0
id3p 0 a3p dc 0 ac 0
id3n 0 a3n dc 0 ac 0
vc3p m3p x3p dc 0 ac 0
vc3n m3n x3n dc 0 ac 0
ic3p 0 m3p dc 0 ac 0
ic3n 0 m3n dc 0 ac 0
xn3p x3p i3n vcm net_second_transfer
xn3n x3n i3p vcm net_second_transfer

xh4 i4p i4n a4p a4n x4p x4n vcm en pd vdd 0 harness
vd4p a4p m4p dc 0 ac 0
vd4n a4n m4n dc 0 ac 0
id4p 0 a4p dc 0 ac 0
id4n 0 a4n dc 0 ac 0
vc4p m4p x4p dc 0 ac 0
vc4n m4n x4n dc 0 ac 0
ic4p 0 m4p dc 0 ac 0
ic4n 0 m4n dc 0 ac 0
xn4p x4p i4n vcm net_second_hold
xn4n x4n i4p vcm net_second_hold

* the fourth case again, without the common-mode probe
xh5 i5p i5n a5p a5n x5p x5n vcm en pd vdd 0 harness
vd5p a5p x5p dc 0 ac 0
vd5n a5n x5n dc 0 ac 0
id5p 0 a5p dc 0 ac 0
id5n 0 a5n dc 0 ac 0
xn5p x5p i5n vcm net_second_hold
xn5n x5n i5p vcm net_second_hold

.nodeset v(i1p)={vdd/2} v(i1n)={vdd/2} v(i2p)={vdd/2} v(i2n)={vdd/2} v(i3p)={vdd/2} v(i3n)={vdd/2}
.nodeset v(i4p)={vdd/2} v(i4n)={vdd/2} v(i5p)={vdd/2} v(i5n)={vdd/2}
.nodeset v(a1p)={vdd/2} v(a1n)={vdd/2} v(a2p)={vdd/2} v(a2n)={vdd/2} v(a3p)={vdd/2} v(a3n)={vdd/2}
.nodeset v(a4p)={vdd/2} v(a4n)={vdd/2} v(a5p)={vdd/2} v(a5n)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Both probes inject at once, the differential set in antiphase and the common-mode set in phase:
* a symmetric circuit keeps the two modes apart, so one pair of runs serves both loops.
foreach k 1 2 3 4 5
  alter vd{$k}p acmag = 1
  alter vd{$k}n acmag = -1
end
foreach k 1 2 3 4
  alter vc{$k}p acmag = 1
  alter vc{$k}n acmag = 1
end
ac dec 10 100k 2g
foreach k 1 2 3 4 5
  let v1_$k = (v(a{$k}p) - v(a{$k}n)) / 2
  let i1_$k = (i(vd{$k}p) - i(vd{$k}n)) / 2
  alter vd{$k}p acmag = 0
  alter vd{$k}n acmag = 0
  alter id{$k}p acmag = 1
  alter id{$k}n acmag = -1
end
foreach k 1 2 3 4
  let v3_$k = (v(m{$k}p) + v(m{$k}n)) / 2
  let i3_$k = (i(vc{$k}p) + i(vc{$k}n)) / 2
  alter vc{$k}p acmag = 0
  alter vc{$k}n acmag = 0
  alter ic{$k}p acmag = 1
  alter ic{$k}n acmag = 1
end
ac dec 10 100k 2g

* Tian's loop gain from the voltage run (ac1) and the current run
foreach k 1 2 3 4 5
  let v2 = (v(a{$k}p) - v(a{$k}n)) / 2
  let i2 = (i(vd{$k}p) - i(vd{$k}n)) / 2
  let t$k = -1 / (1 - 1 / (2 * (ac1.i1_$k * v2 - ac1.v1_$k * i2) + ac1.v1_$k + i2))
end
foreach k 1 2 3 4
  let v4 = (v(m{$k}p) + v(m{$k}n)) / 2
  let i4 = (i(vc{$k}p) + i(vc{$k}n)) / 2
  let c$k = -1 / (1 - 1 / (2 * (ac1.i3_$k * v4 - ac1.v3_$k * i4) + ac1.v3_$k + i4))
end
wrdata loop_dm.data t1 t2 t3 t4 t5
wrdata loop_cm.data c1 c2 c3 c4
.endc
.end
