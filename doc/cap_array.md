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

## Unit and pitch

Every unit is drawn alike, dummies included. The MIM sits on its own Metal5 bottom plate (7.0 um, the MIM
plus the 0.6 um enclosure), with a TopMetal1 pad and Vmim array over it and one TopVia2 in the middle. A
2 um TopMetal2 strap covers the full height of the plate, and a Metal4 track pair runs under it (the
column's signal track at a quarter of the unit, its dummy track at three quarters). A unit lands its Via4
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
onto the frame, just outside the array. The dummy tracks rise into the frame through Via4. The port names
come from the design file's `roles`, so an array of the damping capacitor gets its own names.

## Extraction

Both runs are `make emit` followed by `signoff extract signoff/sc_biquad.toml cap_int`, and the coupling
capacitors are read from `build/extracted/cap_int.spice`. The old port names `a_*` and `b_*` are written
here as `cint_*` and `cin_*`.

| Coupling (fF) | before, 32bedf1 | after, ab5ba45 |
|---|---|---|
| `cint_bot`-`cin_bot` | 14.61 | 0.25 |
| `cint_bot`-`cin_top` | 0.62 | 0.51 |
| `cin_bot`-`cint_top` | 0.59 | 0.15 |
| `cint_top`-`cin_top` | 5.99 | 7.65 |
| `cint_bot`-`cint_top` (beside the MIM) | 8.23 | 8.38 |
| `cin_bot`-`cin_top` (beside the MIM) | 2.29 | 2.86 |
| `cint_bot`-`vss` | 54.6 | 63.1 |
| `cin_bot`-`vss` | 9.7 | 17.1 |
| `cint_top`-`vss` | 11.0 | 18.9 |
| `cin_top`-`vss` | 1.6 | 6.8 |

The bottom plates' coupling fell from 14.6 fF to 0.25 fF. What remains goes through the Metal4 crossing of
`cin_bot` over the `cint_bot` bar and through the substrate. `python3 doc/figures/cap_ratio.py
build/extracted/cap_int.spice cint cin` turns the table into the ratio that an integrator sees with both
top plates on the virtual ground: 3.1971 against 16/5, or -0.09% (-0.06% before). The top plates'
coupling to each other and to `vss` costs nothing in that wiring, because both top plates sit at the
virtual ground in both phases. They load the amplifier's input a little more (26 fF against 13 fF). With
one top plate and one bottom plate on the virtual ground, the ratio would move by -2.9% or +0.7%, which is
why the cell brings both top plates to the north edge.

The wiring over each plate, from `$PYTHON_EXE doc/figures/cap_wiring_area.py build/gds/cap_int.gds` on
the GDS of each commit, is below.

| Area over one plate (um2) | before, 32bedf1 | after, ab5ba45 |
|---|---|---|
| TopMetal2 | 9.0 to 22.2, eleven different values | 14.0 on all 49 units |
| Metal4 | 4.9 to 10.8, four different values | 10.78 on all 49 units |

## Cost

The cell grew from 50.4 x 55.7 um (2810 um2) to 64.9 x 71.0 um (4608 um2), because a TopMetal2 line now
fits between two plates. An array of B with a single unit is refused, since its column could not reach a
gap line, and so is an outermost A column with fewer than two units.

## Tests

`tests/cap_array.rs` holds the checks on the drawn geometry. It bounds the open sidewall coupling between
the two bottom-plate nets on Metal3, Metal4 and Metal5 from Magic's sidewall values. The bound must be
under 0.01 fF, where the old array's 70 um facing edge at 0.24 um reads 14.25 fF. The tests also compare
the TopMetal2, TopMetal1, TopVia2 and Metal4 area over every plate, put each pin on its edge, and refuse
bad roles.
