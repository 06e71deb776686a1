# Sizing the class-AB op-amp

`praxsize size` turns the gm/ID tables and `design/classab_opamp.toml` into the amplifier of the
class-AB paper (section IV-A) on thick-oxide devices. It writes the report `build/sizing/classab_opamp.toml`
(every device with W, L, fingers and multiplier, every capacitor and resistor, every bias current and the
predicted figures with the corner each was sized at) and the cells with the schematic in
`build/sizing/classab_opamp.cells.toml`. `praxsize emit` reads the committed copy of the latter
(`sizing/classab_opamp.cells.toml`, refreshed by `make sized`), and `signoff` checks that it still equals a
fresh sizing. The step takes about 10 s, most of it in the operating points that the supply target and
the common-mode loop need.

## The circuit

Complementary input pairs (`in_n`, `in_p`) fold into pmos and nmos cascodes (`casc_p`, `casc_n`). Between
the two gate nodes of each side sits the floating class-AB pair (`ab_p`, `ab_n`), which drives the
push-pull output (`out_p`, `out_n`). The gates of the class-AB pair come from two replica stacks, an
output device copy (`rep_p`, `rep_n`) under a class-AB device copy, so the output's quiescent current
is a finger ratio of the stack current. Cc (`cap_cc`, one array per side) returns from each output to
both cascode sources, two thirds to the pmos source and one third to the nmos source, because a
common-centroid array holds two capacitors in a 2:1 or other unequal ratio only.

Each fold node is fed by one fold source (`fold_p`, `fold_n`, each a matched pair for the two sides).
The fold sources have gate lines of their own, `vfp` and `vfn`, and each line is the output of an
inverting amplifier: a diode load (`load_p` from vdd, `load_n` to vss), a static current that both
loads share, and a dynamic current from the common-mode error amplifier. The static current comes from
a floating current source of the class-AB control's own scheme, a pmos and an nmos device
(`float_p`, `float_n`) from `vfp` to `vfn` with their gates on the class-AB lines `vabp` and `vabn`.
It sees the supply across it as the class-AB pair does, so the fold currents that feed the class-AB
pair follow the supply as the pair's own devices do.

Two `rhigh` resistors (`res_cm`) from `senp` and `senn`, each bypassed by a `cap_cmim` array
(`cap_cm`), average the outputs. A pmos pair (`err_p`) compares the average with `vcm`, which reaches
its second gate through a copy of the same network (two more `res_cm` and `cap_cm` from `vcm` to
`vrep`), so both gates see the same lag. The pair's first drain goes straight into the nmos diode
load, and its second drain into a diode (`dyn_n`) whose mirror output pulls on the pmos diode load
through a cascode (`casc_dyn`). When the output common mode rises, the first
current falls and the second rises, so both gate lines fall: the pmos fold sources give more, the nmos
fold sources take less, both gate nodes rise and the outputs come down. With the loop balanced each
diode load carries the static current plus half the error current.

The pmos bias line `vbp` is an nmos mirror output of the 10 uA reference under a cascode
(`casc_ref`), so it carries the reference at every supply. The cascode's gate is `vbnc`, which
`bias_p` itself feeds, so the two lines also have a state that carries no current; a start-up takes
the amplifier out of it whenever `pd` is low (see Start-up below). `en` low idles the output stage and
`pd` high powers the whole amplifier down, both by pulling gates to the rails (see Idle and power-down
below).

| Port | Direction | Use |
|---|---|---|
| `inp`, `inn` | input | differential input |
| `outp`, `outn` | output | differential output |
| `senp`, `senn` | input | common-mode sense, tied to the outputs in use |
| `vcm` | input | output common-mode reference |
| `ibias` | input | 10 uA into the amplifier |
| `en`, `pd` | input | amplify when high, power down when high |
| `vdd`, `vss` | supply | 2.7 to 3.6 V |

### Roles and the paper's devices

The class-AB paper's Fig. 5 is the circuit asked for. Each role stands for these devices of it:

| Role | Paper | Notes |
|---|---|---|
| `in_n`, `in_p` | the complementary input stage | |
| `fold_p`, `fold_n` | M7, M8 and M13, M14 | fold sources on their own gate lines |
| `casc_p`, `casc_n` | the gain stage's cascodes | |
| `ab_p`, `ab_n` | M15 to M18 | floating class-AB control |
| `out_p`, `out_n` | M19 to M22 | push-pull outputs |
| `load_p`, `load_n` | the inverting amplifiers' loads | at the gates of M7, M8 and M13, M14 |
| `float_p`, `float_n` | M23, M29 | the static floating current source |
| `dyn_n` output with `casc_dyn` | M24 | dynamic current into the pmos line |
| `err_p`, first device | M30 | dynamic current into the nmos line |
| `err_p`, `res_cm`, `cap_cm` | the CMFB blocks of Fig. 6 | a continuous error amplifier, with a copy of the sense network on its reference input |
| `cap_cc` | C1 to C4 | cascoded Miller compensation |
| `rep_*`, `cbias_*`, `bias_*`, `casc_ref` | bias | replica and cascode bias stacks |
| `sw_n`, `sw_p`, `hold_n`, `hold_p` | the output-stage switches M31 to M38 | idle and power-down switches on the gate lines, hold gates to `vcm` |
| `start_p` with two `sw_n` | none | start-up of the `vbp` and `vbnc` bias loop |

### Where ours departs from Fig. 5

- The common-mode feedback is continuous (resistors bypassed by capacitors and one error pair), not the
  paper's switched-capacitor blocks, because the biquad runs the amplifier in both phases.
