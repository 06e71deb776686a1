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
| L | 12 values spaced evenly in log from the kit's shortest gate (`Gat_a3`, 0.45 um nmos; `Gat_a4`, 0.40 um pmos) to 10 um, on 50 nm |
| VGS | 0 to 3.6 V in 25 mV steps |
| VDS | 0.05 to 0.6 V in 50 mV steps, then 0.8 to 3.6 V in 0.2 V steps |
| VSB | 0 to 1.5 V in 0.25 V steps |

The pmos is swept with its source at ground and negative gate and drain voltages, and the body above the
source. The table stores magnitudes. Every quantity comes from the PSP operating point of each point
(`ids`, `gm`, `gds`, `cgg`, `vth`, `vdss`), so no derivative is taken numerically. Currents, conductances
and capacitances are stored per um of width.

Each run has its own folder under `build/tables/run/` with the deck (`sweep.sp`), the kit's `.spiceinit`
and the log. One line is appended to the copied `.spiceinit`: `set num_threads=1`. ngspice runs its
device loop on two OpenMP threads unless that variable is set before the netlist is read, whatever
`OMP_NUM_THREADS` says. Two threads of one run then share a core with the other worker, and on one core
the run took 3.4 s instead of 1.5 s.

Before a table is written the run's own sweep vectors are checked against the grid: the swept VGS and the
drain and body node voltages of every point must equal the planned axes within 1 uV. A run that exits
with an error, or leaves a plot short or missing, stops the command with the path of its log, and no
table is written for it. Workers that are still running finish their run, and no new run is started.

## Table files

A table starts with a JSON header and holds the data as little-endian f32 values, in the order length,
VSB, VDS, VGS, quantity. The header names the kit, the model library, a hash of the model files that the
sweep reads (`cornerMOShv.lib`, `sg13g2_moshv_mod.lib`, `sg13g2_moshv_parm.lib` and `psp103.osdi`), the
ngspice version, a hash of the sweep deck, the device, corner and temperature, the grid and a hash of
the data. `praxsize tables` reuses a table whose header matches what it would write, so a second run
only reads the headers. A lookup refuses a table that is cut short, whose data hash differs, or whose
kit or model hash is not the kit's own.

gm and gds may be slightly negative at VGS = 0. In the off pmos at 125 C, gate-induced drain leakage
falls as the gate opens, so ID falls with VGS for the first points of the sweep. The table keeps those
values as they are, and lookups search only the branch above them.

## Lookups

`praxsize lookup` and `Tables::lookup` take a device, corner, temperature, L, VDS, VSB and one bias: a
gm/ID, a VGS or a current per um of width. On each of the eight grid curves around the query, the bias is
found along VGS: gm/ID on the branch above its weak-inversion peak, current on its rising branch. The
answers are then weighted linearly in L, VDS and VSB. Current and fT are weighted in log, since they
change by decades along VGS, and everything else linearly. A query outside any axis is refused with the
axis and its range. A gm/ID above the largest that a curve reaches is refused too.

```
$ praxsize lookup --device nmos --l-um 1 --vds 0.6 --gm-id 12
device   sg13_hv_nmos at tt, 27 C
L        1 um, VDS 0.6 V, VSB 0 V
VGS      0.7370 V
ID/W     9.2186e-7 A/um
gm/ID    12.000 /V
gds/ID   0.1357 /V
gm/gds   89.3
fT       7.1973e8 Hz
VDSsat   0.1576 V
Vth      0.6168 V
```

`extreme` picks the least or greatest of a set of labelled values, such as one figure over corners and
temperatures, and refuses a value that is not a number.

## Checks against a second simulation

Both checks are tests in `tests/gmid.rs`. The figures below were printed by
`cargo test --test gmid -- --nocapture --include-ignored` at commit 258be98.

**gm against the slope of ID.** At L = 1.05 um (nmos) or 0.95 um (pmos), VDS = 1.2 V, VSB = 0 and
VGS = 1.0 V, the table's gm is compared with the central difference of its own ID over 50 mV. They agree
within 0.02% for both devices (nmos 3.7865e-5 against 3.7870e-5 S/um), against a 2% limit.

**A table point against a direct operating point.** At the same L, VDS = 1.2 V and VSB = 0.5 V
(VGS = 1.0 V nmos, 1.2 V pmos), the table is compared with an `op` run of a device drawn differently.

| Drawing | Device | ID/W | gm/ID | gds/ID | fT | Vth | VDSsat |
|---|---|---|---|---|---|---|---|
| W = 20 um in 2 fingers | nmos | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| W = 20 um in 2 fingers | pmos | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| W = 2 um in 2 fingers | nmos | 0.675 | 1.084 | 0.836 | 0.709 | 0.999 | 1.003 |
| W = 2 um in 2 fingers | pmos | 0.926 | 1.000 | 0.871 | 0.953 | 1.000 | 1.002 |

Each entry is the table's value over the direct one. With 10 um fingers the table and the direct run
agree to five digits, so the normalisation per um and the finger count are right. With 1 um fingers they
do not. The kit's models give narrow fingers more current per drawn um, the nmos far more than the pmos.
At VGS = 1 V the nmos in 1 um fingers carries 1.48 times the table's ID/W. At the same gm/ID (6.80 /V)
instead of the same VGS it still carries 1.22 times the table's current: `praxsize lookup --device nmos
--l-um 1.05 --vds 1.2 --vsb 0.5 --gm-id 6.7978` gives 3.914e-6 A/um against the direct run's 4.758e-6.
Both tests stay in as listed misses (`miss:tables:narrow_fingers`).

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

Until the tables learn the finger width, a device sized from them must be drawn in fingers of about
5 um or wider, where the current is within 4% of the table's, or its current will be off by the amounts
above.

## Build time

The whole grid is 18 ngspice runs of 27,405 points with twelve devices each. A run takes 8 to 10 s on
one core of the development machine. Nearly all of it is the PSP evaluation (2.4 Newton iterations a point)
and the lookup of the saved operating-point values, so looser tolerances gained under 10% in a trial.
The times of one worker against every worker are kept in `doc/ci_times.md`. On two cores the build
takes longer than its 1.5 minute line, which stands as `miss:tables:build_time`.
