# Single devices: mos_n and mos_p

`Mos` in `src/cells/mos.rs` draws one thick-oxide transistor in a row of gate fingers on a single
diffusion strip, inside its own tie ring. The design file sizes `mos_n` at W/L = 9/0.5 um in three
fingers with dummies, and `mos_p` at 6/0.4 um in two fingers without. The amplifier's single devices
(`out_*`, `rep_*`, `casc_*`, `ab_*`, `cbias_*`, `sw_*`) are the same struct at the sizes that sizing
writes.

```
  riser  g s                          d
  gate         x   g   g   g   x              x: dummy, tied up into the ring
  strip      s   s   d   s   d   d
```

The row starts on a source, so an odd finger count ends on a drain. Every gate is contacted above the
strip, and a Metal1 strap joins the gate heads. Each source and drain has a contact column with a Metal1
strap, and a Metal2 bus per net runs over the strip with a Via1 on every column of its net. The gate
leaves on a Metal3 riser two tracks left of the strip and runs to the south edge. The source riser is one
track left and the drain riser one track right, and both run to the north edge. The ring is ptap on `vss`
around `mos_n` and ntap on `vdd` around `mos_p`, and its Metal1 bottom side is the body pin.

| Cell | Size | Area |
|---|---|---|
| `mos_n` | 8.68 by 5.24 um | 45.48 um2 |
| `mos_p` | 6.57 by 5.97 um | 39.22 um2 |

## Dummies

With `dummies = true` a dummy finger of the device's finger width and length stands at each end of the
row. Its inner diffusion is the device's end diffusion, and its outer diffusion is on the same net, so
no current can flow through it. Its gate is on the off rail, which is the body net (`vss` for nmos,
`vdd` for pmos). The netlist of `mos_n` reads:

```
XM1 d g s vss sg13_hv_nmos w=9u l=0.5u ng=3 m=1
XMD1 s vss s vss sg13_hv_nmos w=3u l=0.5u ng=1 m=1
XMD2 d vss d vss sg13_hv_nmos w=3u l=0.5u ng=1 m=1
```

After an even finger count the right dummy sits on `s` instead of `d`.

In the layout the dummy's gate head is not strapped with the device's gates. Its 0.26 um Metal1 pad runs
straight up into the top side of the tie ring. The outer diffusion keeps its own column and its Via1 onto
the net's Metal2 bus. In `mos_n` the tie crosses the 0.34 um between the gate heads and the ring, and it
stays 0.62 um from the end of the gate strap and from the strap's Via1 landing, where M1.b asks for
0.18 um. `route_row_with_rail` leaves the dummies' pads to the cell, which draws the ties once the
ring is placed. `route_row` without a rail still ties a dummy gate to its outer diffusion, as `Mirror`
draws its own, whose source is a rail in every mirror of the amplifier.

Before commit 5de159c the dummies had all three terminals on their end net (`XMD2 d d d vss`), which
hung a dummy gate on the drain. The read-back below compares `signoff extract signoff/sc_biquad.toml
mos_n` at 8b376a4 with the same command at bbc37d3. The devices of the extracted netlist change as
intended:

| Device | 8b376a4 | bbc37d3 |
|---|---|---|
| drain-side dummy | `X1 d d d vss` | `X1 d vss d vss` |
| source-side dummy | `X2 s s s vss` | `X2 s vss s vss` |

The wiring capacitances of Magic's extraction, in fF:

| Between | 8b376a4 | bbc37d3 |
|---|---|---|
| d and g | 0.270 | 0.237 |
| d and s | 0.778 | 0.768 |
| d and vss | 0.869 | 0.657 |
| g and s | 0.572 | 0.511 |
| g and vss | 1.423 | 1.517 |
| s and vss | 0.727 | 0.516 |

The Metal1 that joined each dummy's pad to its outer column is gone, so `d` and `s` lose about 0.2 fF to
`vss`, and the gate strap gains 0.09 fF to the vss ties beside it. The riser ends moved half a Metal3 space
inside the outline later, and `signoff run signoff/sc_biquad.toml --only drc,lvs,pex,lef` at 5dc3783 reads
d and g 0.237, d and s 0.767, d and vss 0.651, g and s 0.510, g and vss 1.510, and s and vss 0.510 fF,
within 0.007 fF of the bbc37d3 column. With the devices included,
`doc/figures/mos_n_dummies.sp` (both extractions inline, g at 1.2 V, d at 1.65 V, tt, 27 C) gives the
whole capacitance of each node:

| Node | 8b376a4 | bbc37d3 |
|---|---|---|
| d | 8.37 fF | 8.06 fF |
| g | 19.49 fF | 19.49 fF |
| s | 18.61 fF | 17.70 fF |

The dummy's gate on `d` held about as much capacitance to the body as its overlap to `vss` holds now,
so the drain sheds only 0.3 fF. What changes is that no gate of a dummy sits on a signal net.

## In the amplifier

Four sized cells carry dummies: `out_p` and `out_n` with even finger counts, whose dummies sit on their
source, which is the rail, and the diode-connected replicas `rep_p` (three fingers) and `rep_n` (one),
whose drain-side dummy had its gate on the diode node. `signoff run signoff/sc_biquad.toml --only spec`
on the schematic gives the same least figures at 8b376a4 and bbc37d3, and no point of the 27 moves by
more than 0.0001 in any of the three rows:

| Figure | Least | Where |
|---|---|---|
| `dc_gain` | 89.497 dB | ff, 2.7 V, 125 C |
| `phase_margin` (`pm_dm_deg`) | 62.951 deg | ff, 2.7 V, -40 C |
| `cm_phase_margin` (`pm_cm_deg`) | 55.965 deg | ff, 2.7 V, 125 C |

## One-finger gate strap

A single finger's gate strap is one contact pad, and even with the Via1 landing that its riser adds it
holds 0.0725 um2 of Metal1 against the 0.09 um2 of M1.d. `route_row` therefore grows a strap below the
minimum area along the row about its gate, to 0.57 um in a 0.16 um pad (0.091 um2). This is drawn in
`ab_n`, `rep_n`, `sw_n` and `sw_p`, which failed M1.d before commit f4ab39e.

## Drawing time

`FingerRow::draw` and `route_row` are linear in the finger count. The row router used to look each gate
net up in the list of diffusion nets, which made a row quadratic. It now gathers the columns of every
net in one pass and keeps the straps in a map. `cargo test --locked --test finger_rows row_timing --
--ignored --nocapture` draws one device of 5 um fingers straight through `route_row` and prints the
time it took (the thread's CPU time in the runs below). It ran at bbc37d3, and at 8b376a4 with the test file cut to its timing part:

| Fingers | 8b376a4 | bbc37d3 |
|---|---|---|
| 1,000 | 0.020 s | 0.006 s |
| 10,000 | 2.06 s | 0.050 s |
| 100,000 | 170.7 s | 0.480 s |

The test `a_row_four_times_as_long_takes_about_four_times_the_work` does not read a clock. It runs
valgrind's callgrind on rows of 1,000, 2,000 and 4,000 fingers and compares the instruction counts.
The growth from 1,000 to 4,000 fingers over the growth from 1,000 to 2,000 is 3 for a linear drawing
and 5 for a quadratic one, and the test requires less than 4. At 927f8d0 it read 3.01. With one
`Vec::contains` over the diffusions added per gate, it read 4.88 and failed.
