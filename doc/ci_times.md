# CI times

Each row of the first table is one run of `.ci/run` on a fresh clone with an empty HOME. The two-core rows were run under
`taskset -c 0,1` on the eight-core development machine, so they stand in for the two-core CI budget.

| Commit | Cores | Install | Tables | make check | Whole run |
|---|---|---|---|---|---|
| be3daa9 | 2 | 3 s | no step | 123 s | 126 s |
| dd8d3be | 2 | 3 s | no step | 127 s | 130 s |
| 6200c31 | 2 | 3 s | no step | 122 s | 125 s |
| 58ac695 | 2 | 4 s | 180 s | 141 s | 325 s |
| d39e68f | 2 | 3 s | 175 s | 121 s | 299 s |
| e41db1b | 2 | 3 s | 171 s | 134 s | 308 s |
| 948a9ad | 2 | 3 s | 222 s | 159 s | 384 s |
| 904b449 | 2 | 3 s | 200 s | 145 s | 348 s |
| ca48d4c | 2 | 4 s | 194 s | 169 s | 367 s |
| 868ffab | 2 | 3 s | 160 s | 153 s | 316 s |
| 49bf434 | 2 | 4 s | 241 s | 198 s | 443 s |
| 083cee6 | 2 | 3 s | 226 s | 423 s | 652 s |
| 422be7a | 2 | 3 s | 255 s | 426 s | 685 s |
| cce36a1 | 2 | 3 s | 175 s | 1090 s | 1268 s |
| dfd01a0 | 2 | 3 s | 198 s | 1219 s | 1420 s |
| 568b360 | 2 | 3 s | 201 s | 1140 s | 1344 s |
| 6e8785e | 2 | 2 s | 171 s | 1247 s | 1420 s |
| fb99e49 | 2 | 2 s | 188 s | 1198 s | 1388 s |
| 38263db | 2 | 3 s | 225 s | 1299 s | 1527 s |
| 4d5062d | 2 | 4 s | 225 s | 1164 s | 1393 s |
| ad89efd | 2 | 4 s | 231 s | 1346 s | 1581 s |
| 7267b78 | 2 | 3 s | 225 s | 1249 s | 1477 s |
| 7441683 | 2 | 4 s | 234 s | 1535 s | 1773 s |
| 5d921c3 | 2 | 2 s | 116 s | 735 s | 853 s |

