# Common-mode sense resistor

The amplifier senses its output common mode through two equal `rhigh` resistors, one from `senp` and one
from `senn`, into a common averaging node. `res_eight` is a small cell of the same struct, and the
amplifier's own `res_cm` is drawn the same way with the segment count that sizing gives (24 bars of
40 um at commit fee7828). It is drawn by `Resistor` in
`src/cells/resistor.rs` as eight straight bars, each 1 um wide with a 20 um body, joined in series by
Metal1 at alternate ends. There is no bent poly, and each segment with its two heads is simulated as
it is drawn. A dummy bar stands at each end and a closed ptap ring on `vss` goes around the whole.
The cell is 13.67 by 22.87 um (312.63 um2).

```
      d   1   2   3   4   5   6   7   8   d
          +---+   +---+   +---+   +---+         north joins
          |   |   |   |   |   |   |   |
          |   +---+   +---+   +---+   |         south joins
          a                           b
```

## Netlist

Each segment is one instance of the kit's `.subckt rhigh 1 2 bn` with `w`, `l`, `b=0` and `m=1`, and its
third terminal on `vss`. The chain runs `a`, `n1` to `n7`, `b`:

```
XR1 a n1 vss rhigh w=1u l=20u b=0 m=1
...
XR8 n7 b vss rhigh w=1u l=20u b=0 m=1
XRD1 vss vss vss rhigh w=1u l=20u b=0 m=1
XRD2 vss vss vss rhigh w=1u l=20u b=0 m=1
```

The dummies are in the netlist with all three terminals on `vss`. The model adds the resistance of both heads to each segment, so `l` is the body length alone.

## Bar

A bar is drawn as the kit's layer table and LVS deck define an rhigh. The body is PolyRes (128/0), w by l.
A GatPoly head at each end holds one row of square contacts under a Metal1 pad. We use square contacts
rather than a contact bar, so the CntB rules do not apply. The SalBlock covers the bodies alone, from y = 0
to l, because Rhi.d is both the least and the greatest space from SalBlock to a contact. pSD, nSD and
EXTBlock are one shared rectangle over all bars and heads. Rhi.b needs pSD and nSD to be identical.

| Rule | Value (um) | Sets |
|---|---|---|
| Rhi.a | 0.50 | least w |
| Rhi.f | 0.50 | least l (SalBlock length) |
| Gat.b | 0.18 | space between bars, also the PCell's least ps |
| Rhi.d | 0.20 | SalBlock edge to the contact row |
| Cnt.a, Cnt.d | 0.16, 0.07 | contact and its poly enclosure, so a head is 0.43 long |
| Sal.c | 0.20 | SalBlock, pSD, nSD and EXTBlock beyond the outer bars |
| Rhi.c, Rhi.e | 0.18 | pSD, nSD and EXTBlock beyond the heads |
| V1.a, V1.c1 | 0.19, 0.05 | pad height of 0.29, so each pad can land a Via1 |
| M1.d | 0.09 um2 | least pad width where w is narrow |
| pSD.b, EXTB.c, pSD.c1 | 0.31, 0.31, 0.03 | ring Activ 0.34 from the resistor's implants |

The values are read from `sg13g2_tech_default.json` at run time. `Resistor` refuses zero segments, a `w`
or `l` below Rhi.a or Rhi.f, and sizes off the 5 nm grid. Each error names the cell and the field.

## Meander, dummies and ring

The bars sit at a pitch of w + Gat.b (1.18 um). Segment 1 joins segment 2 at the north end, 2 joins 3
at the south end, and so on. With an even count both `a` and `b` end at the south, and the layout is
symmetric about its vertical axis.

The dummies have the same w and l as the segments, so the outer segments see the same neighbours as
the inner ones. Both heads of each dummy are tied by Metal1 to the ring. Signoff drops any device whose
two ends are on one net, so LVS drops the dummies on both sides.

## Pins

| Pin | Layer | Edge | x in res_eight (um) |
|---|---|---|---|
| a | Metal3 | south | 1.425 to 1.625 |
| b | Metal3 | south | 12.045 to 12.245 |
| vss | Metal1 | bottom side of the ring | |

