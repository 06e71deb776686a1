# gm/ID tables

praxsize sizes from its own tables of the thick-oxide devices `sg13_hv_nmos` and `sg13_hv_pmos`.
`praxsize tables` (or `make tables`) sweeps them in ngspice 45 with the kit's `cornerMOShv.lib` at
`mos_tt`, `mos_ss` and `mos_ff` and at -40, 27 and 125 C, and writes one binary table per device, corner
and temperature into `build/tables/`. The tables are not committed.

## Sweep

The swept device is 10 um wide in one finger. Every length of one device, corner and temperature is
swept in one ngspice process: twelve instances share the gate, drain and body sources, so one nested
`.dc` sweep (VGS inside, VDS outside) covers them all, and the deck steps VSB seven times.

| Axis | Points |
|---|---|
| L | 12 values: 50 nm steps from the kit's shortest gate (`Gat_a3`, 0.45 um nmos; `Gat_a4`, 0.40 um pmos) to 0.6 um, then spaced evenly in log to 10 um, on 50 nm |
| VGS | 0 to 3.6 V in 25 mV steps |
| VDS | 0.05 to 0.6 V in 50 mV steps, then 0.8 to 3.6 V in 0.2 V steps |
| VSB | 0 to 1.5 V in 0.25 V steps |

The lengths are 0.45, 0.5, 0.55, 0.6, 0.85, 1.2, 1.7, 2.45, 3.5, 4.95, 7.05 and 10 um for the nmos, and
0.4, 0.45, 0.5, 0.55, 0.6, 0.9, 1.35, 2, 3, 4.5, 6.7 and 10 um for the pmos. Below 0.6 um the threshold
does not follow L: in the nmos it rises by 17 mV from 0.45 to 0.575 um and then falls again, so the short
end is stepped finely and the long end, where every figure is smooth in ln L, coarsely.

The pmos is swept with its source at ground and negative gate and drain voltages, and the body above the
source. The table stores magnitudes. Every quantity comes from the PSP operating point of each point,
so no derivative is taken numerically. Currents, conductances and capacitances are stored per um of width.

| Stored | From PSP's operating point |
|---|---|
| ID/W, gm/W, gds/W | `ids`, `gm`, `gds` |
| Cgg/W, the whole gate capacitance | `cgg + cgsol + cgdol + lp_cgbov` |
| Cgd/W, gate to drain with its overlap | `cgd + cgdol` |
| Cdd/W, the whole drain capacitance | `cdd + cgdol + cjd` |
| Vth, VDSsat | `vth`, `vdss` |

PSP's `cgg`, `cgd` and `cdd` hold the intrinsic charge only. The gate overlaps (`cgsol`, `cgdol`), the
gate-bulk overlap (`lp_cgbov`, a constant of each device) and the drain junction (`cjd`) are reported
apart, so the table adds them back. Each capacitance is the one an AC run sees with every other terminal
held, and fT is gm / (2 pi Cgg). The drain's capacitance to everything but the gate is Cdd - Cgd. The
junction is that of a one-finger device with a drain of its own: the kit gives it 0.34 um of drain per
um of width, while an even finger count shares its drains at 0.19 um, so the table overstates the
junction of a device drawn in two or more fingers.

Up to commit e350a96 the tables kept PSP's `cgg` alone. At the example below that is 24.6 fF where an
AC run of the gate current gives 32.9 fF, so the lookup printed fT = 7.20e8 Hz instead of 5.3e8 Hz, and
every node capacitance that sizing took from fT was low by the same factor. The share of the overlaps,
and so the error, grows toward the shortest gate.

Each run has its own folder under `build/tables/run/` with the deck (`sweep.sp`), the kit's `.spiceinit`
and the log. One line is appended to the copied `.spiceinit`: `set num_threads=1`. ngspice runs its
device loop on two OpenMP threads unless that variable is set before the netlist is read, whatever
`OMP_NUM_THREADS` says. Two threads of one run then share a core with the other worker, and on one core
the run took 3.4 s instead of 1.5 s.

Before a table is written the run's own sweep vectors are checked against the grid: the swept VGS and the
drain and body node voltages of every point must equal the planned axes within 1 uV. A run that exits
with an error, or leaves a plot short or missing, stops the command with the path of its log, and no
table is written for it. Workers that are still running finish their run, and no new run is started.

`praxsize tables` holds its table folder through a lock on `.lock` in that folder, which names the
holder's process. A second run into the same folder is refused while the first holds it, so two runs can
no longer clear each other's run folders. Every ngspice process is started with the kernel's
parent-death signal set, so an interrupted praxsize (SIGINT, or any other end) takes its ngspice runs
with it. The kernel drops the lock in the same way.

## Table files

A table starts with a JSON header and holds the data as little-endian f32 values, in the order length,
VSB, VDS, VGS, quantity. The header names the kit, the model library, a hash of the model files that the
sweep reads (`cornerMOShv.lib`, `sg13g2_moshv_mod.lib`, `sg13g2_moshv_parm.lib` and `psp103.osdi`), the
ngspice version, a hash of the sweep deck, the device, corner and temperature, the finger width, the
stored quantities, the grid and one hash over the rest of the header and the data.

