"""Tables of the dc bench's supply current, output common mode and gain over the 27 points of the grid."""

import argparse
import math
import re
import sys
from pathlib import Path

PROCESSES = ["tt", "ss", "ff"]
SUPPLIES = [2.7, 3.3, 3.6]
TEMPERATURES = [-40.0, 27.0, 125.0]
FIGURES = ["idd_ua", "cm_offset_mv", "gain_min_db"]

# signoff writes neither these figures nor the point into spec/values.csv, only the spec row's value,
# so each point is read from its own deck and log
PROCESS_LINE = re.compile(r"^\.lib\s+\S*cornerMOShv\.lib\s+mos_(\w+)\s*$", re.IGNORECASE)
TEMPERATURE_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
SUPPLY_LINE = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(.*)$")


class PointsError(Exception):
    pass


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PointsError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PointsError(f"{where}: '{text}' is not finite")
    return value


def on_grid(value, grid):
    for level in grid:
        if abs(value - level) < 1e-6:
            return level
    return None


def point_of(deck):
    """(process, vdd, temp) of one run, from the deck that signoff wrote for it."""
    if not deck.is_file():
        raise PointsError(f"{deck}: no such file")
    found = {}
    for line_number, line in enumerate(deck.read_text().splitlines(), start=1):
        for key, pattern in (("process", PROCESS_LINE), ("temp", TEMPERATURE_LINE), ("vdd", SUPPLY_LINE)):
            match = pattern.match(line.strip())
            if not match:
                continue
            # signoff sets the parameters a second time after the control block
            if key in found and match.group(1) != found[key][0]:
                raise PointsError(f"{deck}, line {line_number}: {key} {match.group(1)}, "
                                  f"but line {found[key][1]} gives {found[key][0]}")
            found.setdefault(key, (match.group(1), line_number))
    for key in ("process", "temp", "vdd"):
        if key not in found:
            raise PointsError(f"{deck}: no {key} line")

    process, line = found["process"]
    process = process.lower()
    if process not in PROCESSES:
        raise PointsError(f"{deck}, line {line}: process '{process}' is not one of {', '.join(PROCESSES)}")
    text, line = found["vdd"]
    vdd = on_grid(parse_number(text, f"{deck}, line {line}, vdd"), SUPPLIES)
    if vdd is None:
        raise PointsError(f"{deck}, line {line}: vdd {text} is not one of {SUPPLIES}")
    text, line = found["temp"]
    temp = on_grid(parse_number(text, f"{deck}, line {line}, temp"), TEMPERATURES)
    if temp is None:
        raise PointsError(f"{deck}, line {line}: temp {text} is not one of {TEMPERATURES}")
    return process, vdd, temp


def figures_of(log, figures=FIGURES):
    """The wanted figures that a run printed as 'name = number'."""
    if not log.is_file():
        raise PointsError(f"{log}: no such file")
    values = {}
    for line_number, line in enumerate(log.read_text().splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in figures:
            continue
        name = match.group(1)
        if name in values:
            raise PointsError(f"{log}, line {line_number}: {name} printed a second time")
        values[name] = parse_number(match.group(2).strip(), f"{log}, line {line_number}, {name}")
    for name in figures:
        if name not in values:
            raise PointsError(f"{log}: no figure {name}")
    return values


def read(run, name="dc", figures=FIGURES):
    """Figures at every point of the grid from the folder of one signoff run or sim of a bench."""
    bench = Path(run) / "spec" / name
    if not bench.is_dir():
        raise PointsError(f"{bench}: no such folder")
    points = {}
    for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
        point = point_of(folder / "run.sp")
        if point in points:
            raise PointsError(f"{folder}: {label(point)} was also run in {points[point][0]}")
        points[point] = (folder, figures_of(folder / "run.log", figures))
    missing = [point for point in grid() if point not in points]
    if missing:
        raise PointsError(f"{bench}: no run at {'; '.join(label(point) for point in missing)}")
    return {point: figures for point, (_, figures) in points.items()}


def grid():
    return [(process, vdd, temp) for process in PROCESSES for temp in TEMPERATURES for vdd in SUPPLIES]


def label(point):
    process, vdd, temp = point
    return f"{process}, {vdd:g} V, {temp:g} C"


def greatest(points, figure, key=lambda value: value):
    """Point and value where key(figure) is greatest; the first in grid order wins a tie."""
    best = None
    for point in grid():
        value = points[point][figure]
        if best is None or key(value) > key(best[1]):
            best = (point, value)
    return best


def least(points, figure):
    best = None
    for point in grid():
        value = points[point][figure]
        if best is None or value < best[1]:
            best = (point, value)
    return best


def over(points, limit):
    return [(point, points[point]["idd_ua"]) for point in grid() if points[point]["idd_ua"] > limit]


def grid_table(points, figure, digits, unit, change=False):
    header = f"| Process | Temperature | 2.7 V ({unit}) | 3.3 V ({unit}) | 3.6 V ({unit}) |"
    if change:
        header += f" 2.7 to 3.6 V ({unit}) | 2.7 to 3.6 V (%) |"
    lines = [header, "|---" * header.count(" | ") + "|---|"]
    for process in PROCESSES:
        for temp in TEMPERATURES:
            row = [points[(process, vdd, temp)][figure] for vdd in SUPPLIES]
            cells = [process, f"{temp:g} C"] + [f"{value:.{digits}f}" for value in row]
            if change:
                step = row[-1] - row[0]
                cells.append(f"{step:+.{digits}f}")
                cells.append(f"{100 * step / abs(row[0]):+.1f}" if row[0] else "n/a")
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def report(points):
    current = greatest(points, "idd_ua")
    offset = greatest(points, "cm_offset_mv", key=abs)
    gain = least(points, "gain_min_db")
    lines = ["Supply current `idd_ua`, reference included:", ""]
    lines += grid_table(points, "idd_ua", 1, "uA", change=True)
    lines += ["", "Output common mode against `vcm`, `cm_offset_mv`:", ""]
    lines += grid_table(points, "cm_offset_mv", 2, "mV")
    lines += [
        "",
        "| Figure | Worst | Where |",
        "|---|---|---|",
        f"| greatest `idd_ua` | {current[1]:.1f} uA | {label(current[0])} |",
        f"| largest magnitude of `cm_offset_mv` | {offset[1]:+.2f} mV | {label(offset[0])} |",
        f"| least `gain_min_db` | {gain[1]:.2f} dB | {label(gain[0])} |",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the run, such as build/signoff/sc_biquad")
    parser.add_argument("--idd-max", type=float, metavar="UA", help="fail when idd_ua exceeds this at any point")
    args = parser.parse_args(argv)

    try:
        points = read(args.run)
    except PointsError as error:
        print(f"dc_points: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(report(points))

    if args.idd_max is not None:
        above = over(points, args.idd_max)
        if above:
            where = "; ".join(f"{label(point)} ({value:.1f} uA)" for point, value in above)
            print(f"dc_points: {Path(args.run) / 'spec' / 'dc'}: idd_ua above {args.idd_max:g} uA at "
                  f"{len(above)} of {len(grid())} points: {where}", file=sys.stderr)
            return 1
        print(f"idd_ua at most {args.idd_max:g} uA at all {len(grid())} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
