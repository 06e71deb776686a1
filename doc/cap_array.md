# Capacitor array

`cap_int` holds the integrating capacitor (`cint`, 16 units) and the input capacitor (`cin`, 5 units) of one
integrator half. Each unit is a 5.8 um square `cap_cmim` of 51.4 fF at tt. The units sit in common centroid,
`cin` in the centre column and `cint` in the columns on both sides, with a ring of dummy units around the
whole:

```
d d d d d d d
d d A B A d d
d A A B A A d
d A A B A A d
d A A B A A d
d d A B A d d
d d d d d d d
```

The same struct (`CapArray`) draws the amplifier's compensation array `cap_cc` (`ccp` and `ccn`, 8 and 4
units of 5.8 um) and its common-mode sense array `cap_cm` (`csa` and `csb`, 4 and 2 units of 3.5 um).

## Unit and pitch

Every unit is drawn alike, dummies included. The MIM sits on its own Metal5 bottom plate (7.0 um, the MIM
plus the 0.6 um enclosure), with a TopMetal1 pad and Vmim array over it and one TopVia2 in the middle. A
2 um TopMetal2 strap covers the full height of the plate. A Metal4 track pair runs under every plate, the
column's signal track at a quarter of the unit and its dummy track at three quarters. A unit lands its Via4
array on the signal track, and a dummy on the dummy track.

The pitch is 9.0 um, which leaves 2 um between two plates. That gap holds a TopMetal2 line (2 um wide,
2.5 um from the straps on either side) and, below it, a grounded Metal5 shield line. The shield is 0.2 um
wide and centred, so each plate is 0.9 um from it. Every horizontal and vertical gap has one, and they join
a Metal5 frame around the array on `vss`. A first draw with the shield at the 0.24 um minimum space more
than doubled the bottom plates' capacitance to `vss`, which loads the amplifier's output, so the shield was
made narrow instead.

Nothing but a unit's own strap crosses its plate. Exit lines run in the vertical gaps and jumpers in the
horizontal gaps. A column joins a gap line of its own net in every gap row where the column continues
above and below.

## The unit cell

What is the same in every unit (the MIM, its Metal5 plate, the TopMetal1 pad, the Vmim array, the TopVia2
and the strap) is one cell, `CapUnit`, which the array places at every position. The cell is named by its
side, so `cap_int` and `cap_cc` both place `cap_unit_5u8` and `cap_cm` places `cap_unit_3u5`. Its pins are
the strap (`top`) and the plate (`bot`). The Via4 arrays stay in the array, because a signal unit lands on
the signal track and a dummy on the dummy track.

The array writes both views from the same list of placements. The GDS of `cap_int` holds `cap_unit_5u8`
once and places it by 49 structure references, and the netlist holds its subcircuit once and an `X` line
per position, top plate first as LVS expects of a MIM:

```
.subckt cap_unit_5u8 top bot
XC top bot cap_cmim w=5.8u l=5.8u m=1
.ends cap_unit_5u8

.subckt cap_int cint_top cint_bot cin_top cin_bot vss
XCA1 cint_top cint_bot cap_unit_5u8
...
XCD28 vss vss cap_unit_5u8
.ends cap_int
```

The unit gets no views of its own in `build/` and no committed LEF, since no cell places it outside an
array. The LEF of an array takes its obstructions from the flattened units, as before.

Placing the unit changed no shape. The flattened drawing layers of all three arrays at 364f17f agree shape
for shape with those of 8b376a4 (a KLayout XOR of the two GDS files is empty on every drawing layer), and
only the unit's pin shapes and labels are new. The extracted netlists of `cap_int`, `cap_cc` and `cap_cm`
from the run described under Extraction are byte for byte the same at both commits, so every capacitor is
unchanged and the wiring figures stay at 213.38, 136.81 and 70.36 fF.

## Edges and pins

The top plates face the amplifier's input, and the bottom plates face the switches and the amplifier's
output.

