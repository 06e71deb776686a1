# Input pair layout

The input pairs `pair_n` and `pair_p` are drawn by `Pair` in `src/cells/pair.rs`. Each device is
20/1 um in 8 fingers, placed in two cross-coupled rows with a dummy finger at each row end, inside a
closed tie ring with contacts and Metal1. The bottom row is ABBA and the top row is BAAB, each letter a
two-finger unit around a shared source.

## Gate and drain routing

Both rows contact their A gates from above and their B gates from below. Each gate net therefore has
two Metal1 straps, one in the channel between the rows and one outside them. In `pair_n` they lie at:

| Strap | Net | y in pair_n (um) | x in pair_n (um) |
|-------|-----|------------------|------------------|
| above the top row | ga | 7.335 to 7.495 | 7.95 to 12.35 |
| channel, top side | gb | 4.355 to 4.515 | 5.19 to 15.11 |
| channel, bottom side | ga | 3.805 to 3.965 | 5.19 to 15.11 |
| below the bottom row | gb | 0.825 to 0.985 | 7.95 to 12.35 |

The gate straps are therefore not mirror images of each other. They are the same under a half turn
about the middle of the channel: turned by 180 degrees, each `ga` strap lands on a `gb` strap. The two
channel straps run side by side for 9.92 um, 0.39 um apart, and couple the gates by 1.725 fF (table
below). Because the A heads of the bottom row face the B heads of the top row, the row pitch holds two
gate heads, Gat.b1 and a Via1 landing on each channel strap.

Every strap climbs to Metal2 at the end that faces its riser, and every Metal2 bus runs on to its own
riser. Each row has three Metal2 tracks in the order `da`, `s`, `db` from the bottom up, so the source
track shields the two drain tracks from each other.

The risers are vertical Metal3 lines beside the rows, placed as mirror images about the pair's axis:

```
  ga  s  da  [ BAAB over ABBA ]  db  s  gb
```

So the risers and buses of `ga` and `gb` are mirror images, and likewise for `da` and `db`, while the
straps are half-turn images. An `s` riser lies between each gate riser and its drain riser. All six
risers share one span over the rows, so a gate stub crosses the same risers on either side.

## Dummies

Each row has a dummy finger at each end, of the devices' finger width and length. Both of its
diffusions are on `s` (the inner one is shared with the unit beside it), and its gate is on the body
net, `vss` in `pair_n` and `vdd` in `pair_p`. In the amplifier `s` is the tail node (`tailn`, `tailp`,
and `es` of the error amplifier), so a dummy gate on `s` would load a signal net. The netlist of
`pair_n` holds four dummies:

```
XMDL0 s vss s vss sg13_hv_nmos w=2.5u l=1u ng=1 m=1
XMDR0 s vss s vss sg13_hv_nmos w=2.5u l=1u ng=1 m=1
XMDL1 s vss s vss sg13_hv_nmos w=2.5u l=1u ng=1 m=1
XMDR1 s vss s vss sg13_hv_nmos w=2.5u l=1u ng=1 m=1
```

A dummy is contacted on the outer side of its row, below the bottom row and above the top row (above
the row when there is only one). Its gate pad is not strapped to anything else and runs straight on
Metal1 into the ring side it faces, as in `Mos` (`doc/mos_layout.md`). The outer diffusion keeps its
own contact column and its Via1 onto the `s` bus. The ties are 0.26 um wide:

| Tie | pair_n x (um) | pair_n y (um) | pair_p x (um) | pair_p y (um) |
|-----|---------------|---------------|---------------|---------------|
| bottom row | 3.81 to 4.07, 16.23 to 16.49 | 0.185 to 0.985 | 4.175 to 4.435, 16.595 to 16.855 | 0.55 to 1.35 |
| top row | 3.81 to 4.07, 16.23 to 16.49 | 7.335 to 8.135 | 4.175 to 4.435, 16.595 to 16.855 | 7.70 to 8.50 |

