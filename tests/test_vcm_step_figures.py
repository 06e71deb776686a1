"""benches/vcm_step_figures.py against step responses whose residual is known in closed form."""

import io
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import vcm_step_figures  # noqa: E402

STEP_S = 20e-9
RISE_S = 0.1e-9
TAIL_S = 50e-9
FAST_S = 1e-9
BEFORE = 1.782
REFERENCE = 1.8
STEP = 10e-3
TIMES = [index * 0.1e-9 for index in range(10201)]


def tail_for(residual):
    """Amplitude of the slow tail that leaves `residual` of the move 40 ns after the step."""
    slow = math.exp(-40e-9 / TAIL_S)
    fast = math.exp(-40e-9 / FAST_S)
    return (residual + fast) / (slow - fast)


def waveform(residual, move=STEP, drift=0.0):
    """A fast rise onto a slow exponential tail, with an optional linear drift over the last 500 ns."""
    tail = tail_for(residual)
    end = TIMES[-1]
    rows = []
    for time in TIMES:
        since = time - STEP_S
        if since <= 0:
            cm = BEFORE
            ref = REFERENCE
        else:
            cm = BEFORE + move * (1 + tail * math.exp(-since / TAIL_S) - (1 + tail) * math.exp(-since / FAST_S))
            ref = REFERENCE + STEP * min(since / RISE_S, 1)
        if time > end - 500e-9:
            cm += drift * (time - (end - 500e-9)) / 500e-9
        rows.append((time, cm, ref))
    return rows


def write(folder, rows, header="time cm ref"):
    lines = [header] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path = Path(folder) / "vcm_step.data"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = vcm_step_figures.main(["vcm_step_figures.py", str(folder)])
    return code, out.getvalue(), err.getvalue()


class Residual(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_the_residual_matches_the_closed_form(self):
        path = write(self.folder.name, waveform(0.3))
        found = dict(vcm_step_figures.figures(path))
        self.assertAlmostEqual(found["residual_40ns"], 0.3, delta=1e-6)
        self.assertAlmostEqual(found["step_ns"], 20, delta=1e-6)
        self.assertAlmostEqual(found["vcm_step_mv"], 10, delta=1e-6)
        self.assertAlmostEqual(found["cm_move_mv"], 10, delta=1e-4)

    def test_just_inside_the_limit_passes(self):
        write(self.folder.name, waveform(0.099))
        code, out, _ = run(self.folder.name)
        self.assertEqual(code, 0, out)
        self.assertIn("residual_40ns = 0.099", out)
        self.assertNotIn("miss", out)

    def test_just_past_the_limit_is_a_miss(self):
        write(self.folder.name, waveform(0.101))
        code, out, _ = run(self.folder.name)
        self.assertEqual(code, 1, out)
        self.assertIn("residual_40ns = 0.101", out)
        self.assertIn("miss: the residual 40 ns after the step is 0.101", out)

    def test_an_undershoot_just_past_the_limit_is_a_miss(self):
        write(self.folder.name, waveform(-0.101))
        self.assertEqual(run(self.folder.name)[0], 1)
        write(self.folder.name, waveform(-0.099))
        self.assertEqual(run(self.folder.name)[0], 0)

    def test_a_step_that_never_moves_the_output_fails_with_the_file(self):
        path = write(self.folder.name, waveform(0.3, move=0.0))
        code, out, err = run(self.folder.name)
        self.assertEqual(code, 2)
        self.assertEqual(out, "")
        self.assertIn(str(path), err)
        self.assertIn("moved 0 mV for a 10 mV step", err)

    def test_an_output_that_follows_by_just_under_half_fails(self):
        write(self.folder.name, waveform(0.3, move=0.49 * STEP))
        self.assertEqual(run(self.folder.name)[0], 2)
        write(self.folder.name, waveform(0.3, move=0.51 * STEP))
        self.assertEqual(run(self.folder.name)[0], 1)

    def test_a_drift_just_past_one_percent_is_not_settled(self):
        # the drift adds to the move it is measured against
        write(self.folder.name, waveform(0.05, drift=0.0101 / 0.9899 * STEP))
        code, _, err = run(self.folder.name)
        self.assertEqual(code, 2)
        self.assertIn("still drifts", err)
        write(self.folder.name, waveform(0.05, drift=0.0099 / 0.9901 * STEP))
        self.assertEqual(run(self.folder.name)[0], 0)

    def test_a_reference_that_never_steps_fails(self):
        rows = [(time, cm, REFERENCE) for time, cm, _ in waveform(0.3)]
        write(self.folder.name, rows)
        code, _, err = run(self.folder.name)
        self.assertEqual(code, 2)
        self.assertIn("vcm never steps", err)

    def test_a_run_that_ends_too_soon_fails(self):
        rows = [row for row in waveform(0.3) if row[0] <= STEP_S + 400e-9]
        write(self.folder.name, rows)
        code, _, err = run(self.folder.name)
        self.assertEqual(code, 2)
        self.assertIn("before the read point and the settling window", err)


class Input(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_a_missing_file_is_named(self):
        code, out, err = run(self.folder.name)
        self.assertEqual(code, 2)
        self.assertEqual(out, "")
        self.assertIn(str(Path(self.folder.name) / "vcm_step.data") + ": no such file", err)

    def test_a_garbled_line_is_named_with_its_number(self):
        path = write(self.folder.name, waveform(0.3))
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        code, _, err = run(self.folder.name)
        self.assertEqual(code, 2)
        self.assertIn(f"{path}, line 6: not a number", err)

    def test_a_short_line_is_named(self):
        path = write(self.folder.name, waveform(0.3))
        lines = path.read_text().splitlines()
        lines[7] = " ".join(lines[7].split()[:2])
        path.write_text("\n".join(lines) + "\n")
        self.assertIn(f"{path}, line 8: 2 fields, not 3", run(self.folder.name)[2])

    def test_a_wrong_header_is_named(self):
        path = write(self.folder.name, waveform(0.3), header="time v(outp) ref")
        self.assertIn(f"{path}: the header is not 'time cm ref'", run(self.folder.name)[2])

    def test_an_empty_file_is_named(self):
        path = Path(self.folder.name) / "vcm_step.data"
        path.write_text("")
        self.assertIn(f"{path}: the header", run(self.folder.name)[2])

    def test_time_that_does_not_rise_is_named(self):
        rows = waveform(0.3)
        rows[20] = (rows[19][0], rows[20][1], rows[20][2])
        path = write(self.folder.name, rows)
        self.assertIn(f"{path}, line 22: the time does not rise", run(self.folder.name)[2])

    def test_no_folder_is_a_usage_error(self):
        err = io.StringIO()
        with redirect_stderr(err), mock.patch.dict(os.environ, clear=False) as environment:
            environment.pop("SIGNOFF_DIR", None)
            self.assertEqual(vcm_step_figures.main(["vcm_step_figures.py"]), 2)
        self.assertIn("give the run folder", err.getvalue())


if __name__ == "__main__":
    unittest.main()