- One floating source carries the static current of both inverting amplifiers, from the pmos line to
  the nmos line, instead of one source per amplifier. Both lines then see the same static current, so
  its growth with the supply leaves the two fold currents equal and the common-mode error flat.
- The nmos line's dynamic current is the error pair's own drain current, not a separate device (M30)
  driven from a CMFB output. A separate pmos device would need the inverse of the error current, which
  takes two more mirrors and two more poles in the common-mode loop.
- The pmos part of the floating source carries almost nothing (0.1 uA). With the fold diodes fast
  enough for the common-mode loop, their VGS is larger than the outputs' and leaves `float_p` in weak
  inversion, so `float_n` carries the static current. It is kept so that the source is the class-AB
  scheme on both lines' terms.
- The bias lines have a start-up, which neither the class-AB paper's text nor the lecture slides
  mention: the cascoded pmos reference line and the nmos cascode line feed each other (The circuit,
  above), and without it that loop stays without current after a power-down.
- The switches that stand for M31 to M38 pull gates to the rails instead of breaking the output
  stages' current paths, so no switch sits in the signal path. `en` stays high while the biquad runs,
  which makes them an idle control rather than a switch of every sampling phase, and the quiescent
  current flows in both phases.

The lengths follow from the two loops. The class-AB pair and the outputs are 0.5 um long, because
their gate and source capacitance sits on the gate nodes, which set the non-dominant poles of the
differential loop. The fold sources and their diode loads are 0.5 um long too, chosen with the
common-mode loop: their gate capacitance is the pole of each gate line. With everything else as
sized, the hand model gives 66.7 deg of common-mode margin at ff, 2.7 V, 125 C with 0.5 um, 53.5 deg
with 1 um and 31.4 deg with 2 um (`praxsize size` with `l_um.fold` changed, commit 061120d). The cost is
gain: the short fold sources lower the least DC gain from 89.5 dB to 82.8 dB. The floating source takes
the shortest length from `l_um.float` up at which one 5 um finger does not carry more than the static
current (1.2 um here, one finger of 5.06 um). The error pair is 2 um long, which keeps its transconductance and the
common-mode crossover low, and each sense capacitor is six units of 3.5 um.

## How each figure is sized

The feedback factors come from `design/sc_biquad.toml`. Each integrator lists its feedback capacitor,
the capacitors that pass charge into its virtual ground, and those its output charges. With the
amplifier's own input capacitance (the input pairs' Cgg, iterated) they are 0.51 in the transfer phase
and 0.83 in the hold phase. The lowest sets the speed and the highest the stability.

| Step | Corner | What is chosen |
|---|---|---|
| Speed | ss, 2.7 V, 125 C, `cap_wcs`, lowest factor | tail currents for each Cc until slewing plus single-pole settling fits 37 ns, 3 ns inside the 40 ns window; slew per side is (It,n + It,p)/(2 Cc) |
| Loop | ff, 3.6 V, -40 C, `cap_bcs`, every network of the biquad | the least Cc and output current whose least phase margin over the networks meets 68 deg with the pole pair's Q at most 1.0, within the supply target |
| Supply | ff, 3.6 V, -40 C | every branch's current solved from the tables (below); their sum from vdd, reference included, at most 460 uA |
| Floating source | tt, 3.3 V, 27 C | diode loads for the fold current over the fold ratio (4), the floating source for what the error amplifier's half current leaves |
| Common-mode loop | ff, 2.7 V, 125 C, `cap_bcs`, `res_bcs`, every network | the hand model's least common-mode margin at least 60 deg, or the sizing stops |
| Headroom | ss, 2.7 V, -40 C, `vcm` at VDD/2 | every VDS - VDSsat at least 50 mV; the pmos pair's well goes to its source only if its tail starves with the well on `vdd` |
| Averaging | ff, 2.7 V, 125 C, `res_bcs` | `rhigh` segments for four times the output resistance |
| Hold gates | ss, 2.7 V, 125 C and ff, 3.6 V, 125 C | the fewest 5 um fingers that bring an idled output from the edge of its swing to 2.5 mV from `vcm` in 100 ns, and hold it there against the output devices' leakage |

Widths come from the tables at tt, 27 C at each role's gm/ID. Mirrors share one finger width and length,
so every ratio is a finger count, in pairs of fingers as the `Mirror` cell draws them. The rhigh
segment is measured in ngspice at `res_typ`, 27 C and `res_bcs`, 125 C. A target that no size reaches
stops the step with the target, the corner and the closest size tried.

Each network of the biquad has its own feedback factor and load, so the hand model is taken in all
four (two integrators, two phases) and the least phase margin counts. The feedback capacitor in the
other phase has only the amplifier's input behind it, so the factor is highest (0.81 at `cap_bcs`) and
the load lightest there. The target is 68 deg, not the specification's 55 deg, because the model reads
about 5 deg above the loop bench and the layout's parasitics need the rest. The Q bound is 1.0, not 0.7: the pair's Q is about 0.93 in the simulated loop, and the loop
bench's gain margin (at least 9.5 dB) and closed-loop peaking (none in the differential loop) show
what the bound was meant to guard.

The output current is taken from the class-AB loop, not from the finger ratio alone. Each output device
has half the supply across it, and at 0.5 um it carries about 20% more per finger than the
diode-connected replica at the same VGS, while the class-AB pair between the gate nodes shares the
branch current by its own VGS. The sizing solves both at each corner from the tables (the branch
table below) and picks the output fingers for the design current at tt, 3.3 V, 27 C.

## Prediction against ngspice