| Pin | Edge | Layer | Drawn as |
|---|---|---|---|
| `cint_top` | north | TopMetal2 | two lines, mirrored about the array's axis, joined by a bar below the array |
| `cin_top` | north | TopMetal2 | the two lines beside the centre column |
| `cint_bot` | south | Metal3 | a bar under the signal tracks of the `cint` columns |
| `cin_bot` | south | Metal4 | the centre column's signal track, below the frame |
| `vss` | west and east | Metal5 | the frame, which also carries the mesh, the dummy plates and the dummy top plates |

The dummy top plates of the first and last rows drop through TopMetal2, TopVia2, TopMetal1 and TopVia1
onto the frame, just outside the array. The port names come from the design file's `roles`, so an array of
the damping capacitor gets its own names.

## What each shape carries

Every shape either carries its net between two connections or is a plate, a pin, the mesh or a shield.

- **Dummy tracks** land on the frame's south band through Via4 and end there. Only the two dummy tracks on
  either side of `cin_bot`'s exit go on below the frame. They shield the exits of the two capacitors from
  each other and stop at the `cint_bot` bar without crossing it.
- **Signal tracks** end in the gap above their column's last unit. Beyond it the track goes on under the
  dummies as a separate `vss` piece, and the dummies above land on it through Via4. Every plate therefore
  still sits over the same Metal4 (10.78 um2), and no plate net runs under a dummy.
- **Gap lines** end at their outermost jumper. The `vss` lines of the outer gaps stop at the first and last
  gap rows, and the `cin_top` lines start at the lowest jumper of the centre column. The `cint_top` lines
  run from their bar below the array to the north edge.

At 8b376a4 nine `vss` Metal4 stubs of 5.46 um hung from the frame to the south edge without a via below the
frame, and four of them crossed the `cint_bot` bar. The signal tracks ran on to the top of the array under
the last row of dummies (and under the spare corners of the outer `cint` columns), and the `vss` lines of
the outer gaps and the `cin_top` lines ran 7 to 16 um past their last jumper.

The two shields keep the exits of the two capacitors from facing each other in the open, which the tests
bound up to 10 um apart. In `cap_int` the exits are 8.23 um apart, just beyond the 8 um up to which Magic
counts sidewall coupling, but an extractor that looks further would see them. In `cap_cm`, with its smaller
units, they are 7.23 um apart and Magic sees them too. Over the height of the `cint_bot` bar (0.77 um) the
exits still face each other, because a shield there would cross the bar.

## Extraction

Every figure below comes from one run per commit, `make emit` followed by `signoff run
tests/cases/cap_array/cap_cells.toml --only drc,lvs,pex,lef`, and is read from
`build/signoff/cap_cells/netlists/CELL.spice`. For `cap_int` that netlist is the one `signoff extract
signoff/sc_biquad.toml cap_int` writes. The figures are from commit 0f9ae63, and those in parentheses are
from 8b376a4, before the unit cell and the trimming, where they differ.

Magic does not lump the substrate into `vss` here. The arrays have no substrate tie, so the netlist keeps an
`untied_substrate` node, tied to ground through 1 mOhm, and gives each net's capacitance to it as a
coupling capacitor of its own. The substrate columns therefore come from the same run as the `vss` columns.

| Net of `cap_int` (fF) | to `vss` | to substrate | to ground in all |
|---|---|---|---|
| `cint_bot` | 55.57 (63.13) | 14.77 (15.65) | 70.33 (78.78) |
| `cin_bot` | 16.05 (17.08) | 3.33 (3.56) | 19.38 (20.65) |
| both bottom plates | 71.62 (80.21) | 18.10 (19.21) | 89.72 (99.43) |
| `cint_top` | 18.87 (18.85) | 5.53 (5.28) | 24.39 (24.13) |
| `cin_top` | 4.62 (6.79) | 1.87 (1.99) | 6.49 (8.78) |
| both top plates | 23.49 (25.64) | 7.40 (7.28) | 30.89 (32.92) |

| Coupling between plates of `cap_int` (fF) | |
|---|---|
| `cint_bot`-`cin_bot` | 0.256 (0.249) |
| `cint_bot`-`cin_top` | 0.440 (0.509) |
| `cin_bot`-`cint_top` | 0.180 (0.153) |
| `cint_top`-`cin_top` | 6.922 (7.649) |
| `cint_bot`-`cint_top` (beside the MIM) | 8.338 (8.377) |
| `cin_bot`-`cin_top` (beside the MIM) | 2.763 (2.862) |

