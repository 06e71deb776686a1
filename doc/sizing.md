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

## How each figure is sized

The feedback factors come from `design/sc_biquad.toml`. Each integrator lists its feedback capacitor,
the capacitors that pass charge into its virtual ground, and those its output charges. With the
amplifier's own input capacitance (the input pairs' Cgg, iterated) they are 0.51 in the transfer phase
and 0.83 in the hold phase. The lowest sets the speed and the highest the stability.

| Step | Corner | What is chosen |
|---|---|---|
| Speed | ss, 2.7 V, 125 C, `cap_wcs`, lowest factor | tail currents for each Cc until slewing plus linear settling fits 80% of the 40 ns window; slew per side is (It,n + It,p)/(2 Cc) |
| Loop | ff, 3.6 V, -40 C, `cap_bcs`, highest factor | the least Cc and output current whose phase margin meets the target with the pole pair's Q at most 0.7, within the supply target |
| Headroom | ss, 2.7 V, -40 C, `vcm` at VDD/2 | every VDS - VDSsat at least 50 mV; the pmos pair's well goes to its source only if its tail starves with the well on `vdd` |
| Averaging | ff, 2.7 V, 125 C, `res_bcs` | `rhigh` segments for four times the output resistance |

Widths come from the tables at tt, 27 C at each role's gm/ID. Mirrors share one finger width and length,
so every ratio is a finger count, in pairs of fingers as the `Mirror` cell draws them. The rhigh
segment is measured in ngspice at `res_typ`, 27 C and `res_bcs`, 125 C. A target that no size reaches
stops the step with the target, the corner and the closest size tried.

The phase margin target is 33 deg, not the specification's 55 deg. In the hand model of the cascoded
Miller loop, a Q of 0.7 or less and a phase margin near 55 deg at the highest feedback factor were not
reached together within 450 uA. The best was 35.9 deg with Q 0.55. Whether the transistor-level loop
does better is for the loop bench to show, so the sizing row stays open in the pending list.

## Prediction against ngspice

The sizing at commit fee7828 (`make size`) gives 9 units of Cc, 30 uA tails, a 60 uA branch, 75 uA per
fold node of which 20 uA are steered, and 60 uA per output device. The simulated figures come from
`signoff sim signoff/sc_biquad.toml dc --corner CORNER --schematic` on the schematic that `make emit`
writes from that sizing, with the bench line that prints `gain_mid_db` added in the following commit.
The prediction is the hand model's gm1 R1 gm2 (ro || R), with R1 the two cascodes' output resistances
in parallel, at mid-swing.

| Figure | Corner | Predicted | ngspice |
|---|---|---|---|
| DC gain at mid-swing, averaging included | tt, 3.3 V, 27 C | 108.0 dB | 107.5 dB |
| least DC gain over 2.4 Vpp | tt, 3.3 V, 27 C | | 107.0 dB |
| DC gain at mid-swing, averaging included | ff, 2.7 V, 125 C, `res_bcs` | 104.7 dB | 103.4 dB |
| least DC gain over 2.4 Vpp | ff, 2.7 V, 125 C, `res_bcs` | | 102.0 dB |
| averaging loss | ff, 2.7 V, 125 C, `res_bcs` | 1.90 dB | |
| least VDS - VDSsat | ss, 2.7 V, -40 C | 93 mV (`cascode_n`) | 95 mV (`Xcasc_n_l`) |
| quiescent supply current, reference included | ff, 3.6 V, -40 C | 430 uA | 471 uA |

Every figure is within 3 dB or 20%. The quiescent current is 9.5% above the prediction. The prediction
adds the design currents of every branch, while in the circuit the mirrors whose outputs sit far below
their diode's VDS (the output devices against the replica, the folding sources) carry more, and the
class-AB loop sets the output current only to the accuracy of the replica's VDS. The `dc_gain` row is met
on the schematic at all 27 points, at least 102.0 dB (ff, 2.7 V, 125 C) against 70 dB. The output common
mode at mid-swing is within 12 mV of `vcm` at every point (`cm_offset_mv`), and the tightest device is
always an nmos cascode (`headroom_mv` 94 to 123 mV).

The loop is where the hand model misses. At ff, 3.6 V, -40 C with `cap_bcs`, the highest feedback
factor (0.83) and 1.92 pF on each output, `doc/figures/classab_loop.sp` runs the schematic open loop and
multiplies by the feedback factor. The figures come from `cargo test --test classab -- --ignored loop
--nocapture` on the sizing above.

| Figure | Hand model | ngspice |
|---|---|---|
| loop crossover | 109 MHz | 67.3 MHz |
| phase margin | 35.9 deg | 18.8 deg |

In ngspice the loop gain is 43.7 dB at 1 MHz and the phase falls fast above 10 MHz (-106 deg at 10 MHz,
-134 deg at 32 MHz), so the real non-dominant poles sit near 30 to 60 MHz where the model puts its pair
above 100 MHz. The tables are not at fault here, since the DC gain, headroom and current agree. The
two-stage model holds one gate node and one cascode source, while the circuit has two of each per side,
joined by the class-AB pair, and its Cc is split 2:1 between them. Two trials on the schematic rule out
the obvious suspects: shorter mirrors in the fold nodes (L = 1 um in place of 2 um) moved the ngspice
phase margin by 0.7 deg, and moving all of Cc to either cascode source moved it by under 1 deg. The
output pole gm2/CL sits near 81 MHz (gm/ID 8.1 of both 60 uA output devices in the tables at that corner,
1.92 pF), close to the 67 MHz crossover, so the output stage's current is the likelier limit. The miss stays listed as `miss:sizing:loop_model`, and the loop bench of the next step has to
settle the compensation against ngspice.

Not compared here: the slew rate and settling, which need the `sc` bench. The slew figure is compared with a hand
calculation of (It,n + It,p)/(2 Cc) in `tests/classab.rs`.
