res_eight, eight rhigh segments of 1 by 20 um in series as praxsize writes them, from a to b
* Run with PDK=ihp-sg13g2 in a folder that holds a copy of the deck and of the kit's .spiceinit.
* res_bcs and res_wcs of cornerRES.lib differ from res_typ only in rsh_rhigh (1020 and 1700 ohm/sq),
* so the deck sets that parameter instead of loading another section.
.lib cornerRES.lib res_typ
.temp 27

X1 a n1 0 rhigh w=1u l=20u b=0 m=1
X2 n1 n2 0 rhigh w=1u l=20u b=0 m=1
X3 n2 n3 0 rhigh w=1u l=20u b=0 m=1
X4 n3 n4 0 rhigh w=1u l=20u b=0 m=1
X5 n4 n5 0 rhigh w=1u l=20u b=0 m=1
X6 n5 n6 0 rhigh w=1u l=20u b=0 m=1
X7 n6 n7 0 rhigh w=1u l=20u b=0 m=1
X8 n7 b 0 rhigh w=1u l=20u b=0 m=1
Va a 0 dc 0.1
Vb b 0 dc 0

.control
* hand value: the card conducts over w - 0.08 um (weff = w - 0.04u, then xw = -0.04) and adds
* rzspec / w = 80 ohm at each head; tc1 and tc2 of rmod_rhigh apply to both
let tc1 = -2300e-6
let tc2 = 2.1e-6
let segment = 1360 * 20 / 0.92 + 2 * 80
op
let r_kohm = 0.1 / -i(Va) / 1k
let hand_kohm = 8 * segment / 1k
echo "tt 27 C: r_kohm = $&r_kohm, hand_kohm = $&hand_kohm"

foreach rsh 1020 1700
  alterparam rsh_rhigh = $rsh
  reset
  let segment = $rsh * 20 / 0.92 + 2 * 80
  foreach celsius 125 -40
    option temp=$celsius
    op
    let dt = $celsius - 27
    let r_kohm = 0.1 / -i(Va) / 1k
    let hand_kohm = 8 * segment * (1 + tc1 * dt + tc2 * dt * dt) / 1k
    echo "rsh_rhigh $rsh, $celsius C: r_kohm = $&r_kohm, hand_kohm = $&hand_kohm"
  end
end
.endc
.end
