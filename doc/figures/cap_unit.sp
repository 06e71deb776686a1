cap_cmim unit of the capacitor arrays, 5.8 um square, at the typical corner
* Run from the top of the repository with PDK=ihp-sg13g2 and the kit's .spiceinit beside the deck.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
X1 top 0 cap_cmim w=5.8u l=5.8u
V1 top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let unit_ff = -imag(i(V1)) / (2 * pi * 1e6) * 1e15
* area 1.5 fF/um2 and perimeter 0.04 fF/um, from the kit's model card
let hand_ff = 1.5 * 5.8 * 5.8 + 0.04 * 4 * 5.8
echo "unit_ff = $&unit_ff"
echo "hand_ff = $&hand_ff"
.endc
.end
