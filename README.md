# praxsize

praxsize sizes a fully differential two-stage class-AB op-amp by gm/ID on IHP SG13G2 3.3 V devices and
writes every view of it from one typed description. Each device, pair, guard ring and capacitor array is
a Rust struct that writes its own ngspice netlist, GDS and LEF, so netlist and layout cannot drift apart.
The amplifier is proved inside a fully differential switched-capacitor biquad clocked at 10 MHz.

What exists today are the first drawn cells and one block built from them, listed in `design/first_cells.toml`:

| Cell | Struct | What it holds |
|---|---|---|
| `pair_n`, `pair_p` | `Pair` | thick-oxide input pairs, W/L = 20/1 um per device in 8 fingers, cross-coupled in two rows (BAAB over ABBA, two-finger units around a shared source), a dummy finger at each row end with its gate tied on Metal1 to the ring (`vss` or `vdd`), a closed ptap or ntap ring; Metal3 risers placed as mirror images are the pins, gates at the south edge and drains and source at the north edge (`doc/pair_layout.md`) |
| `cap_int` | `CapArray` | the 16:5 integrating and input capacitors (`cint`, `cin`) of one integrator half, `cap_cmim` units 5.8 um square in common centroid with a ring of dummy units, each plate in a grounded Metal5 mesh; each unit is drawn once as a cell of its own (`cap_unit_5u8`) and placed by reference; top plates leave at the north edge, bottom plates at the south edge, each pin ending at the edge margin inside the outline (`doc/cap_array.md`) |
| `mos_n`, `mos_p` | `Mos` | single thick-oxide devices in their own tie ring, with Metal3 risers as pins; `mos_n` has a dummy finger at each end with its gate on the off rail (`doc/mos_layout.md`) |
| `res_eight` | `Resistor` | a test resistor of the sense resistor's struct, 237.8 kOhm at tt and 27 C from eight straight `rhigh` bars (1 by 20 um) in series, joined by Metal1 at alternate ends, with a tied-off dummy bar at each end and a closed ptap ring; `a` and `b` leave on mirrored Metal3 risers at the south edge (`doc/resistor_layout.md`) |
| `twin_n` | `Twin` | a block of two `mos_n` placements side by side, the right one mirrored so the drains face each other; the gates meet on a Metal3 bar a full Metal3 space below the cells, which is the block's gate pin at its south edge, and the two tie rings are joined in Metal1 (`doc/twin.md`) |
| `pair_stack` | `Stack` | `pair_n` placed on `pair_p` with their west edges level; the pins that meet at the seam leave on Metal4 at the west and east edges, each port named after its pair (`pair_n_ga`, `pair_p_db`), with the supplies `vdd` and `vss` (`doc/pair_layout.md`) |

A unit is 51.4 fF at the typical corner, so the two capacitors are 0.822 and 0.257 pF. The figure comes from
`PDK=ihp-sg13g2 ngspice -b doc/figures/cap_unit.sp` at commit 4ff8c2a, which also prints the hand value from
the model card's area and perimeter terms (1.5 fF/um2 and 0.04 fF/um), and the two agree.

Each `[[cell]]` of the design file names the struct that draws it with `kind` (`mos`, `pair`, `cap_array`,
`mirror`, `resistor`, `twin`, `stack`, `schematic`), and a polarity is `"n"` or `"p"`; an unknown kind or field is refused. A block lists
the cells it places before itself. Sizes are in micrometres and must fall on the kit's 5 nm grid; a size off
the grid, below the kit's minimum or a name used twice is refused. Every error names the file, the line of
the entry's `[[cell]]` header, the entry's kind and name, and the field.

Before any cell is drawn, every entry is held to the limits in `blocks::design::limits`: 1000 um of gate
width per device, 50 um per finger, 20 um of gate length, 200 fingers per device and 400 per mirror, 400
capacitor units per array, and 100 resistor bars of at most 200 um. Each sits far above every sized cell
and far below a cell whose views would take minutes or gigabytes to write. Finger rows are drawn in time
linear in the finger count (`doc/mos_layout.md`).