From 58ac695 on, the tables step also compiles praxsize (77 to 98 s on two cores), and the sweep itself
took 94, 97, 90 and 124 s in the first four runs and 104 s at ca48d4c. `make check` then reuses the tables and compiles the tests.
At 948a9ad the sign-off's faults check took 77 s for its two fault copies, drc 26 s and lvs and pex 10 s
each. At ca48d4c, with the twin_n block as a sixth cell, faults took 84 s, drc 22 s and lvs and pex 9 s each.
At 49bf434 the tables hold the capacitances too, and the sweep took 128 s after a 113 s compile. The
tests now include direct ngspice sweeps of every length interval, and the sign-off took faults 93 s,
drc 29 s and lvs and pex 12 s each.
At 083cee6 `make check` also sizes the class-AB op-amp (3.1 s for `praxsize size`, tables to report) and
runs the `dc` bench on its schematic at all 27 points, which made the spec check 227 s. With ten signed-off
cells, drc took 53 s, lvs and pex 16 s each, and faults 120 s. At 422be7a the spec check took 191 s,
drc 48 s, lvs and pex 25 s each and faults 124 s.
From cce36a1 on, the spec check also runs the `loop` bench at all 27 points, and the `cc_third` fault
copy rebuilds praxsize and reruns that bench at all 27 points. A loop run takes 25 to 45 s on one core,
most of it in the three operating points that ngspice solves for five amplifiers. At dfd01a0 the spec
check took 465 s for both benches, faults 656 s for the three copies, drc 40 s and lvs and pex 14 s each.
At 568b360 the spec check took 414 s, faults 634 s, drc 35 s and lvs and pex 12 s each. At 6e8785e the
tests also run the loop bench at tt and the loop opened at the input, and the spec check took 426 s,
faults 700 s.
At fb99e49 the sign-off judges 13 drawn cells, with `pair_stack`, `cap_cc` and `cap_cm` new among them,
and took drc 37 s, lvs and pex 31 s each, the spec check 409 s and faults 647 s. Of the tests added
then, `finger_rows` took 7.2 s (three callgrind runs of a finger row), `miller_opamp` 10.2 s (a
two-corner Miller bench run through the built binary) and `design_errors` 2.8 s.
A run at f81fd87 took 1440 s in all; its steps were not recorded.
At 8999c6e the fold sources moved onto their own gate lines and the sizing solves every branch's
current, so `praxsize size` takes about 22 s in the debug build, 10.6 s from 7457c7e on (false position
for the common-mode balance). Each bench's time per run, on one core at 8999c6e's views: the `dc` bench
8.5 to 13.4 s a point (105 to 124 s for all 27 points on two cores), the `loop` bench about 14 s a
point, and the `vcm` step of `tests/vcm_step.rs` 1.7 to 2.2 s a run. The `dc` and `loop` benches
together took 439 s as the spec check on two cores at 38263db.
The run at 1fa5152 (install 3 s, tables 255 s, make check 1347 s, 1605 s in all) failed only the
rebuilt check, on the LEF abstracts of the cells that the new common-mode loop adds and drops; its
faults check took 685 s and caught all three, and the spec check took 413 s.
At 4d5062d the spec check took 345 s, faults 562 s for the three copies, drc 39 s and lvs and pex 31 s
each, and `make supply-current` read all 27 points of the `dc` bench at 470 uA or less.
From eb881e8 on, `make check` ends with `make modes`, which runs `benches/modes.sp` through `signoff sim`
at all 27 points: 107 s on two cores at eb881e8, about 8 s a run (7.9 to 8.9 s a run alone on one core
at 6db50fe). The same deck with a 2 ns step everywhere took 18 to 20 s a run. On ad89efd's views, three
points took 6.7 to 8.5 s a run with the bench's steps and 23 to 24 s with a 2 ns step everywhere. The tests added with it,
`hold_resistance_and_leakage_against_ngspice` and `power_down_drives_every_gate_line_to_a_rail`, take
about 14 s and 15 s.
At ad89efd the spec check took 354 s, faults 583 s for the three copies, drc 32 s and lvs and pex 23 s
each; `make supply-current` read every point at 470 uA or less, and `make modes` passed the idle check
at all 27 points.
The run at cce36a1 failed only the rebuilt check, on twelve abstracts that the new sizing had changed,
refreshed at 3c4acde.
From fce54bb on, the modes bench also lets `pd` fall again and runs 5 us more, and from 4c70c64 an 8 ns
grid covers the first microsecond of that. `make modes` took 175 s on two cores at 4c70c64, against
107 s at eb881e8, and a run 10 to 17.5 s alone on one core. The start-up test added at f2e13c8,
`the_bias_loop_leaves_its_state_of_no_current_whenever_pd_is_low`, runs twelve transients and takes
about 81 s alone; the `classab` test binary took 158 s in the run at 7441683. In that run the spec
check took 422 s, faults 661 s for the three copies, drc 43 s and lvs and pex 18 s each.
The run at 9221f5e (tables 231 s, make check 1501 s, 1736 s in all) failed only the rebuilt check, on
the LEF of the new `start_p` cell, committed at 7441683.
The run at 5d921c3 (an AMD EPYC host, two of its eight cores used) took about half the time of the run
at 7441683 in the tables, spec and faults steps (spec 191 s, faults 302 s), a third in drc (15 s) and
14 s against 18 s in lvs and pex each. That commit changed only the Metal5 of `cap_cm` and added two
short tests, so the host, not the design, made the difference.

One `cc_third` copy was timed end to end under `taskset -c 0,1` at dfd01a0: a fresh clone with the patch
applied, `make emit-opamp` (88 s, nearly all of it compiling praxsize) and the `loop` bench at all 27
points (`signoff sim signoff/sc_biquad.toml loop --schematic`, 312 s), 400 s in all. It read 14.9 to
23.5 deg of differential phase margin, so the row fails at every point.

The sign-off's own check times in the run at 6200c31 were: drc 16 s, lvs 7 s, pex 7 s, lef and rebuilt under 1 s,
and faults 31 s (two fault copies, each rebuilt with `make emit`). The whole run stays far inside the
60 minute line, because only the first drawn cells exist yet. Install is short because the machine already
has every tool and the crates download in seconds.

## Sizing step

`praxsize size` reads the tables, runs two short ngspice decks for the rhigh segment and writes the report
and the cells. It took 3.1 s in the CI run at 083cee6 and 4.5 to 5 s on the development machine.

## Table build

`make tables-timing` builds the whole table grid from scratch twice in one run, first with one worker and
then with one worker per usable core. Run under `taskset -c 0,1`:

| Commit | Workers | Cores | Time |
|---|---|---|---|
| 258be98 | 1 | 2 | 164 s |
| 258be98 | 2 | 2 | 100 s |
| 96c9c40 | 1 | 2 | 228 s |
| 96c9c40 | 2 | 2 | 125 s |

At 258be98 each ngspice run took 8 to 10 s alone on a core and 10.5 to 11.5 s when the other core ran
one too, so the two workers lost about 15% to each other. At 96c9c40 the tables hold the whole gate,
gate-drain and drain capacitances, and a run takes 12.7 s alone. Saving five more operating-point values
at every point is what costs the time, not the new length axis: the same deck saving only the six
values of 258be98 ran in 9.1 s on one core. Two workers are 1.82 times as fast as one. The build is over
the 1.5 minute line of the plan's budget, which stands in the pending list as `miss:tables:build_time`.
