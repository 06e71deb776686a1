"""Tables of the modes bench over the 27 points of the grid, and its idle and return checks."""

import argparse
import sys
import tomllib
from pathlib import Path

import dc_points
from dc_points import PointsError, grid, label

BENCH = "modes"
FIGURES = ["active_idd_ua", "idle_idd_ua", "idle_cm_error_mv", "wake_ns", "pd_idd_ua",
           "back_idd_ua", "back_cm_mv", "back_dm_mv", "return_ns"]
LIMITS = "signoff/sc_biquad.limits.toml"
PENDING = "signoff/pending"

# the idle outputs are held to the cm_error row, the power-down current to the stretch row pd_current
CM_ERROR_ROW = "cm_error"
PD_CURRENT_ROW = "pd_current"

# back from power-down the amplifier must be the active one again: its supply current within 1% of the
# active current, and its output common and differential mode within a tenth of the cm_error limit of
# their active values
BACK_CURRENT_SHARE = 0.01
BACK_OUTPUT_SHARE = 0.1
# the pending row that lists the return check as a miss while it fails
RETURN_ROW = "miss:modes:pd_return"


def limit_of(path, row):
    """The max of one [[spec]] row of the specification."""
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"{path}: no such file")
    try:
        spec = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PointsError(f"{path}: {error}") from None
    rows = [entry for entry in spec.get("spec", []) if isinstance(entry, dict) and entry.get("name") == row]
    if len(rows) != 1:
        raise PointsError(f"{path}: {len(rows)} [[spec]] rows named {row}, not one")
    value = rows[0].get("max")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PointsError(f"{path}, [[spec]] {row}, max: {value!r} is not a number")
    return float(value)


def read(run, figures=FIGURES):
    return dc_points.read(run, BENCH, figures)


def idle_misses(points, cm_error_max):
    """Points where the idle current is not below the active one or the idle outputs are off vcm."""
    misses = []
    for point in grid():
        figures = points[point]
        reasons = []
        if not figures["idle_idd_ua"] < figures["active_idd_ua"]:
            reasons.append(f"idle_idd_ua {figures['idle_idd_ua']:.1f} uA not below "
                           f"active_idd_ua {figures['active_idd_ua']:.1f} uA")
        if figures["idle_cm_error_mv"] > cm_error_max:
            reasons.append(f"idle_cm_error_mv {figures['idle_cm_error_mv']:.2f} mV above {cm_error_max:g} mV")
        if reasons:
            misses.append((point, reasons))
    return misses


def return_misses(points, cm_error_max):
    """Points where the amplifier is not back to its active supply current and outputs after pd falls."""
    output_max = BACK_OUTPUT_SHARE * cm_error_max
    misses = []
    for point in grid():
        figures = points[point]
        reasons = []
        active, back = figures["active_idd_ua"], figures["back_idd_ua"]
        if abs(back - active) > BACK_CURRENT_SHARE * active:
            reasons.append(f"back_idd_ua {back:.1f} uA against active_idd_ua {active:.1f} uA")
        for figure in ("back_cm_mv", "back_dm_mv"):
            if figures[figure] > output_max:
                reasons.append(f"{figure} {figures[figure]:.2f} mV above {output_max:g} mV")
        if reasons:
            misses.append((point, reasons))
    return misses


def listed(path, row):
    """Whether the pending list holds a row with this key."""
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#") and fields[0] == row:
            return True
    return False


def back_change(points):
    """Point and share where |back_idd_ua - active_idd_ua| / active_idd_ua is greatest; the first in grid order wins a tie."""
    worst = None
    for point in grid():
        share = abs(points[point]["back_idd_ua"] - points[point]["active_idd_ua"]) / points[point]["active_idd_ua"]
        if worst is None or share > worst[1]:
            worst = (point, share)
    return worst


def above(points, figure, limit):
    return [(point, points[point][figure]) for point in grid() if points[point][figure] > limit]


def idle_excess(points):
    """Point and value where idle_idd_ua - active_idd_ua is greatest; the first in grid order wins a tie."""
    worst = None
    for point in grid():
        excess = points[point]["idle_idd_ua"] - points[point]["active_idd_ua"]
        if worst is None or excess > worst[1]:
            worst = (point, excess)
    return worst


