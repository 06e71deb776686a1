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
| `cint_bot` | south | Metal3 | a bar below the `cint` columns, whose signal tracks land on it through Metal3 risers |
| `cin_bot` | south | Metal4 | the centre column's signal track, below the frame |
| `vss` | west and east | Metal5 | the frame, which also carries the mesh, the dummy plates and the dummy top plates |

The dummy top plates of the first and last rows drop through TopMetal2, TopVia2, TopMetal1 and TopVia1
onto the frame, just outside the array. Each TopVia1 stands on a Metal5 landing of its own, enclosing it by
TV1.c's 0.1 um, which joins the frame's band. In `cap_cm` the band alone, 0.39 um wide, covers only the
outer 0.29 um of the 0.42 um via; in `cap_int` and `cap_cc` the landing lies inside the band. The port
names come from the design file's `roles`, so an array of the damping capacitor gets its own names.

Like the ring cells (`doc/pair_layout.md`), an array draws a `prBoundary` outline, and every shape keeps
half of its layer's least space from it (`cells::edge`), so an array can be placed edge to edge with another
array or with a ring cell. The outline is the least rectangle that every shape keeps its margin from, and
each pin ends exactly at its margin on its own edge. A metal line wider than 0.39 um that runs along an
edge for more than 1 um keeps 0.135 um instead of 0.105 um, so that it holds the 0.24 um of Mn.e against a
narrow line of a neighbour at the plain margin.

| Edge | Set by | Pins and what they keep |
|---|---|---|
| north | the top-plate lines | TopMetal2 lines, 1.0 um (TM2.b 2.0 um) |
| south | A's TopMetal2 bar, 1.0 um | the `cint_bot` bar, 0.135 um (it is 0.77 um tall), and the `cin_bot` exit, 0.105 um |
| west and east | the Metal5 frame | the frame, 0.135 um in `cap_int` and `cap_cc`, and 0.105 um in `cap_cm`, whose frame is exactly 0.39 um wide |

Every other layer keeps more than its margin. The TopMetal1 landings of the ring stacks are the nearest,
at 1.05 um from the north edge against 0.82 um, and the MIM stays 2.6 um inside the west and east edges.
The outline adds 0.27 um to the width of every array and 1.23 um to its height.

An assembly of every ordered pairing of `cap_int`, `cap_cc` and `cap_cm` with each other and with `pair_n`,
`pair_p` and `mos_p` (pairings of two ring cells left out) was drawn once with KLayout and not committed.
The second cell sat east of the first with bottoms or tops level, or north of it with west or east edges
level, as drawn, mirrored east to west or mirrored north to south (324 placements). It was run through
`signoff run` with `--only drc` on a scratch configuration.

| Rule | Views of 8945034 | Where | Views of aa24eb1 |
|---|---|---|---|
| M3.b | 48 | an array north of `pair_n` or `pair_p`, whose risers met the `cint_bot` bar | 0 |
| TM2.b | 304 | an array north of another | 0 |
| TM1.b | 94 | an array turned north to south on another, the ring stacks facing | 0 |
| TM2.a | 60 | the same, where top-plate lines of the two unit sizes merged | 0 |

With the outline no spacing or width rule fails. What is left is MIM.gR, a recommended limit of 174,800
um2 of MIM on a chip, which 324 placements of arrays exceed by their number alone (418,000 um2).

## What each shape carries

Every shape either carries its net between two connections or is a plate, a pin, the mesh or a shield.

- **Dummy tracks** land on the frame's south band through Via4 and end there. Only the two dummy tracks on
  either side of `cin_bot`'s exit go on below the frame. They shield the exits of the two capacitors from
  each other and stop at the top of the `cint_bot` bar without crossing it.
- **Signal tracks** end in the gap above their column's last unit. Beyond it the track goes on under the
  dummies as a separate `vss` piece, and the dummies above land on it through Via4. Every plate therefore
  still sits over the same Metal4 (10.78 um2), and no plate net runs under a dummy.
- **Exits** below the frame are the signal tracks going on down. A `cint` track ends on a Metal3 riser,
  0.77 um square, that stands on the `cint_bot` bar, and lands on it through Via3, so it comes no lower
  than the shields' ends. The `cin` track crosses the bar to the south edge as the `cin_bot` pin.
- **Gap lines** end at their outermost jumper. The `vss` lines of the outer gaps stop at the first and last
  gap rows, and the `cin_top` lines start at the lowest jumper of the centre column. The `cint_top` lines
  run from their bar below the array to the north edge.