The sizing at commit 8999c6e (`make size`) gives 12 units of Cc (8 to the pmos and 4 to the nmos
cascode source), 30 uA tails, a 60 uA branch, 75 uA per fold source, 19.1 uA per diode load of which
14.1 uA are static, 10 uA for the error amplifier, 30 uA replicas, 5 uA cascode bias stacks and 65 uA per
output device at tt, 3.3 V, 27 C. The simulated figures come from `signoff sim signoff/sc_biquad.toml dc
--schematic` on the schematic that `make emit` writes from that sizing. The gain prediction is the hand
model's gm1 R1 gm2 (ro || R), with R1 the two cascodes' output resistances in parallel, at mid-swing.

| Figure | Corner | Predicted | ngspice |
|---|---|---|---|
| DC gain at mid-swing, averaging included | tt, 3.3 V, 27 C | 92.2 dB | 89.4 dB |
| DC gain at mid-swing, averaging included | ff, 2.7 V, 125 C, `res_bcs` | 88.9 dB | 83.5 dB |
| least DC gain over 2.4 Vpp, all 27 points | ff, 2.7 V, 125 C | | 82.8 dB |
| averaging loss | ff, 2.7 V, 125 C, `res_bcs` | 1.68 dB | |
| least VDS - VDSsat | ss, 2.7 V, -40 C | 61 mV (`cascode_n`) | 52.2 mV (`Xcasc_n_r`) |
| least VDS - VDSsat, all 27 points | ss, 2.7 V, 27 C | | 50.9 mV (`Xcasc_n_r`) |
| quiescent supply current, reference included | ff, 3.6 V, -40 C | 457.9 uA | 462.5 uA |
| quiescent supply current, reference included | tt, 3.3 V, 27 C | 443.5 uA | 443.6 uA |
| output common mode against `vcm` | tt, 3.3 V, 27 C | -7.4 mV | -10.2 mV |

The two quiescent rows are at commit f2e13c8, whose start-up (Start-up, below) adds its copy's 1.75 to
1.80 uA; `signoff sim signoff/sc_biquad.toml dc loop --schematic` at f2e13c8 reads every other row of
the table as above.

The gain prediction is 2.8 to 5.4 dB high. The 0.5 um fold sources and output devices have lower
output resistance than the tables give at the VDS the model assumes (0.45 V and half the supply), and
the model takes each from a single lookup. The `dc_gain` row holds on the schematic at all 27 points
with 12.8 dB to spare. The least headroom is on the nmos cascode, 10 mV below the prediction.

## Supply current

The quiescent current is sized where it is highest, at ff, 3.6 V, -40 C, from a table of every
branch that the sizing report holds (`branch_table`). The table is solved from the gm/ID tables: each
bias mirror output at its own VDS, the replica and cascode bias stacks, the floating source and the
diode loads, the common-mode loop's split of the error current that makes both fold nodes pass the
same branch current, and the class-AB loop in which both output devices carry one current and the
class-AB pair the branch. The pmos fold sources and outputs count twice. The design target is 460 uA
there, which leaves room under our 470 uA target for the table's error, and 470 uA in turn leaves
room under the specification's 500 uA for switching current (6 to 12 uA) and mismatch.