Every cell declares its ports once, each with a direction and a use (signal, power or ground). The
`.subckt` line, the layout pins and the LEF `PIN` with its `DIRECTION` and `USE` come from that list, and a
cell with a declared port and no pin, or a pin that no port declares, is refused. A block places child cells
with a transform (a move, a mirror image, quarter turns): its GDS holds each child once and places it by
structure references, its netlist holds each child's subcircuit once and an `X` line per placement, and the
child's pins follow the transform so the block routes to them. A cell struct can place child cells too, as
`CapArray` places its unit cell. Every cell keeps half of each layer's least space between its shapes and
its outline, so any two cells can be placed edge to edge, and a block that joins two cells bridges that
margin ("Edge margin and outline" in `doc/pair_layout.md`). `praxsize emit` writes every
view into `OUT/.staging` first and moves them into place only when all are written, so a failed run leaves
the earlier views as they were.

The sizes are placeholders until the sizing step exists. What is not built yet is listed in
`signoff/pending`.

The sizing step reads gm/ID tables that praxsize sweeps itself in ngspice from the kit's thick-oxide
models, at tt, ss and ff and at -40, 27 and 125 C (`doc/tables.md`). Beside them sit the gain
requirement of a closed-loop stage and the textbook hand model of a two-stage amplifier, with plain or
cascoded Miller compensation. Both are compared with ngspice in `doc/hand_model.md`, where the hand model
is shown on the two-stage Miller op-amp of the lecture slides, sized from the tables.

| Command | Does |
|---|---|
| `praxsize tables [-j N]` | sweeps both devices and writes `build/tables/`, reusing a table whose header still matches |
| `praxsize lookup --device nmos --l-um 1 --vds 0.6 --vsb 0 --gm-id 12` | one operating point: VGS, ID/W, gm/ID, gds/ID, gm/gds, fT, the gate, gate-drain and drain capacitance per um, VDSsat, Vth |
| `praxsize gain-req --gain 4 --beta 0.2 --bits 10` | the least op-amp DC gain, 74.2 dB here |
| `praxsize miller --design D [--bench B]` | sizes the Miller op-amp and, with a bench, compares the hand model with ngspice |
| `praxsize size [--design design/classab_opamp.toml]` | sizes the class-AB op-amp from the tables and the biquad's capacitor arrays into `build/sizing/` (`doc/sizing.md`) |
| `praxsize emit --design A --design B [--biquad design/sc_biquad.toml]` | writes the views of every cell of the design files, in order; a schematic-only block gets its netlist alone; with `--biquad`, also the feedback networks of the benches in `build/benches/` |

Numeric options take negative values as numbers (`--vds -0.6`), and a value out of range is refused by the
option's name. `praxsize miller` reads the design, the bench deck and the tables before it sizes, gives
every number of its design file a range, refuses a device wider than the 1000 um limit, and stages
`sizing.param` and the bench folders, so a failed run leaves the earlier one as it was.

The class-AB op-amp (`classab_opamp`) is sized from `design/classab_opamp.toml` and
`design/sc_biquad.toml`. Its cells and schematic are committed in `sizing/classab_opamp.cells.toml`,
which `make sized` refreshes and `signoff` holds to a fresh sizing. The amplifier has a schematic and no
layout yet. `benches/dc.sp` holds the schematic to the `dc_gain` row and `benches/loop.sp`, with
`benches/loop_figures.py` after each run, to the `phase_margin` and `cm_phase_margin` rows, at all
27 points. After the sign-off, `make supply-current` (`benches/dc_points.py`) reads the `dc` bench's
supply current at the 27 points and fails when one is above our 470 uA design target, and prints the
tables of `idd_ua` and `cm_offset_mv` that `doc/sizing.md` quotes. `benches/vcm_step.sp` steps `vcm` by
10 mV in the biquad's hold network and `benches/vcm_step_figures.py` reads the output common mode's
residual 40 ns later, which `tests/vcm_step.rs` holds at 10% at ss, 2.7 V, 125 C and ff, 3.6 V, -40 C.
`make modes` runs `benches/modes.sp` through `signoff sim` at the 27 points (on the layout once there is
one) and `benches/modes_points.py` prints its tables. One transient takes the amplifier from active
through idle (`en` low) and wake to power-down (`pd` high, reference off) and back (`pd` low, reference
on). The check fails when at any point the idle supply current is not below the active one, or an idle
output is more than the `cm_error` row's 25 mV from `vcm`, or, 5 us after `pd` falls, the supply
current is not within 1% of the active one or the outputs' common or differential mode is more than a
tenth of that limit from its active value (a miss of the last kind fails unless `signoff/pending` lists
`miss:modes:pd_return`, and a listed row with nothing failing under it fails too); the wake and return
times and the power-down current are printed, with the points above the `pd_current` stretch row's
1 uA. Of its cells,
the bias mirror `bias_n` (`Mirror`, `doc/mirror_layout.md`), the sense resistor `res_cm` (`Resistor`,
`doc/resistor_layout.md`), the compensation array `cap_cc` and the common-mode sense array `cap_cm`
(`CapArray`, `doc/cap_array.md`) are signed off on their own.