The gate straps outside the rows end 3.88 um further in (x 7.95 and 12.35 in `pair_n`), so the ties
stand far more than M1.b (0.18 um) from the straps and their Via1 landings. In a single row the `ga`
strap above the row reaches the finger next to each dummy, and in `in_n` the tie still stands 1.12 um
from the strap's landing. The ties are mirror images about the pair's axis, so `ga` and `gb`, and `da`
and `db`, see the same ties. The coordinates are those of the LEF abstracts that `make emit` wrote at
commit bb1d52a. The test `pair_dummy_gates_reach_the_tie_ring_on_metal1_alone` (`tests/cells.rs`)
checks the ties for both polarities in one and two rows, together with the M1.b space to every other
Metal1 shape.

## Pins

The risers are the pins. Gates leave at the south edge, toward the input network, and drains and source
leave at the north edge, toward the folded cascode. Each riser stops 0.105 um inside its edge (see the
edge margin below). In the LEF the Metal3 risers are PIN shapes, and no shape that a pin covers is
repeated under OBS. The straps and buses inside the ring stay OBS.

| Pin | Layer | Edge | pair_n x (um) | pair_n y (um) | pair_p x (um) | pair_p y (um) |
|-----|-------|------|---------------|---------------|---------------|---------------|
| ga | Metal3 | south | 0.78 to 0.98 | 0.105 to 7.585 | 1.145 to 1.345 | 0.105 to 7.95 |
| s | Metal3 | north | 1.52 to 1.72, 18.58 to 18.78 | 0.735 to 8.215 | 1.885 to 2.085, 18.945 to 19.145 | 1.10 to 8.945 |
| da | Metal3 | north | 2.26 to 2.46 | 0.735 to 8.215 | 2.625 to 2.825 | 1.10 to 8.945 |
| db | Metal3 | north | 17.84 to 18.04 | 0.735 to 8.215 | 18.205 to 18.405 | 1.10 to 8.945 |
| gb | Metal3 | south | 19.32 to 19.52 | 0.105 to 7.585 | 19.685 to 19.885 | 0.105 to 7.95 |
| vss, vdd | Metal1 | south side of the ring | 0.185 to 20.115 | 0.185 to 0.485 | 0.55 to 20.48 | 0.55 to 0.85 |

`pair_n` is 20.30 by 8.32 um and `pair_p` 21.03 by 9.05 um. `mos_n` and `mos_p` get the same treatment,
with `g` on the left running south and `s` (left) and `d` (right) running north (`doc/mos_layout.md`).

## Edge margin and outline

Every cell and block draws a `prBoundary.drawing` rectangle as its outline, so the LEF SIZE and the GDS
origin include the margin. The rule is that every shape keeps half of its layer's least space from the
outline, rounded up onto the 5 nm grid (`cells::edge::margin`). Two cells that both keep it hold the
full space across a shared edge, whatever each brings to that edge, so any two cells and blocks can be
placed edge to edge in any order and with any alignment. The tie rings keep more, because they also
hold the spaces between different ring layers of two neighbours (`GuardRing::margin`): NW.f between an
NWell and a ptap, pSD.d1 between pSD and an ntap, and pSD.b and NW.b themselves. The values are read
from the kit's rule file at run time.

The layers that a ring cell draws nearest its outline are these:

| Layer | Nearest shape | Half of its space | Kept in n cells | Kept in p cells |
|-------|---------------|-------------------|-----------------|-----------------|
| Metal3 | riser ends | Mn.b 0.21 / 2 = 0.105 | 0.105 | 0.105 |
| pSD | ptap ring | pSD.b 0.31 / 2 = 0.155 | 0.155 | 1.11 (device implant) |
| NWell | ntap ring | NW.b 0.62 / 2 = 0.31 | none drawn | 0.31 |
| Activ | ring | Act.b 0.21 / 2 = 0.105 | 0.185 | 0.55 |
| Metal1 | ring | M1.b 0.18 / 2 = 0.09 | 0.185 | 0.55 |
| Cont | ring | Cnt.b 0.18 / 2 = 0.09 | 0.255 | 0.62 |
| Metal2 | buses | Mn.b 0.21 / 2 = 0.105 | 0.735 | 1.10 |
| GatPoly | dummy fingers | Gat.b1 0.25 / 2 = 0.125 | 0.755 | 1.12 |
| ThickGateOx | devices | TGO.b 0.27 / 2 = 0.135 | 0.805 | 1.17 |