A table is used only when its header is the one that `praxsize tables` would write today. A lookup
rebuilds that header from the kit (its model files and its shortest gates, which set the length axis),
from the version that `ngspice -v` prints and from the deck that the sweep would run, and refuses a
table that differs, naming each field that does. A lookup therefore needs ngspice on the PATH, or
`--ngspice`. `praxsize tables` reuses a table on the same terms, so a second run only reads the headers.
An edited header is refused twice over: one changed byte breaks the hash, and an edit hashed again still
differs from the expected header. Before that check, the nmos table at tt, 27 C of commit e350a96 with
0.8 changed to 0.9 on its length axis was read without complaint: at L = 0.85 um and gm/ID = 12 it gave
14.6% more current, with exit 0.

A header whose axes hold more than 10,000 points, or multiply past the address range, is refused as
garbled. Four axes of 100,000 points used to end in an overflow panic on every later run of
`praxsize tables`, which now builds such a table again.

gm and gds may be slightly negative at VGS = 0. In the off pmos at 125 C, gate-induced drain leakage
falls as the gate opens, so ID falls with VGS for the first points of the sweep. The table keeps those
values as they are, and lookups search only the branch above them.

## Lookups

`praxsize lookup` and `Tables::lookup` take a device, corner, temperature, L, VDS, VSB and one bias: a
gm/ID, a VGS or a current per um of width. On each grid curve around the query, the bias is found along
VGS: gm/ID on the branch above its weak-inversion peak, current on its rising branch. The answers are
then weighted by a cubic in ln L through the four nearest lengths, and linearly in VDS and VSB. Current
and fT are weighted in log, since they change by decades along VGS, and everything else linearly. A query
on a grid length takes that length alone. A query outside any axis is refused with the axis and its
range. A gm/ID above the largest that a curve reaches is refused too.

A straight line between two lengths missed near the shortest gate, because the threshold bends there
and a few millivolts are tens of percent of current in moderate inversion. With the old axis (0.45, 0.6,
0.8 um and on) the nmos at L = 0.525 um, VDS = 1.2 V and VGS = 0.65 V read 17.7% too much current, and
at ff with VSB = 0.61 V and gm/ID = 18.66 it returned VGS = 0.7145 V, where a direct operating point
carries 31% less current at a gm/ID of 20.0. The new axis and the cubic bring both within 0.3% (see the
checks below), and every interval's midpoint is within 0.5%. No interval misses by
5%, so no lookup is refused for its length.

```
$ praxsize lookup --device nmos --l-um 1 --vds 0.6 --gm-id 12
device   sg13_hv_nmos at tt, 27 C
L        1 um, VDS 0.6 V, VSB 0 V
VGS      0.7366 V
ID/W     9.1280e-7 A/um
gm/ID    12.00 /V
gds/ID   0.1342 /V
gm/gds   89.29
fT       5.2977e8 Hz
Cgg/W    3.288 fF/um
Cgd/W    0.3840 fF/um
Cdd/W    0.6807 fF/um
VDSsat   0.1574 V
Vth      0.6166 V
```

Ratios and capacitances are printed to four significant digits, so a gds/ID of 0.0011 at a long gate no
longer rounds to 0.0012. `extreme` picks the least or greatest of a set of labelled values, such as one
figure over corners and temperatures, and refuses a value that is not a number.

## Finger width

Sized devices are drawn in fingers between 5 and 10 um, and the tables keep one finger width. From 5 um
up the kit's current per um stays within 4% of the 10 um finger's (table below), while a finger-width
axis would multiply a sweep that is already over its time line. `sizing::fingers` splits a width into
fingers of at most 10 um and refuses a device whose fingers would be narrower than 5 um, naming the
device, its width and the reason. The lecture's Miller op-amp in `doc/hand_model.md` is the first
sizing that meets the rule: its mirror came out 2.3 um wide at gm/ID = 8 and is now sized at gm/ID = 12.

## Checks against a second simulation

All checks are tests in `tests/gmid.rs` and `tests/tables_direct.rs`, each with a deck of its own. The
figures below were printed at commit 96c9c40 by
`cargo test --test tables_direct --test gmid -- --nocapture --include-ignored --test-threads=1`.

**Capacitances against an AC run.** At the shortest gate in weak inversion at ff, 27 C (VGS = 0.5 V,
VDS = 0.6 V, a grid point), where the overlaps are the largest share of the gate, a 10 um device is run
at 1 MHz with the gate driven and then the drain. gm and Cgg come from the gate's and drain's AC currents,
not from PSP's operating point. The limit is 3%.