## Commands

```
make          # build praxsize, sweep the gm/ID tables and write every view into build/
make check    # run the tests, then sign off with `signoff run signoff/sc_biquad.toml`, then make supply-current and make modes
make supply-current   # the dc bench's supply current at the 27 points of the last sign-off run against 470 uA
make modes    # idle, wake, power-down and back at the 27 points against the idle and return checks
```

`make sized` refreshes the committed amplifier cells after the sizing changes, `make hand-model` reprints the comparison of `doc/hand_model.md`, and `make tables-timing` times the
table build with one worker and with every usable core.

`make check` fails when any test or the sign-off fails, when a point of the `dc` bench reads above
470 uA, or when a point of the modes bench misses the idle or the return check. The views land in `build/spice/`, `build/gds/` and
`build/lef/`, and nothing under `build/` is committed. The LEF abstracts are also committed in `lef/`, and
the sign-off requires them to equal the ones just built, so `make lef` refreshes them after a cell changes.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the kit's KLayout DRC,
LVS with Magic and netgen, parasitic extraction, the LEF check, our benches on the extracted netlists over
corners and Monte Carlo, and the planted faults in `tests/faults/`. We do not reimplement any of its
checks. Its last line is the verdict, and only a last line of SIGNOFF PASS means the design is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI
prints after each run.

The specification is `signoff/sc_biquad.limits.toml`, a locked copy that `signoff/sc_biquad.toml` includes.

Our own rule check `rules/guard_rings.py` (KLayout Python, `make guard-rings`) requires a closed tie ring
with Metal1 and contacts around every device of the cells that hold an input pair (`pair_n`, `pair_p` and
`pair_stack`). The kit's deck has no
such rule.

## Requirements

| Tool | Use |
|---|---|
| Rust (cargo) | praxsize; crates gds21 and lef21 at 3.0.0-pre.2, the versions the crate registry serves |
| IHP SG13G2 under `$PDK_ROOT` | layer table `sg13g2.lyp`, stream map `sg13g2.map`, rule values `sg13g2_tech_default.json`, models |
| `signoff` | sign-off |
| KLayout Python module (`$PYTHON_EXE`) | own guard-ring check |
| ngspice 45 | gm/ID sweeps and the comparison benches; also called by `signoff` |
| valgrind | callgrind's instruction counts in the test that finger rows are drawn in linear time |
| KLayout, Magic, netgen | called by `signoff` |

`.ci/run` checks for these tools, installs the crates and the Python KLayout module where it is missing,
calls `make check` and prints `signoff/pending`.

## Layout

| Folder | Holds |
|---|---|
| `src/kit/` | SG13G2 layer numbers and rule values, read from `$PDK_ROOT` at run time; `layers.rs` holds the layers, metals and cuts as types, and the kit checks at open that its layer table has each |
| `src/geom.rs` | rectangles and the transforms that place a cell in another |
| `src/route/` | `Tracks` on each metal from its width and space rules, and the one cut-array and via-stack maker (`vias.rs`) that every cell draws its contacts and vias with; snapping is the kit's `snap` |
| `src/gmid/` | sweep decks, the ngspice runner, table files and lookups |
| `src/sizing/` | gain requirement, hand model, the Miller op-amp example |
| `src/cells/` | `Polarity`, `Mos`, `GuardRing`, `Pair`, `Mirror`, `CapArray` with its unit cell, `Resistor`, and the edge margin every cell keeps (`edge.rs`) |
| `src/blocks/` | blocks of placed cells (`twin.rs`, `stack.rs`), the design file reader (`design.rs`, one entry kind per cell struct) and `praxsize emit` |
| `src/views/` | `Cell` with its ports, devices and placed instances (`cell.rs`), and the SPICE, GDS and LEF writers |
| `design/` | cell sizes and design targets |
| `signoff/` | sign-off configuration, the locked specification and the open items |
| `rules/` | own KLayout rule checks |
| `lef/` | committed LEF abstracts, generated by `praxsize emit` |
| `doc/` | design review table, review studies, tables, hand model, CI times |
| `tests/cases/`, `tests/faults/` | own test inputs and benches, planted faults |
