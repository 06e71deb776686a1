"""Phase margin, gain margin, peaking and crossover of each loop that benches/loop.sp wrote out."""

import cmath
import math
import os
import sys
from pathlib import Path

from wrdata import BenchError, header_and_lines, numbers

# the networks in the order of the deck's amplifiers; the fifth repeats the last without its common-mode probe
CASES = ["first_transfer", "first_hold", "second_transfer", "second_hold"]

# a loop that never crosses unity in the band gets this margin, so its row fails instead of voiding the run
NO_CROSSOVER_DEG = -180.0


def read(path):
    """Frequencies and complex columns of a wrdata file of the loop bench."""
    first, lines = header_and_lines(path)
    if not first or first[0] != "frequency":
        raise BenchError(f"{path}: no 'frequency' header")
    header = first[1:]
    if not header or len(header) % 2 or header[0::2] != header[1::2]:
        raise BenchError(f"{path}: the header does not hold real and imaginary columns in pairs")
    names = header[0::2]
    rows = numbers(path, lines, 1 + len(header), "frequency")
    frequencies = [values[0] for values in rows]
    columns = {name: [complex(values[1 + 2 * index], values[2 + 2 * index]) for values in rows] for index, name in enumerate(names)}
    if len(frequencies) < 10:
        raise BenchError(f"{path}: {len(frequencies)} frequencies, fewer than 10")
    return frequencies, columns


def unwrapped_phase(loop):
    """Phase in degrees, continuous from the first point's principal value."""
    phases = [math.degrees(cmath.phase(loop[0]))]
    for previous, value in zip(loop, loop[1:]):
        step = math.degrees(cmath.phase(value / previous))
        phases.append(phases[-1] + step)
    return phases


def crossing(values, level, index):
    """Where `values` crosses `level` between points index and index + 1, as a fraction of the step."""
    low, high = values[index], values[index + 1]
    return (level - low) / (high - low)


def margins(frequencies, loop):
    """Unity crossover (Hz), phase margin (deg), gain margin (dB) and closed-loop peaking (dB) of a loop gain."""
    magnitude = [20 * math.log10(abs(value)) if value != 0 else -400.0 for value in loop]
    phase = unwrapped_phase(loop)
    log_f = [math.log10(f) for f in frequencies]

    def at(values, index, fraction):
        return values[index] + fraction * (values[index + 1] - values[index])

    # every unity crossing counts; the least margin of them is the loop's
    unity = []
    for index in range(len(loop) - 1):
        if (magnitude[index] >= 0) != (magnitude[index + 1] >= 0):
            fraction = crossing(magnitude, 0.0, index)
            unity.append((10 ** at(log_f, index, fraction), 180.0 + at(phase, index, fraction)))
    if magnitude[0] < 0 or magnitude[-1] >= 0 or not unity:
        unity_hz, phase_margin = (0.0, NO_CROSSOVER_DEG)
    else:
        unity_hz = max(f for f, _ in unity)
        phase_margin = min(margin for _, margin in unity)

    # gain margin at each crossing of -180 deg (and of each further turn); without one, the band's end bounds it
    gains = []
    for index in range(len(loop) - 1):
        for turn in range(-180, int(min(phase)) - 360, -360):
            if (phase[index] > turn) != (phase[index + 1] > turn):
                fraction = crossing(phase, float(turn), index)
                gains.append(-at(magnitude, index, fraction))
    gain_margin = min(gains) if gains else -magnitude[-1]

    closed = [abs(value / (1 + value)) for value in loop]
    peaking = 20 * math.log10(max(closed) / closed[0])
    return {"unity_hz": unity_hz, "pm_deg": phase_margin, "gm_db": gain_margin, "peak_db": peaking, "bounded": not gains}


def figures(folder):
    """Every printed figure of one run, in order."""
    folder = Path(folder)
    frequencies, differential = read(folder / "loop_dm.data")
    cm_frequencies, common = read(folder / "loop_cm.data")
    names_dm = [f"t{k}" for k in range(1, len(CASES) + 2)]
    names_cm = [f"c{k}" for k in range(1, len(CASES) + 1)]
    for names, columns, path in ((names_dm, differential, "loop_dm.data"), (names_cm, common, "loop_cm.data")):
        if list(columns) != names:
            raise BenchError(f"{folder / path}: columns {' '.join(columns)}, not {' '.join(names)}")

    printed = []
    notes = []
    results = {}
    for mode, columns, band in (("dm", differential, frequencies), ("cm", common, cm_frequencies)):
        for case, name in zip(CASES, columns):
            result = margins(band, columns[name])
            results[(mode, case)] = result
            printed += [
                (f"pm_{mode}_{case}_deg", result["pm_deg"]),
                (f"gm_{mode}_{case}_db", result["gm_db"]),
                (f"peak_{mode}_{case}_db", result["peak_db"]),
                (f"ugf_{mode}_{case}_mhz", result["unity_hz"] * 1e-6),
            ]
            if result["bounded"]:
                notes.append(f"note: {mode} loop of {case} does not reach -180 deg below {band[-1]:.3g} Hz; its gain margin is at least the printed value")
        cases = [results[(mode, case)] for case in CASES]
        printed += [
            (f"pm_{mode}_deg", min(r["pm_deg"] for r in cases)),
            (f"gm_{mode}_db", min(r["gm_db"] for r in cases)),
            (f"peak_{mode}_db", max(r["peak_db"] for r in cases)),
            (f"ugf_{mode}_mhz", max(r["unity_hz"] for r in cases) * 1e-6),
        ]
    bare = margins(frequencies, differential[names_dm[-1]])
    printed.append(("probe_shift_deg", abs(bare["pm_deg"] - results[("dm", CASES[-1])]["pm_deg"])))
    return printed, notes


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("loop_figures: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        printed, notes = figures(folder)
    except BenchError as error:
        print(f"loop_figures: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