The table against an operating point in ngspice (`cargo test --test classab branch_table --
--include-ignored --nocapture`, commit f2e13c8's sizing):

| Branch | tt, 3.3 V, 27 C table | ngspice | ff, 3.6 V, -40 C table | ngspice |
|---|---|---|---|---|
| supply current, reference included | 443.5 uA | 443.6 uA | 457.9 uA | 462.5 uA |
| pmos reference | 10.02 | 9.96 | 9.96 | 9.95 |
| tails, nmos and pmos | 30.11, 30.00 | 30.06, 29.83 | 30.32, 29.85 | 30.41, 29.82 |
| fold source, each | 74.4 | 72.0 | 68.8 | 65.4 |
| branch through the cascodes | 59.4 | 57.0 | 53.7 | 50.2 |
| output device, each | 71.2 | 74.3 | 84.6 | 90.7 |
| diode loads, pmos and nmos | 18.9, 19.3 | 18.3, 18.7 | 17.5, 17.8 | 16.6, 16.9 |
| floating source, nmos | 14.0 | 13.3 | 12.5 | 11.5 |
| error amplifier, into `load_n` and into `dyn_n` | 5.17, 4.83 | 5.21, 4.73 | 5.13, 4.82 | 5.19, 4.75 |
| replica stacks, pmos and nmos | 31.1, 30.2 | 31.0, 30.0 | 31.7, 30.0 | 31.8, 30.0 |
| cascode bias stacks | 5.26, 5.03 | 5.26, 5.00 | 5.36, 5.01 | 5.39, 5.00 |
| start-up copy (`start_p`) | 1.75 | 1.75 | 1.79 | 1.80 |

The supply current is within 1.0% at both corners (`supply_current_of_the_branch_table_against_the_bench`
holds it within 3%). The branches are not all within 5%: the floating nmos device carries 5.0% less in
ngspice than the table at tt, 3.3 V, 27 C and 8.6% less at ff, 3.6 V, -40 C, and the diode loads, fold
sources and branch follow it, while the outputs carry 4 to 7% more because the class-AB pair, at the
lower branch current, leaves them more VGS. The two roughly cancel in the sum. The floating device's
gate comes from the nmos replica stack and its source from the nmos diode load, all three single 5 um
fingers at 0.5 um, and the tables, swept on 10 um fingers, give each of them 10 to 15 mV more VGS
than ngspice does at tt, 3.3 V, 27 C (`praxsize lookup` against an operating point of commit 8999c6e's
schematic: replica 0.849 V against 0.838 V, class-AB copy 1.018 V against
1.003 V, diode load 0.800 V against 0.789 V). Net, the floating device's VGS reads 15 mV high, which
is the 5% at its gm/ID. At the bench's own node voltages the tables give its current within 2.5%. This
is the narrow-finger error that `miss:tables:narrow_fingers` lists at 1 um fingers, smaller at 5 um but
not nil. Both corners stay in the pending list (`miss:sizing:branch_table`), and the tests stay in,
ignored with their figures.

The supply current at each point of the `dc` bench, before (commit 38263db) and now (commit f2e13c8),
from `python3 benches/dc_points.py` on each run's folder:

| Process | Temperature | 2.7 V before | now | 3.3 V before | now | 3.6 V before | now | 2.7 to 3.6 V before | now |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 445.8 | 419.7 | 471.4 | 443.0 | 484.2 | 454.1 | +38.4 | +34.4 |
| tt | 27 C | 447.5 | 424.2 | 469.6 | 443.6 | 480.6 | 453.0 | +33.1 | +28.7 |
| tt | 125 C | 450.2 | 431.8 | 467.9 | 446.9 | 476.9 | 454.2 | +26.7 | +22.4 |
| ss | -40 C | 437.5 | 412.7 | 462.9 | 435.9 | 475.3 | 446.7 | +37.8 | +34.0 |
| ss | 27 C | 440.3 | 418.9 | 462.2 | 438.2 | 472.9 | 447.3 | +32.7 | +28.5 |
| ss | 125 C | 444.2 | 427.9 | 461.8 | 443.1 | 470.6 | 450.2 | +26.3 | +22.3 |
| ff | -40 C | 454.4 | 427.4 | 480.5 | 451.0 | 493.8 | 462.5 | +39.4 | +35.2 |
| ff | 27 C | 455.0 | 430.1 | 477.4 | 449.7 | 488.9 | 459.4 | +33.9 | +29.2 |
| ff | 125 C | 456.4 | 436.1 | 474.4 | 451.3 | 483.7 | 458.8 | +27.3 | +22.7 |

All currents are in uA. Every point holds the 470 uA target, the highest being 462.5 uA at ff,
3.6 V, -40 C, and `make supply-current` fails CI when one does not. The current still rises by 5 to 8%
from 2.7 to 3.6 V. The class-AB pair no longer adds to it, since the floating source raises the branch
current as the pair's own devices would pass more, but the outputs' own output resistance and the
branch's growth remain. The cascoded pmos reference carries 9.95 uA for 10 uA at every point (10.84 uA
before at ff, 3.6 V, -40 C), and the cascode bias stacks now take 5 uA each.

The output common mode against `vcm` (`cm_offset_mv`) at commit f2e13c8:

| Process | Temperature | 2.7 V | 3.3 V | 3.6 V |
|---|---|---|---|---|
| tt | -40 C | -9.92 | -9.46 | -9.30 |
| tt | 27 C | -10.69 | -10.22 | -10.06 |
| tt | 125 C | -6.45 | -5.88 | -5.67 |
| ss | -40 C | -11.05 | -10.59 | -10.43 |
| ss | 27 C | -12.00 | -11.54 | -11.37 |
| ss | 125 C | -9.25 | -8.70 | -8.49 |
| ff | -40 C | -8.81 | -8.35 | -8.21 |
| ff | 27 C | -9.32 | -8.86 | -8.71 |
| ff | 125 C | -2.75 | -2.16 | -1.97 |

The largest is 12.0 mV at ss, 2.7 V, 27 C, under half the 25 mV `cm_error` limit, which leaves room
for switching. Mismatch does not fit in that room: at ss, 2.7 V many mismatch samples put the output
common mode more than 25 mV from `vcm`. Before it ran from +6.3 to -17.9 mV and grew with the
supply. It no longer moves with the supply, since the static current reaches both diode loads alike.
What remains is the error pair's imbalance that makes up the fold sources' VDS error: the fold
sources sit at about 0.45 V and their diode loads at their VGS, and the pmos and nmos devices do not
lose the same share to it.

## Idle and power-down

One signal, `off`, is high when `en` is low or `pd` is high (a NAND of `en` and `pd`'s inverse, and
an inverter for `offb`). With `off` high, `Xidle_p_*` pulls each pmos output gate (`gpl`, `gpr`) to
`vdd` and `Xidle_n_*` each nmos output gate (`gnl`, `gnr`) to `vss`. The class-AB lines follow:
`Xidle_abp` pulls `vabp` to `vdd` and `Xidle_abn` pulls `vabn` to `vss`, so no class-AB device
conducts between the two gate nodes, and the floating source between the fold lines turns off with
them. Each output is tied to `vcm` by a transmission gate (`hold_n`, `hold_p`). The input pairs, the
fold sources and the cascodes keep running, so the common-mode loop stays balanced on held outputs,
and the fold current returns through the cascodes into the pulled gate nodes.

Before this, `en` low pulled only the output gates. `vabn` stayed at its bias, so each `ab_n` device
turned fully on between the two pull switches: 1634 uA at tt, 3.3 V, 27 C and 2769 uA at ss, 2.7 V,
-40 C, with `out_p` still on and both outputs at 2.40 V (review runs of the schematic at 8b376a4).

