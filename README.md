# praxsize

praxsize sizes a fully differential two-stage class-AB op-amp by gm/ID on IHP SG13G2 3.3 V devices and
writes every view of it from one typed description. Each device, pair, guard ring and capacitor array is
a Rust struct that writes its own ngspice netlist, GDS and LEF, so netlist and layout cannot drift apart.
The amplifier is proved inside a fully differential switched-capacitor biquad clocked at 10 MHz.

What exists today are the first drawn cells: the thick-oxide nmos and pmos input pairs (common centroid,
ABBA units of two fingers, a dummy finger at each end, a closed tie ring) and the capacitor array of one
integrator half (16 and 5 `cap_cmim` units in common centroid with a ring of dummy units). Their sizes are
placeholders in `design/first_cells.toml` until the sizing step exists. What is not built yet is listed in
`signoff/pending`.

## Commands

```
make          # build praxsize and write every view into build/
make check    # run the tests, then sign off with `signoff run signoff/sc_biquad.toml`
```

`make check` fails when any test or the sign-off fails. The views land in `build/spice/`, `build/gds/` and
`build/lef/`; nothing under `build/` is committed.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It runs the kit's KLayout DRC,
LVS with Magic and netgen, parasitic extraction, the LEF check, our benches on the extracted netlists over
corners and Monte Carlo, and the planted faults in `tests/faults/`. We do not reimplement any of its
checks. Its last line is the verdict, and only a last line of SIGNOFF PASS means the design is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open items in `signoff/pending`, which CI
prints after each run.

The specification is `signoff/sc_biquad.limits.toml`, a locked copy that `signoff/sc_biquad.toml` includes.

Our own rule check `rules/guard_rings.py` (KLayout Python, `make guard-rings`) requires a closed tie ring
with Metal1 and contacts around every device of the cells that hold an input pair. The kit's deck has no
such rule.

## Requirements

| Tool | Use |
|---|---|
| Rust (cargo) | praxsize; crates gds21 and lef21 at 3.0.0-pre.2, the versions crates.io serves |
| IHP SG13G2 under `$PDK_ROOT` | layer table `sg13g2.lyp`, stream map `sg13g2.map`, rule values `sg13g2_tech_default.json`, models |
| `signoff` | sign-off |
| KLayout Python module (`$PYTHON_EXE`) | own guard-ring check |
| ngspice 45, KLayout, Magic, netgen | called by `signoff` |

`.ci/run` checks for these tools, installs the crates and the Python KLayout module where it is missing,
calls `make check` and prints `signoff/pending`.

## Layout

| Folder | Holds |
|---|---|
| `src/kit/` | SG13G2 layer numbers and rule values, read from `$PDK_ROOT` at run time |
| `src/cells/` | `Mos`, `GuardRing`, `Pair`, `CapArray` |
| `src/blocks/` | the design file reader and `praxsize emit` |
| `src/views/` | SPICE, GDS and LEF writers and the shared geometry |
| `design/` | cell sizes and design targets |
| `signoff/` | sign-off configuration, the locked specification and the open items |
| `rules/` | own KLayout rule checks |
| `doc/` | design review table, CI times |
| `tests/cases/`, `tests/faults/` | own test inputs, planted faults |
