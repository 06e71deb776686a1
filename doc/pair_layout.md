# Input pair layout

The input pairs `pair_n` and `pair_p` are drawn by `Pair` in `src/cells/pair.rs`. Each device is
20/1 um in 8 fingers, placed in two cross-coupled rows (ABBA over BAAB) with a dummy finger at each row
end, inside a closed tie ring with contacts and Metal1. The device sizes and the finger placement are
the same as before this change. What changed is how the gates and drains are wired to their pins, and
the room the cell keeps around its ring.

## Gate and drain routing

Both rows contact their A gates from above and their B gates from below. The channel between the rows
therefore holds two Metal1 straps, the A strap of the lower row and the B strap of the upper row, and
each gate net has one more strap outside the rows (B below the lower row, A above the upper row). The
dummies are contacted on the outer side of their row. Because the A heads of the lower row now face the
B heads of the upper row, the row pitch grew by 0.21 um (finger width plus two gate heads and Gat.b1).

Every strap climbs to Metal2 at the end that faces its riser, and every Metal2 bus runs on to its own
riser. Each row has three Metal2 tracks in the order `da`, `s`, `db` from the bottom up, so the source
track shields the two drain tracks from each other.

The risers are vertical Metal3 lines beside the rows, placed as mirror images about the pair's axis:

```
  ga  s  da  [ rows ABBA / BAAB ]  db  s  gb
```

So the `ga` and `gb` wiring is the same shape mirrored, and likewise for `da` and `db`. An `s` riser
lies between each gate riser and its drain riser. All six risers share one span over the rows, so a
gate stub crosses the same risers on either side.

## Pins

The risers are the pins. Gates leave at the south edge, toward the input network, and drains and source
leave at the north edge, toward the folded cascode. In the LEF the Metal3 risers are PIN shapes, and no
shape that a pin covers is repeated under OBS. The straps and buses inside the ring stay OBS.

| Pin | Layer | Edge | x in pair_n (um) |
|-----|-------|------|------------------|
| ga | Metal3 | south | 0.78 to 0.98 |
| s | Metal3 | north | 1.52 to 1.72 and 18.58 to 18.78 |
| da | Metal3 | north | 2.26 to 2.46 |
| db | Metal3 | north | 17.84 to 18.04 |
| gb | Metal3 | south | 19.32 to 19.52 |
| vss (vdd in pair_p) | Metal1 | bottom side of the ring | |

`mos_n` and `mos_p` get the same treatment, with `g` on the left running south and `s` (left) and `d`
(right) running north (`doc/mos_layout.md`).

## Ring margin and outline

Every ring cell (`Pair`, `Mos` and `GuardRing`) draws a `prBoundary.drawing` rectangle as its outline,
so the LEF SIZE and the GDS origin include the margin. Between its outermost ring layer and the outline
each cell keeps half of every space that its ring needs from a neighbour's ring. Two cells of any
polarity can then be placed edge to edge. The values are read from the kit's rule file at run time
(`GuardRing::margin`).

| Cell type | Outermost layer | Margin | Set by |
|-----------|-----------------|--------|--------|
| n (ptap ring) | pSD | 0.155 um | pSD.b / 2 |
| p (ntap ring) | NWell | 0.31 um | NW.b / 2 |

With these values a ptap ring sits 0.185 um inside its outline and an NWell 0.31 um, so an n cell next
to a p cell leaves 0.495 um from NWell to ptap against the 0.24 um of NW.f. The other rules in the
margin (NW.f, pSD.d1, Act.b and M1.b, each halved) are met with room to spare. The test
`ring_cells_abut_in_every_pairing` places every pairing of the four ring cells east and north of each
other and checks these spaces on the drawn shapes.

An assembly of all 16 east pairings, drawn once for this note and not committed, was run through the
kit's KLayout decks. Before this change it gave 8 NW.f and 22 Act.b errors. Now it is clean, provided the
two vdd rings of a p|p pairing are joined, as the block routing will do. Left on different nets, the
wells fall under the net-aware rules NW.b1 (1.8 um), NBL.c and NBL.d instead. Cells placed north of each
other meet pin to pin on Metal3, and unaligned pins give M3.b errors there, so we place these cells side
by side or leave a routing channel above them.

## Extracted wiring capacitance

The figures come from `make emit` followed by `signoff extract signoff/sc_biquad.toml pair_n pair_p`.
A net's total is the sum of every `Cw*` element in `build/extracted/CELL.spice` that touches the net,
the body and (in pair_p) the untied substrate included. The figures before the change were extracted
at commit 165f8db, whose pair layout is the one of 32bedf1, and the figures after it at commit 748d35d.
All values are in fF.

| Figure | pair_n before | pair_n after | pair_p before | pair_p after |
|--------|---------------|--------------|---------------|--------------|
| ga total | 6.32 | 9.50 | 6.37 | 9.57 |
| gb total | 9.05 | 9.49 | 9.10 | 9.56 |
| da total | 8.76 | 8.67 | 8.78 | 8.73 |
| db total | 8.37 | 8.66 | 8.39 | 8.72 |
| ga to da | 0.841 | 1.014 | 0.841 | 1.015 |
| gb to db | 1.225 | 1.010 | 1.225 | 1.010 |
| ga to db | 0.291 | 0.399 | 0.291 | 0.399 |
| gb to da | 0.229 | 0.399 | 0.229 | 0.399 |
| da to db | 2.767 | 0.196 | 2.767 | 0.196 |

The two halves now match within 0.01 fF. The price is on `ga`, which used to be a short Metal1 bridge
and now has a riser to the south edge like `gb`, so it carries 3.2 fF more. In pair_n that is 1.4 fF
more to the ring and substrate, 0.8 fF more to `s` and 0.6 fF more to `gb`, whose strap now faces it
across the channel between the rows. The drain to drain coupling fell by more
than a factor of ten, because the source track now sits between the drain tracks.