The figures are those of `pair_n` and `pair_p`; `mos_n`, `mirror_n`, `res_eight`, `bias_n` and `res_cm`
keep the same n values, and `mos_p` the p values. An n cell next to a p cell leaves 0.495 um from
NWell to ptap against the 0.24 um of NW.f. No shape near an edge is wide enough for the wide-line
spaces. A riser end is 0.2 um wide against the 0.39 um of Mn.e, and two ring sides, 0.3 um wide, stand
0.37 um apart, more than the 0.22 um that M1.e asks of wider lines.

Before this rule, riser ends and the gate bar of `twin_n` were the only shapes that reached the
outline. Two cells stacked with an edge aligned then brought riser ends of different nets diagonally
close (M3.b), or made them touch (M3.a and a short). A block that joins two cells bridges the margins of both: `twin_n` runs its gate
bar a full Metal3 space below its cells, and `pair_stack` brings the pins at its seam out on Metal4.

The tests `every_ring_cell_kind_keeps_its_riser_ends_at_the_edge_margin` and
`ring_cells_abut_in_every_pairing` (`tests/cells.rs`) check every ring cell kind: each riser stops
exactly at the margin, one grid step further is caught, and every pairing east and north of each other,
with either edge level and either orientation, keeps the spaces of the table and NW.f and pSD.d1.

An assembly of every ordered pairing of `mos_n`, `mos_p`, `pair_n`, `pair_p`, `mirror_n`, `res_eight`,
`twin_n`, `bias_n` and `res_cm`, east of each other with bottoms or tops level and north of each other
with west or east edges level, each second cell as drawn and mirrored (648 placements), was drawn once
for this note and not committed, and run through `signoff run` with `--only drc` on a scratch
configuration. On the views of commit 8b376a4 it gave 45 M3.b and 36 M3.a errors. The one pairing of
the issue alone (`pair_n` on `pair_p`, west edges level) gave its 0.175 um at (19.232, 9.05). On the views of
commit 0ffcbd5, with `pair_stack` added (800 placements), it gives no Metal3 error. What is left is the
net-aware well rules NW.b1, NBL.c and NBL.d, and only where two p cells meet: their two vdd rings are
different nets until the block above joins them, as it must.

The capacitor arrays keep the same margins, and a wider one along their wide Metal lines, as
`doc/cap_array.md` describes under Edges and pins.

## Stacked pairs

`pair_stack` (`Stack` in `src/blocks/stack.rs`) places `pair_n` on `pair_p` with their west edges
level. The gates of `pair_p` keep their pins at the block's south edge, and the drains and source of
`pair_n` keep theirs at the north edge. The pins that meet at the seam (`da`, `db` and `s` of
`pair_p`, `ga` and `gb` of `pair_n`) each climb through a Via3 near the end of their riser and run on
Metal4 to the nearer side edge, stopping at its margin. Each pin of one cell and side has its own
Metal4 track, and the tracks start one pitch in from the seam on either side. The block is 21.03 by
17.37 um.

A signal port takes the name of its cell in front (`pair_n_ga`, `pair_p_db`), and the supplies keep
theirs, `vdd` from `pair_p` and `vss` from `pair_n`. A stack whose two cells have a supply of one name
is refused, since the block does not join rings. A cell is also refused when it does not keep the edge
margin, draws on Metal4, or has a signal pin that is not a Metal3 riser stopping at the margin of its
north or south edge.

| Pin | Layer | Edge | x (um) | y (um) |
|-----|-------|------|--------|--------|
| pair_p_ga, pair_p_gb | Metal3 | south | as in pair_p | 0.105 to 7.95 |
| pair_p_s | Metal4 | west and east | 0.105 to 2.13, 18.90 to 20.925 | 8.29 to 8.49 |
| pair_p_da | Metal4 | west | 0.105 to 2.87 | 7.88 to 8.08 |
| pair_p_db | Metal4 | east | 18.16 to 20.925 | 7.88 to 8.08 |
| pair_n_ga | Metal4 | west | 0.105 to 1.025 | 9.61 to 9.81 |
| pair_n_gb | Metal4 | east | 19.275 to 20.925 | 9.61 to 9.81 |
| pair_n_da, pair_n_db, pair_n_s | Metal3 | north | as in pair_n | 9.785 to 17.265 |
| vdd | Metal1 | pair_p's ring | 0.55 to 20.48 | 0.55 to 0.85 |
| vss | Metal1 | pair_n's ring | 0.185 to 20.115 | 9.235 to 9.535 |

