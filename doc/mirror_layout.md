# Current mirror layout

`Mirror` in `src/cells/mirror.rs` draws a ratioed current mirror. All its devices share one gate net
`g` and one source net `s`, and all have the same finger width and length. Each device is given as a
finger count. When `diode` is set, device 0 is diode-connected inside the cell. The design file's
`mirror_n` is a 1:2 nmos mirror with `fingers = [2, 4]`, 5 um fingers and L = 1 um. Its device 0 is
the diode.

The figures below were taken on the Mirror code that landed in commit fee7828.

## Netlist and ports

There is one device per entry of `fingers`, named `XM0`, `XM1` and so on, with w = finger times
fingers and ng = fingers. Each row has a dummy finger at each end, `XMDL0` and `XMDR0` (and `XMDL1`
and `XMDR1` in a second row). A dummy has its gate, source and drain on `s`, so netgen drops it.
Unlike the dummies of `Pair` and `Mos`, these keep their gates on `s`, because `s` is a supply rail
(`vss` or `vdd`) in every mirror of the amplifier.

The ports come in this order: `g`, then one drain port per device, then `s` and the body (`vss` or
`vdd`). A diode-connected device 0 has `g` as its drain and no port of its own, so `mirror_n` has
the ports `g d1 s vss`.

## Finger order

A drain diffusion lies between two fingers of the same device, and both row ends must be source.
Each device is therefore built from two-finger units around its own drain, with sources between the
units. An odd finger count is refused.

The units form a symmetric sequence. Half of each device's units are spread evenly from the row end
towards the centre, and the other half are placed as the mirror image. A device with an odd number of
units keeps one unit in the middle. Where several devices have an odd number of units, the one with
the fewest units goes nearest the centre. With at most one odd count, every device's centroid lies on
the row centre. Otherwise a device is off by the least that its unit count allows: for two devices of
3 units each, that is a sixth of a unit.

In `mirror_n`, counting the dummies as D:

```
  D  1 1  0 0  1 1  D        units 1 0 1; device 0 (the diode) in the middle
```

A mirror with more than 16 fingers is drawn in two rows when every finger count is a multiple of
four. The second row is the first one reversed, so every centroid lies on the cell centre even where a
single row could not manage it. `mirror_n` uses one row.

## Wiring and pins

- **Gates.** In a single row every gate is contacted from below, and one Metal1 strap joins the
  gates under the row. The dummies are contacted from above and tied to their outer source
  column. In two rows, each row's gates are contacted on the side away from the other row. The
  channel between the rows then holds only the dummies' heads.
- **Metal2 tracks.** Each drain net and `s` has a Metal2 bus over the row. A source track lies
  between every two drain tracks, so no two drains run side by side. The drains are placed
  symmetrically about the middle track, with a diode's drain and any drain without a partner in the
  middle. In `mirror_n` the order from the bottom up is the diode's drain (`g`), then `s`, then `d1`.
  Two rows use the same order.
- **Risers.** The risers are Metal3 lines beside the row, placed as mirror images about the cell's
  axis. From the outside in they are `g`, then `s`, then the drains. Two devices with equal finger
  counts form a pair: the first has its riser on the left and the second on the right. A drain
  without a partner has one riser on each side, and so do `g` and `s`. The diode's drain bus climbs to
  the `g` risers, and that is where device 0 is diode-connected.
- **Matched buses.** In a matched pair, the device whose units lie further out has the longer bus.
  Both buses are therefore stretched to mirror images of each other. Without the stretch, the outer
  device of a [4, 4] mirror carried 5.52 fF of wiring and the inner one 4.75 fF. With it, they carry
  5.536 and 5.538 fF.

The risers are the pins. `g` leaves at the south edge, facing whatever drives the gate. The drains and
`s` leave at the north edge, facing the load or cascode above. `mirror_n` is 17.54 by 7.27 um, with an
area of 127.52 um2:

| Pin | Layer | Edge | x in mirror_n (um) |
|-----|-------|------|--------------------|
| g | Metal3 | south | 0.78 to 0.98 and 16.56 to 16.76 |
| s | Metal3 | north | 1.52 to 1.72 and 15.82 to 16.02 |
| d1 | Metal3 | north | 2.26 to 2.46 and 15.08 to 15.28 |
| vss | Metal1 | bottom side of the ring | |

The ptap ring, its margin and the outline work as in `Pair` (`doc/pair_layout.md`).

## Sign-off

`make emit`, then `signoff run signoff/sc_biquad.toml --only drc,lvs,pex,lef -v`. For `mirror_n`,
drc found no violation, lvs matched 4 devices and 4 ports, pex gave 20.53 fF of wiring, and lef
passed its size, pins and cover checks. `make guard-rings` still checks only the pair cells. Run by
hand on `build/gds/mirror_n.gds`, `rules/guard_rings.py` finds its device inside a closed ptap ring.

## Extracted wiring capacitance

The figures come from `make emit` followed by `signoff extract signoff/sc_biquad.toml mirror_n`.
A net's total is the sum of every `Cw*` element in `build/extracted/mirror_n.spice` that touches the
net, the body included. All values are in fF.

| Net | Total | To g | To d1 | To s | To vss |
|-----|-------|------|-------|------|--------|
| g | 12.470 | | 1.050 | 5.483 | 5.937 |
| d1 | 6.598 | 1.050 | | 4.908 | 0.640 |
| s | 12.900 | 5.483 | 4.908 | | 2.508 |

The wiring adds up to 20.53 fF. The `g` figure also covers device 0's drain bus, which runs the whole
row to both `g` risers.

`mirror_n` has no two devices with equal finger counts. To check the halves, two mirrors were drawn
once from a design file that is not committed. Both are nmos with L = 1 um, 5 um fingers and
`diode = false`: `mirror_eq` with `fingers = [4, 4]` in one row (units `0 1 1 0`), and `mirror_eq2`
with `fingers = [12, 12]` in two rows. Both passed drc, lvs, pex and lef, and were extracted with
`signoff extract`, like `mirror_n`:

| Figure | mirror_eq d0 | mirror_eq d1 | mirror_eq2 d0 | mirror_eq2 d1 |
|--------|--------------|--------------|---------------|---------------|
| total | 5.536 | 5.538 | 15.254 | 15.253 |
| to g | 0.956 | 0.884 | 2.754 | 2.754 |
| to s | 4.089 | 4.089 | 11.373 | 11.369 |
| to vss | 0.380 | 0.455 | 0.662 | 0.665 |
| to the other drain | 0.110 | 0.110 | 0.465 | 0.465 |

In two rows, the halves agree on every term within 0.004 fF. In one row, the totals agree within
0.002 fF, but the split differs. The left drain's track lies below `s` and nearer the gate strap under
the row, so it has 0.072 fF more to `g`. The right drain's track lies nearer the top of the ring and has
0.075 fF more to `vss`. One strip cannot put both drains on the same track, so this difference stays.
We tried contacting the gates from below and above in turn, which makes the row the same when turned
half a turn. It cut the two differences to 0.045 and 0.028 fF, but left the totals 0.016 fF apart and
added 2.6 fF to `g`, so we did not keep it.