The frame and dummies couple 61.82 fF (61.24 fF) from `vss` to the substrate. The report's wiring figure,
the sum of all these, is `cap_int.wiring_fF` = 201.33 fF (213.38 fF).

The bottom plates lost 8.6 fF to `vss` and 1.1 fF to the substrate, most of it under the dummies, where the
signal tracks no longer run. Between the two bottom plates 0.256 fF remains, through the Metal4 crossing of
`cin_bot` over the `cint_bot` bar and through the substrate.

`python3 doc/figures/cap_ratio.py build/extracted/cap_int.spice cint cin` turns the netlist into the ratio
that an integrator sees with both top plates on the virtual ground: 3.1975 against 16/5, or -0.08% (3.1971,
-0.09%). The top plates' coupling to each other and to `vss` costs nothing in that wiring, because both top
plates sit at the virtual ground in both phases. They load the amplifier's input with 30.89 fF (32.92 fF),
of which 7.40 fF goes to the substrate. With one top plate and one bottom plate on the virtual ground, the
ratio would move by -2.6% or +0.7%, which is why the cell brings both top plates to the north edge.

The other two arrays moved alike:

| Net (fF) | to `vss` | to substrate | to ground in all |
|---|---|---|---|
| `ccp_bot` | 26.61 (28.99) | 7.11 (7.38) | 33.72 (36.38) |
| `ccn_bot` | 13.20 (14.24) | 2.76 (2.99) | 15.96 (17.22) |
| `ccp_top` and `ccn_top` | 19.82 (22.04) | 5.84 (5.71) | 25.66 (27.75) |
| `csa_bot` | 10.33 (12.49) | 3.61 (3.75) | 13.94 (16.24) |
| `csb_bot` | 5.22 (6.08) | 1.06 (1.24) | 6.28 (7.32) |
| `csa_top` and `csb_top` | 11.90 (13.42) | 4.39 (4.21) | 16.30 (17.63) |

Their bottom plates couple by 0.233 fF (0.226) in `cap_cc` and 0.167 fF (0.143) in `cap_cm`, and the wiring
figures are `cap_cc.wiring_fF` = 129.84 fF (136.81) and `cap_cm.wiring_fF` = 64.78 fF (70.36).

The wiring over each plate, from `$PYTHON_EXE doc/figures/cap_wiring_area.py build/gds/cap_int.gds` at
0f9ae63, is 14.0 um2 of TopMetal2 and 10.78 um2 of Metal4 on all 49 units. Before the mesh and the equal
straps (32bedf1) it ranged from 9.0 to 22.2 um2 and from 4.9 to 10.8 um2, and the bottom plates coupled by
14.6 fF.

## Cost

The cell is 64.9 x 71.0 um (4608 um2), because a TopMetal2 line fits between two plates. An array of B with
a single unit is refused, since its column could not reach a gap line, and so is an outermost A column with
fewer than two units.

## Tests

`tests/cap_array.rs` holds the checks on the drawn geometry, on `cap_int`, `cap_cc`, `cap_cm` and arrays with
one and three A columns a side.

| Test | Holds |
|---|---|
| open sidewall | the open sidewall coupling between the two bottom-plate nets on Metal3, Metal4 and Metal5, bounded from Magic's sidewall values, is under 0.01 fF (the old array's 70 um facing edge at 0.24 um reads 14.25 fF) |
| same wiring | the TopMetal2, TopMetal1, TopVia2 and Metal4 area over every plate is equal |
| edges | each pin sits on its edge, and the top-plate exits come in mirrored pairs |
| unit cell | the GDS holds one unit structure and a reference per position, the netlist one unit subcircuit and an `X` line per position, and the flattened cell equals the described wiring |
| below the frame | Metal4 below the frame is an exit, or a `vss` shield between the exits of the two capacitors that crosses no bar |
| under a dummy | no bottom-plate track runs under a dummy beyond its last unit |
| tied down | every `vss` Metal4 piece lands on a via |
| gap lines | every gap line ends at its outermost jumper, its bar or the north edge |