Each end climbs from its head pad through Via1, a short Metal2 jog and Via2 to a Metal3 riser over the
neighbouring dummy, and the riser runs to the south edge. The two risers are mirror images. The south edge
therefore faces the wiring to the sensed output and to the averaging node, and no pin leaves at the north.
Two `res_eight` placed side by side, the second mirrored, bring their `b` pins together in the middle with the
`a` pins at the outer ends. An odd segment count ends `b` at the north head, and its riser then runs to the
north edge.

## Sign-off

After `make emit`, `signoff run signoff/sc_biquad.toml --only drc,lvs,pex,lef -v` passes for `res_eight`:

| Check | Result |
|---|---|
| drc | no violation |
| lvs | 10 devices and 3 ports match |
| pex | 41.54 fF and 0 resistors of wiring |
| lef | 3 pins, 13.67 by 22.87 um, no metal outside PIN or OBS |

Magic recognises the body as PolyRes and EXTBlock and SalBlock and pSD and nSD, with the GatPoly heads as
its terminals, and extracts each bar as `rhigh l=20u w=1u`. Signoff then joins resistors in series where an
inner net is shared by two resistors of the same model and width and by nothing else, and is not a port. It
adds their lengths and compares W and L within 1%, so the eight segments are compared as one W = 1, L = 160
resistor on each side. We checked that this comparison holds the sizes by running edited copies of
`build/spice/res_eight.spice` through `signoff extract`. A schematic with one segment at 18 um fails (L = 158
against 160), and one with seven segments fails. One without the dummies passes. The signoff trap about
missing EXTBlock and nSD applies only to GDS written by Magic. praxsize writes both layers itself.

## Resistance

The kit's model gives 237.8 kOhm from `a` to `b` at tt and 27 C. The hand value uses the card's terms. The
body is 1360 Ohm/sq (`rsh_rhigh` of `res_typ`) over w - 0.08 um, because the subcircuit passes `weff = w -
0.04u` and the model takes another `xw = -0.04` off it. Each head adds `rzspec / w` = 80 Ohm. So one segment
is 1360 x 20 / 0.92 + 2 x 80 = 29.73 kOhm, and eight are 237.8 kOhm. Both the body and the heads follow tc1
= -2300 ppm/K and tc2 = 2.1 ppm/K2 from 27 C.

| Corner | Temperature | ngspice (kOhm) | Hand (kOhm) |
|---|---|---|---|
| res_typ | 27 C | 237.802 | 237.802 |
| res_bcs | 125 C | 142.002 | 142.002 |
| res_bcs | -40 C | 207.889 | 207.889 |
| res_wcs | 125 C | 235.992 | 235.992 |
| res_wcs | -40 C | 345.489 | 345.489 |

The two agree to the last digit printed because the deck drives only 0.1 V, where the field terms of
`r3_cmc` are negligible, and self-heating is off (`sw_et = 0`). The sheet resistance of `res_bcs` and
`res_wcs` and the negative temperature coefficient move the value from 142 to 345 kOhm. At `res_bcs` and
125 C the chain is 0.60 of its typical value, the corner at which item 6 of `doc/design_review.rst` sizes
the averager against the amplifier's output resistance.

```
mkdir -p build/figures
cp doc/figures/res_eight.sp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/figures/
cd build/figures && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b res_eight.sp
```

## Extracted capacitance of the ends

The figures come from `make emit` followed by `signoff extract signoff/sc_biquad.toml res_eight`. A net's
total is the sum of every `Cw*` element of `build/extracted/res_eight.spice` that touches it, in fF:

| To | a | b |
|---|---|---|
| vss | 0.438 | 0.438 |
| resistor bodies (its segment and the dummy) | 0.081 | 0.081 |
| neighbouring join (`n2` for a, `n6` for b) | 0.087 | 0.087 |
| the other end | 0.001 | 0.001 |
| total | 0.607 | 0.607 |

The two ends agree to the last digit Magic prints. Most of the cell's 41.54 fF of wiring sits on nodes that
Magic makes for the resistor bodies, one for each bar, which no rhigh terminal connects. For example,
adjacent bodies couple by 1.47 fF. The rhigh model already carries a capacitance from each end to the
substrate (the `ca` and `cp` terms of its card), and these nodes only float in the extracted netlist.

All figures were taken on the Resistor code that landed in commit fee7828, for the cell then named res_cm and now res_eight.