At 8b376a4 nine `vss` Metal4 stubs of 5.46 um hung from the frame to the south edge without a via below the
frame, and four of them crossed the `cint_bot` bar. The signal tracks ran on to the top of the array under
the last row of dummies (and under the spare corners of the outer `cint` columns), and the `vss` lines of
the outer gaps and the `cin_top` lines ran 7 to 16 um past their last jumper.

The two shields keep the exits of the two capacitors from facing each other in the open, which the tests
bound up to 10 um apart. Below the shields' ends only `cin_bot`'s exit runs on Metal4, because the `cint`
tracks land on their risers above the bar. Up to 8945034 they ran down over the bar to land on it, so over
the bar's 0.77 um the exits faced each other with no shield between. In `cap_int` and `cap_cc` they were
8.23 um apart, 0.0093 fF by the test's bound and just beyond the 8 um up to which Magic counts sidewall
coupling. In `cap_cm`, with its smaller units, they were 7.23 um apart, 0.0105 fF by the bound, over the
test's 0.01 fF, and Magic saw them too. A shield over the bar's height would have crossed the bar, so the
`cint` landings moved up instead, and the bound now reads 0 in all three arrays.

## Extraction

Every figure below comes from one run, `make emit` followed by `signoff run signoff/sc_biquad.toml --only
drc,lvs,pex,lef`, and is read from `build/signoff/sc_biquad/netlists/CELL.spice`, the netlist that
`signoff extract signoff/sc_biquad.toml CELL` also writes. The figures are from commit aa24eb1, and those in
parentheses are from 8945034, before the edge margin and the risers, where they differ.

The landings under the ring stacks' TopVia1 face only the frame and the dummies. The same run on 59b10d3,
which has no landings, and on 5d921c3, which adds them, gives byte for byte the same netlists of all three
arrays.

Magic does not lump the substrate into `vss` here. The arrays have no substrate tie, so the netlist keeps an
`untied_substrate` node, tied to ground through 1 mOhm, and gives each net's capacitance to it as a
coupling capacitor of its own. The substrate columns therefore come from the same run as the `vss` columns.

| Net of `cap_int` (fF) | to `vss` | to substrate | to ground in all |
|---|---|---|---|
| `cint_bot` | 55.57 | 14.88 (14.77) | 70.45 (70.33) |
| `cin_bot` | 16.05 | 3.34 (3.33) | 19.39 (19.38) |
| both bottom plates | 71.62 | 18.22 (18.10) | 89.85 (89.72) |
| `cint_top` | 18.87 | 5.53 | 24.39 |
| `cin_top` | 4.62 | 1.87 | 6.49 |
| both top plates | 23.49 | 7.40 | 30.89 |

| Coupling between plates of `cap_int` (fF) | |
|---|---|
| `cint_bot`-`cin_bot` | 0.257 (0.256) |
| `cint_bot`-`cin_top` | 0.440 |
| `cin_bot`-`cint_top` | 0.180 |
| `cint_top`-`cin_top` | 6.922 |
| `cint_bot`-`cint_top` (beside the MIM) | 8.348 (8.338) |
| `cin_bot`-`cin_top` (beside the MIM) | 2.763 |

The frame and dummies couple 61.83 fF (61.82 fF) from `vss` to the substrate. The report's wiring figure,
the sum of all these, is `cap_int.wiring_fF` = 201.47 fF (201.33 fF).

The edge margin moved no capacitor. The top plates agree with 8945034 to 0.001 fF. The bottom plate of
`cint` gained 0.12 fF to the substrate, from its four Metal3 risers and the bar's 95 nm move down, and 0.01 fF
to its own top plate. `cin_bot` gained 0.01 fF from the 0.125 um that its exit grew at the south edge.

At 8b376a4, before the unit cell and the trimming of the dangling metal, the bottom plates of `cap_int` had
80.21 fF to `vss` and 19.21 fF to the substrate (99.43 fF in all), the top plates 32.92 fF in all, and the
wiring figure was 213.38 fF. The trimming took 8.6 fF to `vss` and 1.1 fF to the substrate off the bottom
plates, most of it under the dummies, where the signal tracks no longer run. Between the two bottom plates
0.257 fF remains, through the Metal4 crossing of `cin_bot` over the `cint_bot` bar and through the substrate.