## Extracted wiring capacitance

The figures come from `make emit` followed by `signoff run signoff/sc_biquad.toml --only
drc,lvs,pex,lef` at commit bb1d52a, which passed all four checks for every cell. A net's total is the
sum of every `Cw*` element in `build/signoff/sc_biquad/netlists/CELL.spice` that touches the net, the
ring, the substrate (lumped with vss) and the other pair of the stack included. All values are in fF.

| Figure | pair_n alone | pair_n in pair_stack | pair_p alone | pair_p in pair_stack |
|--------|--------------|----------------------|--------------|----------------------|
| s total | 17.946 | 17.959 | 18.058 | 19.294 |
| ga total | 9.485 | 9.583 | 9.557 | 9.585 |
| gb total | 9.479 | 9.637 | 9.549 | 9.575 |
| da total | 8.653 | 8.626 | 8.713 | 9.356 |
| db total | 8.650 | 8.652 | 8.709 | 9.318 |
| ga to da | 1.013 | 1.014 | 1.014 | 1.035 |
| gb to db | 1.010 | 1.010 | 1.010 | 1.026 |
| ga to db | 0.399 | 0.399 | 0.399 | 0.399 |
| gb to da | 0.399 | 0.399 | 0.399 | 0.399 |
| da to db | 0.196 | 0.196 | 0.196 | 0.196 |
| ga to gb | 1.725 | 1.725 | 1.725 | 1.725 |
| s to the body | 1.605 | 1.584 | 1.568 | 1.601 |

Alone, the two halves of each pair match within 0.008 fF. Shortening the risers to the margin took
0.007 to 0.012 fF off each total (at commit 8b376a4 `pair_n` had 9.496, 9.489, 8.668 and 8.664).

Tying the dummy gates to the body took 1.75 to 1.78 fF off `s` in every column, against the same
command at commit 8945034, where the dummies' gates were still on `s` (`s` had 19.693, 19.714, 19.826
and 21.069 fF). Most of it is the Metal1 that joined each dummy's gate pad to its outer column, which
sat between `s` and the ring: `s` to the body fell from 3.000 to 1.605 fF in `pair_n`. Each gate and
each drain lost 0.002 to 0.003 fF, with the two halves of every pair moving alike, and each gate now
has 0.099 fF less to `s` and 0.096 fF more to the body.

In the stack the halves match within 0.054 fF (`pair_n` gates) and 0.038 fF (`pair_p` drains). The
seam is not symmetric, for two reasons. `pair_n` is 0.73 um narrower than `pair_p`, so with west edges
level its `gb` riser end sits 0.175 um diagonally from the east `s` riser end of `pair_p`, while its
`ga` riser end faces nothing comparable at the west. Its `gb` line also runs 0.73 um further to its
edge. This gives `gb` 0.092 fF to `pair_p_s` against 0.045 fF for `ga`, and 0.101 fF to `pair_p_db`
against 0.001 fF from `ga` to `pair_p_da`. Second, the south edge of `pair_n` carries only `gb`'s strap,
which climbs at the east end, so `pair_p_db` couples 0.140 fF to `pair_n` nets where `pair_p_da` couples
0.007 fF, and `da` takes the difference from the substrate and the `vss` ring (0.363 against 0.200 fF).
With the first Metal4 tracks at the least space from the seam (commit 49281d9, same command), the
`pair_n` gates differed by 0.141 fF (9.698 against 9.839 fF), which is why the tracks now start one
pitch in. `pair_stack.wiring_fF` is 69.88 fF (72.71 fF with the dummy gates on `s`).
