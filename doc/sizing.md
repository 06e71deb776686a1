# Sizing the class-AB op-amp

`praxsize size` turns the gm/ID tables and `design/classab_opamp.toml` into the amplifier of the
class-AB paper (section IV-A) on thick-oxide devices. It writes the report `build/sizing/classab_opamp.toml`
(every device with W, L, fingers and multiplier, every capacitor and resistor, every bias current and the
predicted figures with the corner each was sized at) and the cells with the schematic in
`build/sizing/classab_opamp.cells.toml`. `praxsize emit` reads the committed copy of the latter
(`sizing/classab_opamp.cells.toml`, refreshed by `make sized`), and `signoff` checks that it still equals a
fresh sizing. The step takes about 5 s.

## The circuit

Complementary input pairs (`in_n`, `in_p`) fold into pmos and nmos cascodes (`casc_p`, `casc_n`). Between
the two gate nodes of each side sits the floating class-AB pair (`ab_p`, `ab_n`, the paper's M15 to M18),
which drives the push-pull output (`out_p`, `out_n`). The gates of the class-AB pair come from two
replica stacks, an output device copy (`rep_p`, `rep_n`) under a class-AB device copy, so the output's
quiescent current is a finger ratio of the stack current. Cc (`cap_cc`, one array per side) returns from
each output to both cascode sources, two thirds to the pmos source and one third to the nmos source,
because a common-centroid array holds two capacitors in a 2:1 or other unequal ratio only.

Each fold node is fed by a fixed source (`src_p`, `src_n`) and a steered one (`dyn_p`, `dyn_n`, the
paper's M24 and M30). Two `rhigh` resistors (`res_cm`) from `senp` and `senn`, each bypassed by a
`cap_cmim` array (`cap_cm`), average the outputs. A pmos pair (`err_p`) compares the average with `vcm`.
Its left drain sets the nmos steered sources directly, and its right drain sets the pmos ones through
`cm_n`, so both move the gate nodes the same way. `en` low pulls the gate nodes to the rails and ties each
output to `vcm` through a transmission gate, and `pd` high also pulls both bias lines off.

| Port | Direction | Use |
|---|---|---|
| `inp`, `inn` | input | differential input |
| `outp`, `outn` | output | differential output |
| `senp`, `senn` | input | common-mode sense, tied to the outputs in use |
| `vcm` | input | output common-mode reference |
| `ibias` | input | 10 uA into the amplifier |
| `en`, `pd` | input | amplify when high, power down when high |
| `vdd`, `vss` | supply | 2.7 to 3.6 V |

The lengths follow from the two loops. The class-AB pair and the outputs are 0.5 um long, because
their gate and source capacitance sits on the gate nodes, which set the non-dominant poles of the
differential loop. The steered sources and their diodes are 0.5 um long too, so the mirror pole of the
common-mode loop lies far above its crossover, while the fixed sources keep 2 um for accuracy. The
error pair is 2 um long at gm/ID 9, which lowers the common-mode loop gain, and each sense capacitor
is six units of 3.5 um, the smallest array that holds the 2:1 split.

## How each figure is sized

The feedback factors come from `design/sc_biquad.toml`. Each integrator lists its feedback capacitor,
the capacitors that pass charge into its virtual ground, and those its output charges. With the
amplifier's own input capacitance (the input pairs' Cgg, iterated) they are 0.51 in the transfer phase
and 0.83 in the hold phase. The lowest sets the speed and the highest the stability.

| Step | Corner | What is chosen |
|---|---|---|
| Speed | ss, 2.7 V, 125 C, `cap_wcs`, lowest factor | tail currents for each Cc until slewing plus single-pole settling fits the 40 ns window; slew per side is (It,n + It,p)/(2 Cc) |
| Loop | ff, 3.6 V, -40 C, `cap_bcs`, every network of the biquad | the least Cc and output current whose least phase margin over the networks meets 68 deg with the pole pair's Q at most 1.0, within the supply target |
| Headroom | ss, 2.7 V, -40 C, `vcm` at VDD/2 | every VDS - VDSsat at least 50 mV; the pmos pair's well goes to its source only if its tail starves with the well on `vdd` |
| Averaging | ff, 2.7 V, 125 C, `res_bcs` | `rhigh` segments for four times the output resistance |

Widths come from the tables at tt, 27 C at each role's gm/ID. Mirrors share one finger width and length,
so every ratio is a finger count, in pairs of fingers as the `Mirror` cell draws them. The rhigh
segment is measured in ngspice at `res_typ`, 27 C and `res_bcs`, 125 C. A target that no size reaches
stops the step with the target, the corner and the closest size tried.

Each network of the biquad has its own feedback factor and load, so the hand model is taken in all
four (two integrators, two phases) and the least phase margin counts. The feedback capacitor in the
other phase has only the amplifier's input behind it, so the factor is highest (0.81 at `cap_bcs`) and
the load lightest there. The target is 68 deg, not the specification's 55 deg, because the model reads
3.6 to 5 deg above the loop bench and the common-mode loop, which the model does not hold, needs the
rest. The Q bound is 1.0, not 0.7: the pair's Q is about 0.93 in the simulated loop, and the loop
bench's gain margin (at least 9.5 dB) and closed-loop peaking (none in the differential loop) show
what the bound was meant to guard.

The output current is taken from the replica, not from the finger ratio alone. Each output device sits
at its replica's VGS but has half the supply across it, and at 0.5 um it carries about 20% more per
finger than the diode-connected replica. The sizing looks this up in the tables at each corner and
picks the output fingers for the design current at tt, 3.3 V, 27 C.

## Prediction against ngspice

The sizing at commit 3c4acde (`make size`) gives 12 units of Cc (8 to the pmos and 4 to the nmos
cascode source), 30 uA tails, a 60 uA branch, 75 uA per fold node of which 20 uA are steered, 30 uA
replicas and 65 uA per output device at tt, 3.3 V, 27 C. The simulated figures come from
`signoff sim signoff/sc_biquad.toml dc --schematic` on the schematic that `make emit` writes from that
sizing. The gain prediction is the hand model's gm1 R1 gm2 (ro || R), with R1 the two cascodes' output
resistances in parallel, at mid-swing.

| Figure | Corner | Predicted | ngspice |
|---|---|---|---|
| DC gain at mid-swing, averaging included | tt, 3.3 V, 27 C | 97.7 dB | 93.1 dB |
| DC gain at mid-swing, averaging included | ff, 2.7 V, 125 C, `res_bcs` | 95.4 dB | 90.2 dB |
| least DC gain over 2.4 Vpp, all 27 points | ff, 2.7 V, 125 C | | 89.5 dB |
| averaging loss | ff, 2.7 V, 125 C, `res_bcs` | 1.71 dB | |
| least VDS - VDSsat | ss, 2.7 V, -40 C | 61 mV (`cascode_n`) | 40 mV (`Xcasc_n_r`) |
| quiescent supply current, reference included | ff, 3.6 V, -40 C | 445 uA | 494 uA |

The gain prediction is 4.6 to 5.2 dB high. The 0.5 um steered sources on the fold nodes and the
0.5 um output devices have lower output resistance than the tables give at the VDS the model assumes
(0.45 V and half the supply), and the model takes each from a single lookup. The `dc_gain` row still
holds on the schematic at all 27 points with 19.5 dB to spare. The least headroom is 21 mV below the
prediction, on the same nmos cascode, and 10 mV below our own 50 mV target. The model puts the gate
node of the nmos output at its VGS for the design current, while in the circuit the output carries more
and the class-AB loop sits a little lower.

The quiescent current is 11% above the prediction. `doc/figures/classab_currents.sp` (at commit
3c4acde's netlist, ff, 3.6 V, -40 C) shows where. The pmos reference is an nmos mirror output with
about 2.6 V across it, so it carries 10.8 uA instead of 10 uA, and every pmos current follows it: the
pmos tail carries 32.6 uA for 30 uA and each fixed pmos source 59.7 uA for 55 uA. The nmos replica
carries 32.8 uA for 30 uA, and each output 80.0 uA where the sizing expects 67 uA at that corner.
That leaves 6 uA below the `supply_current` limit before any switching current, and the output common
mode sits up to 17.9 mV below `vcm` at ff, 3.6 V, -40 C (`cm_offset_mv`), against the 25 mV
`cm_error` limit. Both are for the `sc` bench.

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

On the schematic at commit 3c4acde (`signoff sim signoff/sc_biquad.toml loop --schematic`), both
rows hold at all 27 points:

| Figure | Least | Where | Largest |
|---|---|---|---|
| `pm_dm_deg` | 62.95 deg | ff, 2.7 V, -40 C | 70.97 deg |
| `pm_cm_deg` | 55.96 deg | ff, 2.7 V, 125 C | 64.31 deg |
| `gm_dm_db` | 9.54 dB | ff, 3.6 V, -40 C | 10.91 dB |
| `gm_cm_db` | 11.65 dB | ff, 2.7 V, -40 C | 13.20 dB |
| `peak_cm_db` | 0.20 dB | ss, 3.6 V, -40 C | 1.04 dB |
| `ugf_dm_mhz` | 57.3 MHz | ss, 2.7 V, 125 C | 97.7 MHz |

The differential loop never peaks (`peak_dm_db` is 0 everywhere), and the least margin is always in
the phase where only the feedback capacitor stays on the virtual ground. The common-mode margin is
the thin one, under 1 deg above the row at the hot fast corner, and the layout's parasitics will need
watching there.

The hand model against the bench, per network (`cargo test --test classab hand_model_per_network --
--ignored --nocapture`, commit 3c4acde):

| Network | tt, 3.3 V, 27 C model | tt bench | ff, 3.6 V, -40 C model | ff bench |
|---|---|---|---|---|
| first, transfer | 76.4 deg | 72.8 deg | 74.4 deg | 70.8 deg |
| second, transfer | 75.3 deg | 71.7 deg | 73.3 deg | 69.7 deg |
| either, other phase | 72.6 deg | 67.7 deg | 69.8 deg | 64.8 deg |

The model reads 3.6 to 5.0 deg high, and predicts the crossover within 2%. In the sizing report at
ff, 3.6 V, -40 C the least network has its crossover at 99.5 MHz and a gain margin of 9.6 dB, where
the bench reads 97.7 MHz and 9.5 dB. The sizing's phase margin,
69.6 deg, against the bench's 64.8 deg at ff, 3.6 V, -40 C is held under 5 deg by
`hand_model_loop_against_the_loop_bench_at_the_fast_corner` in `tests/classab.rs`.

### Second method

At tt, 3.3 V, 27 C in the other-phase network, `doc/figures/loop_open.sp` opens the loop at the
amplifier's inputs instead: an inductor keeps the DC path, a capacitor brings the drive in, and a
second amplifier with `en` low (outputs held, input pairs biased) loads the virtual grounds as the
amplifier's own inputs do. It reads 67.86 deg at 77.4 MHz, against the probe's 67.73 deg at 77.4 MHz,
0.13 deg apart. Without the replica the virtual grounds lose about 0.17 pF, the feedback factor rises
towards one, and the reading moves to 64.3 deg at 94.8 MHz. `probe_against_the_loop_opened_at_the_input`
in `tests/classab.rs` runs both and holds them within 2 deg.

`doc/figures/pole_fit.py` fits K / (jw (1 + jw/(Q w0) + (jw/w0)^2)) to that loop gain from 0.1 to 3
times the crossover. The fitted pair is 255 MHz with Q 0.93; the hand model's at the same point is
283 MHz with Q 0.97. The model places the pair 11% high, which is where its few degrees of extra phase
margin come from. The fit is checked on synthetic pairs in `tests/test_pole_fit.py`. The decks were
run as `ngspice -b loop_open.sp` and `python3 pole_fit.py loop_open.data t` in a folder holding the
kit's `.spiceinit` and the views that `make emit` writes at commit 3c4acde.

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