`python3 doc/figures/cap_ratio.py build/extracted/cap_int.spice cint cin` turns the netlist into the ratio
that an integrator sees with both top plates on the virtual ground: 3.1976 against 16/5, or -0.08% (3.1975).
The top plates' coupling to each other and to `vss` costs nothing in that wiring, because both top
plates sit at the virtual ground in both phases. They load the amplifier's input with 30.89 fF, of which
7.40 fF goes to the substrate. With one top plate and one bottom plate on the virtual ground, the ratio would
move by -2.6% or +0.7%, which is why the cell brings both top plates to the north edge.

The other two arrays moved alike:

| Net (fF) | to `vss` | to substrate | to ground in all |
|---|---|---|---|
| `ccp_bot` | 26.61 | 7.15 (7.11) | 33.76 (33.72) |
| `ccn_bot` | 13.21 (13.20) | 2.76 | 15.97 (15.96) |
| `ccp_top` and `ccn_top` | 19.82 | 5.84 | 25.66 |
| `csa_bot` | 10.34 (10.33) | 3.67 (3.61) | 14.02 (13.94) |
| `csb_bot` | 5.22 | 1.08 (1.06) | 6.31 (6.28) |
| `csa_top` and `csb_top` | 11.90 | 4.39 | 16.30 |

Their bottom plates couple by 0.234 fF (0.233) in `cap_cc` and 0.158 fF (0.167) in `cap_cm`, where the
0.0105 fF of open Metal4 sidewall is gone. The wiring figures are `cap_cc.wiring_fF` = 129.90 fF (129.84)
and `cap_cm.wiring_fF` = 64.89 fF (64.78). At 8b376a4 they were 136.81 and 70.36 fF.

The wiring over each plate, from `$PYTHON_EXE doc/figures/cap_wiring_area.py build/gds/cap_int.gds` at
aa24eb1, is 14.0 um2 of TopMetal2 and 10.78 um2 of Metal4 on all 49 units. Before the mesh and the equal
straps (32bedf1) it ranged from 9.0 to 22.2 um2 and from 4.9 to 10.8 um2, and the bottom plates coupled by
14.6 fF.

## Cost

The cell is 65.15 x 72.26 um (4708 um2), because a TopMetal2 line fits between two plates. The edge margin
takes 100 um2 of that. `cap_cc` is 2983 um2 and `cap_cm` 1630 um2 (2908 and 1572 um2 at 8945034). An array of B with
a single unit is refused, since its column could not reach a gap line, and so is an outermost A column with
fewer than two units.

## Tests

`tests/cap_array.rs` holds the checks on the drawn geometry, on `cap_int`, `cap_cc`, `cap_cm` and arrays with
one and three A columns a side.

| Test | Holds |
|---|---|
| open sidewall | the open sidewall coupling between the two bottom-plate nets on Metal3, Metal4 and Metal5, bounded from Magic's sidewall values, is under 0.01 fF in every array, the 3.5 um units of `cap_cm` among them (the old array's 70 um facing edge at 0.24 um reads 14.25 fF) |
| same wiring | the TopMetal2, TopMetal1, TopVia2 and Metal4 area over every plate is equal |
| edges | the outline holds every shape, each pin ends at its edge margin on its own edge, and the top-plate exits come in mirrored pairs |
| unit cell | the GDS holds one unit structure and a reference per position, the netlist one unit subcircuit and an `X` line per position, and the flattened cell equals the described wiring |
| below the frame | Metal4 below the frame is an exit, or a `vss` shield between the exits of the two capacitors that crosses no bar |
| under a dummy | no bottom-plate track runs under a dummy beyond its last unit |
| tied down | every `vss` Metal4 piece lands on a via |
| cuts on their metals | every Via3, Via4, TopVia1, TopVia2 and Vmim lies wholly on shapes of its own net on the layer below and the layer above it; in `cap_cm`, without the TopVia1 landings, or with their inner edge one grid step short of the via's edge, all ten ring-stack vias are found |
| gap lines | every gap line ends at its outermost jumper, its bar or the north edge |

Two more tests in `tests/cells.rs` take the three arrays as the design files size them.
`every_capacitor_array_keeps_the_edge_margin_and_ends_its_pins_at_it` finds no shape nearer the outline
than its margin, and finds exactly one once any pin is one grid step longer.
`capacitor_arrays_abut_each_other_and_the_ring_cells` places them against each other and against `pair_n`,
`pair_p` and `mos_p` as the assembly above does, and checks the spaces of Metal3 to TopMetal2, their vias,
the MIM and Mn.e across the edge. Two `cap_int` stacked hold exactly TM2.b, and one grid step closer breaks it.