`pd` high also sets `off`, and pulls the reference input `ibias`, the cascode and dynamic lines
(`vbnc`, `xe`) and the start-up's line `start` to `vss`, and `vbp`, `vbpc` and both fold lines to
`vdd`. Every gate line then sits on the rail that turns its devices off. The nodes left between off
devices (the fold nodes, the tails and the diode stacks' middle nodes) drive no gate but their own
diode's, except `cp`, which also drives the start-up copy, whose other device `vbpc` holds off. The
biquad's bias powers down on the same `pd`, so the reference current is off in power-down.

The hold gates are sized from the tables. At ss, 2.7 V, 125 C the two devices together are 1.59 kohm
with the output at `vcm`, extrapolated to zero VDS from the tables' two lowest drain voltages. Against
2.81 pF (the heaviest biquad load and Cc at `cap_wcs`, and the output drains) that settles 0.6 V into
2.5 mV in 24.5 ns, so one 5 um finger a device is enough. The output devices leak 2.67 nA at ff, 3.6 V,
125 C with their gates on the rails, 4 uV across the hold gate. `hold_resistance_and_leakage_against_ngspice`
in `tests/classab.rs` compares both with ngspice: an AC run of the two gates reads 1.560 kohm (2% from
the tables) and an operating point of each output device 2.93 nA (`out_p`, 9% from the tables).

`power_down_drives_every_gate_line_to_a_rail` runs 10 us of power-down at ss, 2.7 V, -40 C with the
reference off and `en` either way. Every gate line ends within 10 mV of its rail, each output within
25 mV of `vcm`, and the supply current is 0.2 nA. The same transient on the netlist of main 99aa255
left `vabp` at 1.51 V, `vabn` at 1.13 V and `vbpc` at 1.49 V, all held by their own capacitance, and
drew 437 uA with `en` low and 348 uA with `en` high. The test uses Gear integration: with the
trapezoidal rule the supply current rings by about 5 uA once the solver takes 200 ns steps. The
figures of this section come from the sizing and the tests at commit 138b5fb.

### Start-up

`vbp` is the diode of `bias_p`, fed from the reference mirror's output `vbpf` through `casc_ref`,
whose gate is `vbnc`; `vbnc` is the `cbias_n` stack, fed by `bias_p`. Each line's current comes
through the other, so the loop has a second state in which neither carries any, and power-down puts
it there (`vbp` at `vdd`, `vbnc` at `vss`). Three devices take it out whenever `pd` is low:

- `Xstart_p1` and `Xstart_p2` (`start_p`, one 7.61 um finger of the `cbias_p` devices, 0.5 um long)
  copy the pmos cascode bias stack under its gates `cp` and `vbpc`, which the reference makes through
  `bias_n` alone, and pull the line `start` up with a third of the stack's current.
- `Xstart_sw` (`sw_n`) from `vbp` to `vbpf`, beside `casc_ref`, with its gate on `start`, lets the
  reference into the `bias_p` diode while `casc_ref` is off, and `bias_p` then feeds `vbnc`.
- `Xstart_sense` (`sw_n`) with its gate on `vbnc` pulls `start` down once `vbnc` has passed its
  threshold, which turns the start switch off, and `casc_ref` carries the reference from then on.

The start switch cannot set `vbp`'s current: it and `casc_ref` both lead into `vbpf`, which carries
what the `bias_n` output takes, the reference's copy. A start switch left partly on would cost the
cascode, not the current. The copy's current flows through the sense switch all the time, 1.75 uA at
tt, 3.3 V, 27 C and 1.80 uA at ff, 3.6 V, -40 C, and the sizing counts it as a branch from `vdd`
(1.75 and 1.79 uA, branch table above). In power-down `Xkill_st` holds `start` at `vss`, and `vbpc` at
`vdd` turns the copy off.

`the_bias_loop_leaves_its_state_of_no_current_whenever_pd_is_low` in `tests/classab.rs` holds the
start-up at tt, 3.3 V, 27 C, ss, 2.7 V, 125 C, ff, 3.6 V, -40 C and ff, 3.6 V, 125 C. Running, the start
line sits 0.8 to 1.8 mV above `vss` and the start switch passes at most 0.14 fA. From three ways in
(held at `vbp` = `vdd` and `vbnc` = 0 and released; a supply ramp with `pd` high and the reference
off, `pd` falling 4 us later; a supply ramp with `pd` low) the amplifier ends within 0.2 uA of its
operating point's supply current and 0.46 mV of its output common mode (`cargo test --test classab
the_bias_loop_leaves -- --nocapture` on the netlist of f2e13c8).

After `pd` falls with the reference back, the output common mode is within 25 mV of `vcm` and the
differential output within 25 mV of its active value 316 to 682 ns later over the 27 points
(`return_ns` below). The return is quickest at ff, 3.3 V, 125 C and slowest at ss, 2.7 V, -40 C, and
5 us after `pd` falls the supply current is within 0.002 uA of the active one at every point.

### The modes bench

`benches/modes.sp` runs one transient through every mode: active from the operating point, `en` low
for 2 us, `en` high again for 1 us, `pd` high with the reference off for 10.1 us, then `pd` low with
the reference back for 5 us. Each output has 1 pF and the amplifier closes a resistive and
capacitive loop with a feedback factor of 0.5. `make modes` runs it through `signoff sim` at the 27
points and `benches/modes_points.py` fails `make check` when, at any point, the idle supply current is
not below the active one, an idle output is more than the `cm_error` row's 25 mV from `vcm`, the
supply current over the last 100 ns after `pd` falls is not within 1% of the active one, or the
outputs' common or differential mode there is more than 2.5 mV (a tenth of that limit) from its
value over the active window. The return check would pass with its misses printed while
`signoff/pending` lists `miss:modes:pd_return`, and fails when the row stands with nothing failing
under it. On the netlist of commit f2e13c8, run at 4c70c64 (`make modes`, the run that
`tests/fixtures/modes_points/after.txt` holds):

| Figure | All 27 points |
|---|---|
| `active_idd_ua`, quiescent current with `en` high | 412.7 to 462.5 uA |
| `idle_idd_ua`, averaged over the last 100 ns of idle | 168.2 to 173.2 uA |
| `idle_cm_error_mv`, larger output against `vcm` while idle | at most 0.0033 mV |
| `wake_ns`, output common mode back within 25 mV of `vcm` | 20.9 to 47.6 ns |
| `pd_idd_ua`, 10 us after `pd` rises, reference off | at most 0.033 uA (ff, 3.6 V, 125 C) |
| `back_idd_ua`, the last 100 ns of the 5 us after `pd` falls | within 0.002 uA of `active_idd_ua` |
| `back_cm_mv` and `back_dm_mv`, output modes there against the active window | at most 0.0063 mV and 0.000001 mV |
| `return_ns`, output common mode within 25 mV of `vcm` and differential output within 25 mV of its active value after `pd` falls | 315.5 to 681.9 ns |

The idle amplifier still runs its input pairs, fold sources, cascodes and bias, which is the 168 to
173 uA. Only the output stage and the class-AB lines are off, as in the paper's sampling phase. The
wake time is longest at 125 C in the fast corner, 47.6 ns at ff, 3.6 V, 125 C, under half of the
100 ns clock period, so an amplifier woken one period before the biquad needs it has settled. No
binding row needs it, since `en` stays high while the biquad runs. The power-down current is at most
0.033 uA, under the 1 uA of the `pd_current` stretch row at every point. The same bench on the netlist
without the start-up (fce54bb, `tests/fixtures/modes_points/dead.txt`) fails the return check at 24
of the 27 points.

The bench is written for time. A 4 ns breakpoint grid covers the idle window and the wake, and
elsewhere the step may reach 100 ns. Against the same deck with a 2 ns step everywhere (at 6db50fe,
on the netlist before the change), the currents agree within 0.13% and `wake_ns` within 1.9 ns. On
the netlist with the switches (commit ad89efd, ngspice on the emitted views at ss, 2.7 V, -40 C,
tt, 3.3 V, 27 C and ff, 3.3 V, 125 C) the active and idle currents agree within 0.01 uA, `wake_ns`
within 0.6 ns (47.52 against 47.40 ns at ff, 3.3 V, 125 C) and the power-down current within 0.0004
uA, while a run takes 6.7 to 8.5 s against 23 to 24 s. The currents are averaged over a window, because the supply current rings from one step to the next once
the steps grow. An 8 ns grid covers the first 1 us after `pd` falls, where `return_ns` is read. On
f2e13c8's views at the same three points, against a 2 ns step everywhere, `return_ns` agrees within
1.9 ns (681.9 against 683.0 ns at ss, 2.7 V, -40 C, 315.5 against 317.4 ns at ff, 3.3 V, 125 C),
`back_idd_ua` within 0.001 uA and the output modes after the return within 0.0001 mV.

### Rows kept

The switches and the start-up cost the loops nothing. The output gate nodes lost one switch drain
each, the hold gates are off while the amplifier runs, and the start-up adds only the copy's gates to
`cp` and `vbpc`, the sense switch's gate to `vbnc` and the start switch to `vbp` and `vbpf`. `signoff sim
signoff/sc_biquad.toml dc loop --schematic` reads at all 27 points, with the switches at commit
138b5fb and with the start-up at f2e13c8, against the figures this note gives for the circuit before
the switches changed (the loop at commit 061120d, the `dc` bench at 8999c6e):

| Row or target | Before the switches | With the switches | With the start-up | Where |
|---|---|---|---|---|
| least `dc_gain` | 82.80 dB | 82.80 dB | 82.80 dB | ff, 2.7 V, 125 C |
| least `phase_margin` | 65.48 deg | 65.94 deg | 65.94 deg | ff, 2.7 V, 125 C |
| least `cm_phase_margin` | 59.93 deg | 59.98 deg | 60.00 deg | ff, 2.7 V, 125 C |
| greatest quiescent current (`dc` bench) | 460.7 uA | 460.7 uA | 462.5 uA | ff, 3.6 V, -40 C |

## The loop

`benches/loop.sp` closes one amplifier through each network of the biquad that `praxsize emit
--biquad` writes into `build/benches/biquad_networks.spice`: the feedback capacitor, the capacitors on
the virtual ground and those on the output, in `cap_cmim` units, for both integrators in both phases.
Each capacitor has a resistor of 1 ms time constant beside it, so the network divides alike at DC and
the operating point needs no servo. Tian probes sit between the amplifier's outputs and everything they
drive, a differential set followed by a common-mode set, with the sense inputs, the 1 pF loads and
the network behind both. The two sets inject at once, in antiphase and in phase, since a symmetric
circuit keeps the modes apart. This halves the operating points that ngspice solves, which take most of
a run. On an extracted layout the two halves are not exactly equal, so a little of each mode will
leak into the other's reading. `benches/loop_figures.py` reads the loop gains and prints the phase margin, gain margin,
closed-loop peaking and crossover of each loop, and the least margins as `pm_dm_deg` and `pm_cm_deg`.
A loop that does not cross unity in the band prints -180 deg, so its row fails instead of voiding the run.

The common-mode probe breaks the whole common-mode loop, not only the sense path. With the probe
between the outputs and the sense inputs alone, as first planned, the network still carries the output
common mode back to the inputs, and the input pairs' common-mode gain makes that inner loop positive
below about 1 MHz. The loop gain then reads 47.3 dB at -158 deg at 100 kHz instead of 53.3 dB at
-92 deg, although near the crossover the two readings agree to 1.3 deg
(`doc/figures/cm_probe_sense_only.sp` at tt, 3.3 V, 27 C against the bench, both at commit 3c4acde).

On the schematic at commit 061120d (`signoff sim signoff/sc_biquad.toml loop --schematic`), both
rows hold at all 27 points. The least of each before the common-mode loop was rebuilt (commit
38263db, the same command) is given beside it:

| Figure | Least | Where | Largest | Least before |
|---|---|---|---|---|
| `pm_dm_deg` | 65.48 deg | ff, 2.7 V, 125 C | 71.86 deg | 62.95 deg (ff, 2.7 V, -40 C) |
| `pm_cm_deg` | 59.93 deg | ff, 2.7 V, 125 C | 66.25 deg | 56.53 deg (ff, 2.7 V, 125 C) |
| `gm_dm_db` | 9.11 dB | ff, 2.7 V, -40 C | 11.47 dB | 9.54 dB |
| `gm_cm_db` | 8.65 dB | ff, 2.7 V, -40 C | 10.34 dB | 11.65 dB |
| `peak_cm_db` | 0.15 dB | ss, 3.6 V, -40 C | 0.72 dB | 0.20 dB |
| `ugf_dm_mhz` | 56.3 MHz | ss, 2.7 V, 125 C | 96.8 MHz | 57.3 MHz |
| `ugf_cm_mhz` | 18.4 MHz | ss, 2.7 V, 125 C | 30.6 MHz | |

The `dc_gain` row's least went from 89.50 dB to 82.80 dB (both at ff, 2.7 V, 125 C), the cost of the
short fold sources. The differential loop never peaks (`peak_dm_db` is 0 everywhere), and the least
margin is always in the phase where only the feedback capacitor stays on the virtual ground. The
common-mode margin is the thin one, 4.9 deg above the row at ff, 2.7 V, 125 C (57.83 deg at ff,
2.7 V, -40 C before the copy of the sense network went onto the reference input), and the layout's
parasitics on the fold gate lines will need watching there.

### The common-mode loop

The hand model carries the common-mode loop (`CommonMode` in `src/sizing/hand.rs`). The error pair's
current reaches the fold nodes three ways, each with its own gain and poles:

| Path | Gain | Poles |
|---|---|---|
| second output, `dyn_n` diode, its mirror and cascode, pmos line | gm(fold_p) / gm(load_p) | `dyn_n` diode node, cascode source, `vfp` |
| first output straight into the nmos line | gm(fold_n) / (gm(load_n) + gm(float_n)) | `vfn` |
| nmos line, floating nmos device, pmos line | gm(fold_p) / gm(load_p) times gm(float_n) / (gm(load_n) + gm(float_n)) | `vfn`, `vfp` |

Each gate line's pole is its diode's gm over the gate capacitance of both fold sources, the diode's
own gate and drain, and the drains that hang on it. The fold currents enter the two-stage model at the
cascode source, as the input pairs' current does, with each network's load and Cc, and the sense
network adds the averaging resistors with the capacitors across them, and on the averaged node the
error pair's gate and one resistor's capacitance to the substrate, which `praxsize size` measures on
an `rhigh` segment in ngspice (5.77 fF a 40 um segment at `res_bcs`, 125 C). The pair's gate loads the
node fully only because the reference input sits behind a copy of the sense network; with the reference
gate held at `vcm`, the pair's common source would follow and halve it. The loop gain is read on a grid from well below the dominant pole, and the sizing holds
its least margin over the biquad's networks at 60 deg or more at ff, 2.7 V, 125 C, `cap_bcs`, `res_bcs`.

At commit 061120d the model gives 66.7 deg at 21.6 MHz there, where the loop bench reads 59.9 deg at
19.8 MHz in the same network (the second integrator's transfer phase).
`common_mode_model_against_the_loop_bench_at_the_hot_corner` in `tests/classab.rs` runs both and holds
them within 8 deg and 30%. The model reads 6.8 deg high, more than the differential model's 3.6 to
5 deg. It leaves out the floating nmos device's drain on the pmos line, the resistors' spread (it lumps
each resistor's capacitance at its ends), and the inner loop through the input pairs' common-mode gain,
which the probe's note above describes.

### A step of vcm

`benches/vcm_step.sp` closes the amplifier through the second integrator's hold-phase network, steps
`vcm` alone by 10 mV and `benches/vcm_step_figures.py` reads the output common mode 40 ns later against
its final value. `tests/vcm_step.rs` holds that residual at 10% or less at ss, 2.7 V, 125 C and ff,
3.6 V, -40 C.

With `vcm` straight on the error pair's second gate, the residual was 0.650 and 0.592 before the
common-mode loop was rebuilt (commit a865f3d) and 0.437 and 0.418 after it (commit 8999c6e's sizing,
`cargo test --test vcm_step -- --include-ignored --nocapture`). The output peaked at 1.5 to 1.9 times
its move and then decayed with one time constant of 50 to 70 ns. The tail is not the common-mode
loop's crossover, which at 20 to 35 MHz settles its own part within about 15 ns. It is the sense
network. The averaged node sees the outputs through the sense capacitors at once and through the
averaging resistors only slowly, and the error pair's gate and the resistors' own capacitance to the
substrate load it, so at first the node moves by only part of the output's move. The loop makes the
node follow `vcm` within its crossover, which takes an output move well beyond the step, and the
excess decays with the resistors' time constant. A study on the earlier circuit
(`python3 doc/figures/vcm_step_paths.py` at commit 31b9c06, after `make emit`) found the same residual
with `vcm` stepped at the error amplifier alone, no move at all with it stepped everywhere else,
about half of the node's load in the resistors' spread capacitance, and the common-mode margin down to
44 and 37 deg with bars ten times shorter. The tries on the design file below move the zero and the
load and show the same trade.

| Change (commit 6979af1, `vcm` on the gate) | Model margin | Bench margin, ff, 2.7 V, -40 C | 125 C | Residual, ss | ff |
|---|---|---|---|---|---|
| none | 64.6 deg | 57.8 deg | 58.3 deg | 0.437 | 0.418 |
| `averaging_ratio` 2 | 61.5 deg | 49.9 deg | 48.6 deg | 0.216 | 0.156 |
| `averaging_ratio` 2, `sense_units` 12 | 60.7 deg | 42.3 deg | 45.6 deg | 0.141 | 0.132 |
| the same, `cmfb_share` 0.135 (5 uA error current) | 67.3 deg | 52.4 deg | 54.8 deg | 0.154 | 0.139 |

Each lowers the tail but costs more common-mode margin than the row allows. The model misses that
cost (it reads 12 to 18 deg high once the pair shrinks), because halving the error current also halves
the dynamic diode's gm and moves its pole down.

The sense network stays, and `vcm` now reaches the error pair's second gate through a copy of it, two
`res_cm` and two `cap_cm` from `vcm` to `vrep`. A step of `vcm` then meets the same lag on both gates,
and the outputs follow it directly. At commit 061120d (`cargo test --test vcm_step -- --nocapture`), the residual is
0.039 at ss, 2.7 V, 125 C and 0.032 at ff, 3.6 V, -40 C, the peak 1.04 times the move. The copy also
loads the second gate as the sense network loads the first, which lifts the common-mode margin on the
loop bench from 57.83 to 59.93 deg at its least (below, commit 061120d). It costs two more resistors and arrays, about 4800 um2 before routing. The
doublet stays inside the loop, where it shows as the slow settling of a disturbance at the outputs,
which the `sc` bench's `cm_error` will judge.

The hand model against the bench, per network, before the common-mode loop was rebuilt
(`cargo test --test classab hand_model_per_network -- --ignored --nocapture`, commit 3c4acde):

| Network | tt, 3.3 V, 27 C model | tt bench | ff, 3.6 V, -40 C model | ff bench |
|---|---|---|---|---|
| first, transfer | 76.4 deg | 72.8 deg | 74.4 deg | 70.8 deg |
| second, transfer | 75.3 deg | 71.7 deg | 73.3 deg | 69.7 deg |
| either, other phase | 72.6 deg | 67.7 deg | 69.8 deg | 64.8 deg |

The model read 3.6 to 5.0 deg high there, and predicted the crossover within 2%. At commit 8999c6e the
sizing report gives 72.0 deg at 98.1 MHz with a gain margin of 10.8 dB at ff, 3.6 V, -40 C, where the
bench reads 67.3 deg at 96.8 MHz and 9.1 dB. The sizing's phase margin against the bench's at that
corner is held under 5 deg by `hand_model_loop_against_the_loop_bench_at_the_fast_corner` in
`tests/classab.rs`.

### Second method

At tt, 3.3 V, 27 C in the other-phase network, `doc/figures/loop_open.sp` opens the loop at the
amplifier's inputs instead: an inductor keeps the DC path, a capacitor brings the drive in, and a
second amplifier with `en` low loads the virtual grounds as the amplifier's own inputs do. Idled as
described above, that amplifier holds its outputs at `vcm` with its input pairs biased and draws no
crowbar current. The deck reads 69.67 deg at 76.3 MHz, against the probe's 69.53 deg, 0.14 deg
apart. Without the replica the virtual grounds lose about 0.17 pF, the feedback factor rises towards
one, and the reading moves to 66.39 deg at 93.4 MHz. `probe_against_the_loop_opened_at_the_input`
in `tests/classab.rs` runs both and holds them within 2 deg.

`doc/figures/pole_fit.py` fits K / (jw (1 + jw/(Q w0) + (jw/w0)^2)) to that loop gain from 0.1 to 3
times the crossover. The fitted pair is 266 MHz with Q 0.95; the hand model's at the same point is
317 MHz with Q 0.91 (`cargo test --test classab hand_model_per_network -- --ignored`). The model
places the pair 19% high, which is where its few degrees of extra phase margin come from. The fit is
checked on synthetic pairs in `tests/test_pole_fit.py`. The decks were run as `ngspice -b
loop_open.sp` and `python3 pole_fit.py loop_open.data t` in a folder holding the kit's `.spiceinit`
and the views that `make emit` writes at commit 138b5fb, and again with the replica's three lines
taken out for the reading without it.

### The common-mode probe leaves the differential loop alone

The fifth amplifier of the bench repeats the other-phase network without the common-mode probe, and
the bench prints `probe_shift_deg`, the difference of the two differential margins. It is at most
3e-8 deg over the 27 points, since the idle probe is a zero-volt source and a zero-ampere source.
`hand_model_loop_against_the_loop_bench_at_the_fast_corner` holds it under 0.5 deg at ff, 3.6 V, -40 C.

### Cc cut to a third

The planted fault `cc_third` (`tests/faults/cc_third.patch`) emits the Cc arrays with units of a third
of the sized area, after sizing, and rebuilds with `make emit-opamp`, which writes only the amplifier
and the networks. The `phase_margin` row must fail on it.

Not compared here: the slew rate and settling, which need the `sc` bench. The slew figure is compared with a hand
calculation of (It,n + It,p)/(2 Cc) in `tests/classab.rs`.