| Device | gm/ID | Cgg table / AC | fT table / AC | Cgd table / AC | Cdd table / AC |
|---|---|---|---|---|---|
| nmos, L = 0.45 um | 25.9 /V | 13.127 / 13.127 fF | 3.0744e8 / 3.0744e8 Hz | 3.903 / 3.903 fF | 6.631 / 6.642 fF |
| pmos, L = 0.40 um | 21.3 /V | 11.087 / 11.087 fF | 2.5515e8 / 2.5515e8 Hz | 1.734 / 1.734 fF | 4.470 / 4.475 fF |

**Lookups between lengths against a direct sweep.** At the midpoint of every length interval of both
devices (tt, 27 C, VDS = 1.2 V, VSB = 0), one deck sweeps all eleven midpoint devices in 1 mV steps of
VGS. The test finds gm/ID = 8 and 18 on each direct curve and compares the current there with the
lookup's, against a 5% limit. The worst of the 44 points is 0.5% (pmos, L = 2.5 um, gm/ID = 18). The
three points of the short-length repair are held to the same limit. The earlier figures in the table
are those of the lookups of commit e350a96 on its own tables, against direct operating points of the
same devices.

| Point | ID/W table / direct |
|---|---|
| nmos tt, L = 0.525 um, VDS = 1.2 V, VGS = 0.65 V | 0.9996 (was 1.177) |
| nmos ff, L = 0.525 um, VDS = 2.02 V, VSB = 0.61 V, gm/ID = 18.66 | 0.9990 at the same gm/ID (was 1.018); 1.0023 at the returned VGS (was 1.31), where the direct gm/ID is 18.68 |
| pmos tt, L = 0.475 um, VDS = 1.2 V, VGS = 0.75 V | 1.0000 (was 1.048) |

**gm against the slope of ID.** At the fourth length (0.6 um nmos, 0.55 um pmos), VDS = 1.2 V, VSB = 0
and VGS = 1.0 V, the table's gm is compared with the central difference of its own ID over 50 mV. They
agree within 0.01% for both devices (nmos 7.1630e-5 against 7.1626e-5 S/um), against a 2% limit.

**A table point against a direct operating point.** At the fourth length, VDS = 1.2 V and VSB = 0.5 V
(VGS = 1.0 V nmos, 1.2 V pmos), the table is compared with an `op` run of a device drawn differently.

| Drawing | Device | ID/W | gm/ID | gds/ID | Vth | VDSsat |
|---|---|---|---|---|---|---|
| W = 20 um in 2 fingers | nmos | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| W = 20 um in 2 fingers | pmos | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| W = 2 um in 2 fingers | nmos | 0.714 | 1.091 | 0.914 | 0.999 | 1.006 |
| W = 2 um in 2 fingers | pmos | 0.912 | 1.005 | 0.817 | 1.002 | 0.998 |

Each entry is the table's value over the direct one. With 10 um fingers the table and the direct run
agree to five digits, so the normalisation per um and the finger count are right. With 1 um fingers they
do not. The kit's models give narrow fingers more current per drawn um, the nmos far more than the pmos:
at VGS = 1 V the nmos in 1 um fingers carries 1.40 times the table's ID/W. Both tests stay in as listed
misses (`miss:tables:narrow_fingers`).

The gate capacitance does not scale with the finger count in the same way. A 20 um nmos in two fingers
has 44.63 fF by an AC run, 5.4% below twice the one-finger device's 47.03 fF, because the kit's overlap
and fringe terms do not double with the fingers. The pmos agrees to five digits. That test stays in as a
listed miss (`miss:tables:finger_count`). The error is on the safe side for sizing, since it reads a
multi-finger nmos gate as slightly larger than it is.

`doc/figures/finger_width.sp` sweeps the finger width at L = 1 um, VDS = 1.2 V and VSB = 0.5 V. Each
entry is the current per drawn um over that of 10 um fingers, printed by
`OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b finger_width.sp` in a folder holding the deck of commit
4262683 and the kit's `.spiceinit`:

| VGS | nmos 5 um | nmos 2 um | nmos 1 um | pmos 5 um | pmos 2 um | pmos 1 um |
|---|---|---|---|---|---|---|
| 0.8 V | 1.040 | 1.224 | 1.649 | 0.998 | 1.022 | 1.098 |
| 1.0 V | 1.030 | 1.172 | 1.478 | 1.006 | 1.034 | 1.081 |
| 1.5 V | 1.010 | 1.070 | 1.183 | 1.012 | 1.043 | 1.080 |
| 2.5 V | 0.991 | 0.983 | 0.983 | 1.013 | 1.047 | 1.085 |

## Build time

The whole grid is 18 ngspice runs of 27,405 points with twelve devices each. A run takes 13 s on one
core of the development machine. PSP evaluation is most of it, and the five capacitances saved at every
point cost about 4 s, against 9 s for the same deck saving only current, conductances, Vth and VDSsat.
The gate-bulk overlap is a constant of each device, so it is written once from an operating point
instead of at every point, which saves another second. The times of one worker against every worker are
kept in `doc/ci_times.md`. On two cores the build takes longer than its 1.5 minute line, which stands as
`miss:tables:build_time`.
