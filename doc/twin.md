# twin_n: two placed mos_n with one gate

`twin_n` is the first block that places other cells rather than drawing everything flat. `Twin` in
`src/blocks/twin.rs` places the `mos_n` cell of the design file twice. The first placement is not moved.
The second is its mirror image about the vertical axis, set against the right-hand edge of the first:

```
  g  s  [ mos_n ]  d | d  [ mos_n mirrored ]  s  g
  ================= gate bar (Metal3) =================
```

The two drains therefore face each other across the middle of the block. The two gate pins are at the
outer ends, at the south edge of each cell.

## Wiring the block draws itself

- **Gate bar.** A Metal3 bar 0.2 um wide runs under both cells from one gate pin to the other. The
  cells keep only half of the Metal3 space from their outline (`doc/pair_layout.md`, edge margin), so
  the bar lies a full space, 0.21 um, below them. A stub runs from the bar over the end of each gate
  riser, overlapping it by the bar's width. The bar is the block's `g` pin and keeps the edge margin
  (0.105 um) from the block's south edge.
- **Body.** The Metal1 south sides of the two tie rings are level and face each other across the gap
  between the cells. A Metal1 bridge joins them, overlapping each ring side by the ring's width. The two
  ring sides and the bridge are the block's `vss` pin.
- **Drains and sources.** These stay the children's Metal3 risers at the north edge, which stop at the
  edge margin. The block labels them `da`, `sa` (first placement) and `db`, `sb` (mirrored placement).
- **Outline.** A prBoundary outline covers both cells, the bar and the bar's margin.

The block's ports are `da db g sa sb vss`. Each takes its direction and use from the child's port that
it passes up: `g` is an input, `da` and `db` are outputs, `sa` and `sb` are inout, and `vss` is ground.

## Views

- **GDS.** The GDS holds `mos_n` once. `twin_n` places it by two structure references, the second one
  reflected and turned by 180 degrees, which is GDS's form of a mirror image about the y axis.
- **Netlist.** The netlist holds the `mos_n` subcircuit once, then `XA da g sa vss mos_n` and
  `XB db g sb vss mos_n`.
- **LEF.** The LEF takes its pins from the block's own labels and its obstructions from the flattened
  shapes of both placements.
- **Tests.** `tests/compose.rs` checks the views. It compares every pin of the mirrored placement with
  the child's pin sent from x to 2W - x, and every drawn layer of the flattened block with its own mirror
  image. It compares praxsize's flattening of this block, and of a block with `mos_n` in all eight
  orientations, box for box with KLayout's flattening of the written GDS.

## Sign-off and extraction

`signoff run signoff/sc_biquad.toml --only drc,lvs,pex,lef` at commit 5dc3783 passed drc, lvs, pex and
lef for `twin_n`, with an area of 98.08 um2. The cell is 17.36 by 5.65 um: two 8.68 by 5.24 um cells,
the 0.105 um gap to the bar, the 0.2 um bar and its 0.105 um margin. The dummy gates of `mos_n` are on
`vss` (`doc/mos_layout.md`). The capacitances below are the coupling terms of Magic's extraction in
`build/signoff/sc_biquad/netlists/twin_n.spice` of that run, in fF:

| Between | First placement | Mirrored placement |
|---|---|---|
| drain and gate | da-g 0.256 | db-g 0.256 |
| drain and source | da-sa 0.767 | db-sb 0.767 |
| drain and vss | da-vss 0.577 | db-vss 0.577 |
| source and gate | sa-g 0.531 | sb-g 0.531 |
| source and vss | sa-vss 0.504 | sb-vss 0.504 |
| total on drain | da 1.678 | db 1.678 |
| total on source | sa 1.803 | sb 1.803 |

The two halves agree to the last digit Magic prints. The drains couple to each other by 0.077 fF, across
the two abutted outlines. The sources couple by 0.001 fF. The gate carries 5.579 fF in all. One `mos_n`
alone carries 2.257 fF on its gate in the same run, so the two placements account for 4.51 fF and the
bar and its stubs add 1.06 fF, nearly all of it to vss. At 8b376a4, with the riser ends on the outline
and the dummy gates on the drain and source, each drain carried 1.946 fF and each source 2.100 fF.
