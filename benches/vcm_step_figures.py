"""Residual of the output common mode 40 ns after the vcm step that benches/vcm_step.sp wrote out."""

import os
import sys
from pathlib import Path

from wrdata import BenchError, header_and_lines, numbers

READ_S = 40e-9
RESIDUAL_LIMIT = 0.10

# The final value is the last sample. Over the last SETTLE_S before it the output common mode may
# drift by at most SETTLE_FRACTION of its move, or the run was too short to call that value final.
SETTLE_S = 500e-9
SETTLE_FRACTION = 0.01

# An output common mode that follows the reference by less than this is a broken loop, and a
# residual against its tiny move would mean nothing.
LEAST_FOLLOW = 0.5


def read(path):
    """Time, output common mode and reference of a wrdata file of the vcm step bench."""
    header, lines = header_and_lines(path)
    if header != ["time", "cm", "ref"]:
        raise BenchError(f"{path}: the header is not 'time cm ref'")
    times, common, reference = (list(column) for column in zip(*numbers(path, lines, 3, "time"))) if lines else ([], [], [])
    if len(times) < 10:
        raise BenchError(f"{path}: {len(times)} samples, fewer than 10")
    return times, common, reference


def value_at(times, values, time):
    """Linear interpolation of a sampled waveform."""
    for index in range(len(times) - 1):
        if times[index] <= time <= times[index + 1]:
            fraction = (time - times[index]) / (times[index + 1] - times[index])
            return values[index] + fraction * (values[index + 1] - values[index])
    raise ValueError(f"{time} s is outside the run")


def figures(path):
    """Step time, reference step, output move, peak and residual of one run."""
    times, common, reference = read(path)

    # the step starts at the last sample where the reference still sits at its first value
    step = reference[-1] - reference[0]
    if step == 0:
        raise BenchError(f"{path}: vcm never steps")
    start = max(index for index, ref in enumerate(reference) if abs(ref - reference[0]) <= 1e-3 * abs(step))
    step_time = times[start]
    if times[-1] < step_time + READ_S + SETTLE_S:
        raise BenchError(f"{path}: the run ends {(times[-1] - step_time) * 1e9:.0f} ns after the step, before the read point and the settling window")

    before = common[start]
    final = common[-1]
    move = final - before
    if abs(move) < LEAST_FOLLOW * abs(step):
        raise BenchError(f"{path}: the output common mode moved {move * 1e3:.3g} mV for a {step * 1e3:.3g} mV step on vcm")
    drift = final - value_at(times, common, times[-1] - SETTLE_S)
    if abs(drift) > SETTLE_FRACTION * abs(move):
        raise BenchError(f"{path}: the output common mode still drifts {drift * 1e3:.3g} mV over the last {SETTLE_S * 1e9:.0f} ns, more than {SETTLE_FRACTION:.0%} of its {move * 1e3:.3g} mV move")

    after = [cm for time, cm in zip(times, common) if time >= step_time]
    peak = max(after) if move > 0 else min(after)
    residual = (value_at(times, common, step_time + READ_S) - final) / move
    return [
        ("step_ns", step_time * 1e9),
        ("vcm_step_mv", step * 1e3),
        ("cm_move_mv", move * 1e3),
        ("cm_peak_ratio", (peak - before) / move),
        ("residual_40ns", residual),
    ]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("vcm_step_figures: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        printed = figures(Path(folder) / "vcm_step.data")
    except BenchError as error:
        print(f"vcm_step_figures: {error}", file=sys.stderr)
        return 2
    for name, value in printed:
        print(f"{name} = {value:.6g}")
    residual = dict(printed)["residual_40ns"]
    if abs(residual) > RESIDUAL_LIMIT:
        print(f"miss: the residual 40 ns after the step is {residual:.3f} of the final value, above {RESIDUAL_LIMIT}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