def report(points):
    tables = [
        ("Supply current with `en` high, `active_idd_ua`:", "active_idd_ua", 1, "uA"),
        ("Supply current with `en` low, `idle_idd_ua`:", "idle_idd_ua", 1, "uA"),
        ("Largest idle output against `vcm`, `idle_cm_error_mv`:", "idle_cm_error_mv", 2, "mV"),
        ("Output common mode within 25 mV of `vcm` after `en` rises, `wake_ns`:", "wake_ns", 1, "ns"),
        ("Supply current 10 us after `pd` rises, reference off, `pd_idd_ua`:", "pd_idd_ua", 3, "uA"),
        ("Supply current at the end of the span after `pd` falls, reference back, `back_idd_ua`:", "back_idd_ua", 1, "uA"),
        ("Output common mode within 25 mV of `vcm` and differential output within 25 mV of its active value "
         "after `pd` falls, `return_ns`:", "return_ns", 1, "ns"),
    ]
    lines = []
    for title, figure, digits, unit in tables:
        lines += [title, ""] + dc_points.grid_table(points, figure, digits, unit) + [""]

    excess = idle_excess(points)
    error = dc_points.greatest(points, "idle_cm_error_mv")
    wake = dc_points.greatest(points, "wake_ns")
    current = dc_points.greatest(points, "pd_idd_ua")
    change = back_change(points)
    back_cm = dc_points.greatest(points, "back_cm_mv")
    back_dm = dc_points.greatest(points, "back_dm_mv")
    back = dc_points.greatest(points, "return_ns")
    lines += [
        "| Figure | Worst | Where |",
        "|---|---|---|",
        f"| greatest `idle_idd_ua` - `active_idd_ua` | {excess[1]:+.1f} uA | {label(excess[0])} |",
        f"| greatest `idle_cm_error_mv` | {error[1]:.2f} mV | {label(error[0])} |",
        f"| greatest `wake_ns` | {wake[1]:.1f} ns | {label(wake[0])} |",
        f"| greatest `pd_idd_ua` | {current[1]:.3f} uA | {label(current[0])} |",
        f"| greatest `back_idd_ua` against `active_idd_ua` | {100 * change[1]:.2f}% | {label(change[0])} |",
        f"| greatest `back_cm_mv` | {back_cm[1]:.3f} mV | {label(back_cm[0])} |",
        f"| greatest `back_dm_mv` | {back_dm[1]:.3f} mV | {label(back_dm[0])} |",
        f"| greatest `return_ns` | {back[1]:.1f} ns | {label(back[0])} |",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the sim, such as build/signoff/sc_biquad.sim.modes")
    parser.add_argument("--limits", default=LIMITS, help=f"specification to read the limits from ({LIMITS})")
    parser.add_argument("--pending", default=PENDING, help=f"list of open items ({PENDING})")
    args = parser.parse_args(argv)

    try:
        cm_error_max = limit_of(args.limits, CM_ERROR_ROW)
        pd_max = limit_of(args.limits, PD_CURRENT_ROW)
        return_listed = listed(args.pending, RETURN_ROW)
        points = read(args.run)
    except PointsError as error:
        print(f"modes_points: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(report(points))

    high = above(points, "pd_idd_ua", pd_max)
    if high:
        where = "; ".join(f"{label(point)} ({value:.3f} uA)" for point, value in high)
        print(f"pd_idd_ua above the stretch limit of {pd_max:g} uA at {len(high)} of {len(grid())} points: {where}")
    else:
        print(f"pd_idd_ua at most {pd_max:g} uA at all {len(grid())} points")

    code = 0
    bench = Path(args.run) / "spec" / BENCH
    misses = idle_misses(points, cm_error_max)
    if misses:
        where = "; ".join(f"{label(point)} ({', '.join(reasons)})" for point, reasons in misses)
        print(f"modes_points: {bench}: idle misses at {len(misses)} of {len(grid())} points: {where}", file=sys.stderr)
        code = 1
    else:
        print(f"idle_idd_ua below active_idd_ua and idle_cm_error_mv at most {cm_error_max:g} mV "
              f"at all {len(grid())} points")

    misses = return_misses(points, cm_error_max)
    if misses:
        where = "; ".join(f"{label(point)} ({', '.join(reasons)})" for point, reasons in misses)
        text = f"return misses at {len(misses)} of {len(grid())} points: {where}"
        if return_listed:
            print(f"{text}; listed in {args.pending} as {RETURN_ROW}")
        else:
            print(f"modes_points: {bench}: {text}", file=sys.stderr)
            code = 1
    else:
        print(f"back_idd_ua within {100 * BACK_CURRENT_SHARE:g}% of active_idd_ua and back_cm_mv and back_dm_mv "
              f"at most {BACK_OUTPUT_SHARE * cm_error_max:g} mV at all {len(grid())} points")
        if return_listed:
            print(f"modes_points: {args.pending}: nothing fails under {RETURN_ROW}; remove the row", file=sys.stderr)
            code = 1
    return code


if __name__ == "__main__":
    sys.exit(main())
