"""benches/modes_points.py on the modes bench's 27 runs before (6db50fe) and after (eb881e8) the switches moved to the gate lines, and on passing copies with one thing changed."""

import io
import re
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dc_points  # noqa: E402
import modes_points  # noqa: E402

sys.path.insert(0, str(ROOT / "tests" / "fixtures" / "dc_points"))
import pack  # noqa: E402

LIMITS = ROOT / "signoff" / "sc_biquad.limits.toml"

# the run on the netlist before the idle and power-down switches were redrawn, unpacked once
UNPACKED = tempfile.TemporaryDirectory()
BEFORE = Path(UNPACKED.name) / "before"
pack.unpack(ROOT / "tests" / "fixtures" / "modes_points" / "before.txt", BEFORE, "modes")

# the run on the netlist with the switches on the gate lines
AFTER = Path(UNPACKED.name) / "after"
pack.unpack(ROOT / "tests" / "fixtures" / "modes_points" / "after.txt", AFTER, "modes")

FIRST = ("tt", 2.7, -40.0)
LAST = ("ff", 3.6, 125.0)
COLDEST = ("ss", 2.7, -40.0)


def folder_of(run, point):
    for folder in (Path(run) / "spec" / "modes").iterdir():
        if dc_points.point_of(folder / "run.sp") == point:
            return folder
    raise AssertionError(f"no folder for {point}")


def set_figure(folder, figure, text):
    log = folder / "run.log"
    content, count = re.subn(rf"^{figure} = .*$", f"{figure} = {text}", log.read_text(), flags=re.M)
    assert count == 1, f"{log}: {count} lines of {figure}"
    log.write_text(content)


# the same run made to pass everywhere, with a tenth of a milliamp to spare
PASSING = Path(UNPACKED.name) / "passing"
shutil.copytree(BEFORE, PASSING)
for _point, _figures in modes_points.read(PASSING).items():
    _folder = folder_of(PASSING, _point)
    set_figure(_folder, "idle_idd_ua", f"{_figures['active_idd_ua'] - 100:.3f}")
    set_figure(_folder, "idle_cm_error_mv", "5")
    set_figure(_folder, "pd_idd_ua", "0.5")


def run(*argv):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = modes_points.main([str(arg) for arg in argv])
    return code, out.getvalue(), err.getvalue()


class Copy(unittest.TestCase):
    """Each test gets its own copy of the passing run to damage."""

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.run = Path(self.scratch.name) / "run"
        shutil.copytree(PASSING, self.run)
        self.bench = self.run / "spec" / "modes"

    def tearDown(self):
        self.scratch.cleanup()

    def folder(self, point):
        return folder_of(self.run, point)

    def set_figure(self, point, figure, text):
        set_figure(self.folder(point), figure, text)

    def fails(self, pattern):
        with self.assertRaisesRegex(dc_points.PointsError, pattern):
            modes_points.read(self.run)

    def limits(self, old, new):
        """A copy of the specification with one piece of text replaced."""
        path = Path(self.scratch.name) / "limits.toml"
        text = LIMITS.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new, 1))
        return path


class Before(unittest.TestCase):
    def test_every_point_is_read(self):
        points = modes_points.read(BEFORE)
        self.assertEqual(len(points), 27)
        self.assertEqual(points[COLDEST], {"active_idd_ua": 411.029, "idle_idd_ua": 2705.73,
                                           "idle_cm_error_mv": 1023.26, "wake_ns": 484.385, "pd_idd_ua": 347.522})

    def test_limits_come_from_the_specification(self):
        self.assertEqual(modes_points.limit_of(LIMITS, "cm_error"), 25.0)
        self.assertEqual(modes_points.limit_of(LIMITS, "pd_current"), 1.0)

    def test_the_crowbar_and_the_floating_outputs_fail(self):
        code, out, err = run(BEFORE)
        self.assertEqual(code, 1)
        self.assertIn("idle misses at 27 of 27 points", err)
        self.assertIn("ss, 2.7 V, -40 C (idle_idd_ua 2705.7 uA not below active_idd_ua 411.0 uA, "
                      "idle_cm_error_mv 1023.26 mV above 25 mV)", err)
        self.assertIn(str(BEFORE / "spec" / "modes"), err)
        self.assertIn("| ss | -40 C | 2705.7 | 1994.4 | 1959.2 |", out)
        self.assertIn("| greatest `wake_ns` | 484.4 ns | ss, 2.7 V, -40 C |", out)
        self.assertIn("pd_idd_ua above the stretch limit of 1 uA at 26 of 27 points", out)
        self.assertEqual(len([line for line in out.splitlines() if re.match(r"^\| (tt|ss|ff) \|", line)]), 45)


class After(unittest.TestCase):
    def test_every_point_is_read(self):
        points = modes_points.read(AFTER)
        self.assertEqual(len(points), 27)
        self.assertEqual(points[COLDEST], {"active_idd_ua": 411.029, "idle_idd_ua": 166.553,
                                           "idle_cm_error_mv": 0.00020015, "wake_ns": 24.1436, "pd_idd_ua": 0.000252923})

    def test_the_idled_amplifier_passes(self):
        code, out, err = run(AFTER)
        self.assertEqual(code, 0, err)
        self.assertIn("| greatest `idle_idd_ua` - `active_idd_ua` | -244.5 uA | ss, 2.7 V, -40 C |", out)
        self.assertIn("| greatest `wake_ns` | 47.5 ns | ff, 3.3 V, 125 C |", out)
        self.assertIn("pd_idd_ua at most 1 uA at all 27 points", out)


class IdleGate(Copy):
    def test_a_passing_copy_passes(self):
        code, out, err = run(self.run)
        self.assertEqual((code, err), (0, ""))
        self.assertIn("idle_idd_ua below active_idd_ua and idle_cm_error_mv at most 25 mV at all 27 points", out)
        self.assertIn("pd_idd_ua at most 1 uA at all 27 points", out)

    def test_idle_current_equal_to_active_fails(self):
        self.set_figure(COLDEST, "active_idd_ua", "400")
        self.set_figure(COLDEST, "idle_idd_ua", "400")
        code, _, err = run(self.run)
        self.assertEqual(code, 1)
        self.assertIn("idle misses at 1 of 27 points: ss, 2.7 V, -40 C (idle_idd_ua 400.0 uA not below "
                      "active_idd_ua 400.0 uA)", err)

    def test_idle_current_just_above_active_fails(self):
        self.set_figure(COLDEST, "active_idd_ua", "400")
        self.set_figure(COLDEST, "idle_idd_ua", "400.001")
        code, _, err = run(self.run)
        self.assertEqual(code, 1)
        self.assertIn("idle misses at 1 of 27 points: ss, 2.7 V, -40 C", err)

    def test_idle_current_just_below_active_holds(self):
        self.set_figure(COLDEST, "active_idd_ua", "400")
        self.set_figure(COLDEST, "idle_idd_ua", "399.999")
        code, _, err = run(self.run)
        self.assertEqual((code, err), (0, ""))

    def test_idle_error_at_the_limit_holds(self):
        self.set_figure(LAST, "idle_cm_error_mv", "25.0")
        code, _, err = run(self.run)
        self.assertEqual((code, err), (0, ""))

    def test_idle_error_just_past_the_limit_fails(self):
        self.set_figure(LAST, "idle_cm_error_mv", "25.01")
        code, _, err = run(self.run)
        self.assertEqual(code, 1)
        self.assertIn("idle misses at 1 of 27 points: ff, 3.6 V, 125 C (idle_cm_error_mv 25.01 mV above 25 mV)", err)

    def test_both_misses_at_two_points_are_named(self):
        self.set_figure(FIRST, "idle_cm_error_mv", "30")
        self.set_figure(LAST, "idle_idd_ua", "900")
        code, _, err = run(self.run)
        self.assertEqual(code, 1)
        self.assertIn("idle misses at 2 of 27 points: tt, 2.7 V, -40 C (idle_cm_error_mv 30.00 mV above 25 mV); "
                      "ff, 3.6 V, 125 C (idle_idd_ua 900.0 uA not below", err)

    def test_the_limit_follows_the_specification(self):
        self.set_figure(LAST, "idle_cm_error_mv", "20.5")
        limits = self.limits("max = 25\n", "max = 20\n")
        code, _, err = run(self.run, "--limits", limits)
        self.assertEqual(code, 1)
        self.assertIn("ff, 3.6 V, 125 C (idle_cm_error_mv 20.50 mV above 20 mV)", err)


class PowerDown(Copy):
    def test_at_the_stretch_limit_is_not_listed(self):
        self.set_figure(LAST, "pd_idd_ua", "1.0")
        code, out, err = run(self.run)
        self.assertEqual((code, err), (0, ""))
        self.assertIn("pd_idd_ua at most 1 uA at all 27 points", out)

    def test_just_past_the_stretch_limit_is_listed_and_passes(self):
        self.set_figure(LAST, "pd_idd_ua", "1.001")
        code, out, err = run(self.run)
        self.assertEqual((code, err), (0, ""))
        self.assertIn("pd_idd_ua above the stretch limit of 1 uA at 1 of 27 points: ff, 3.6 V, 125 C (1.001 uA)", out)


class Orders(Copy):
    def pick(self, figure, first, last, picker):
        self.set_figure(FIRST, figure, first)
        self.set_figure(LAST, figure, last)
        return picker(modes_points.read(self.run))

    def greatest(self, figure):
        return lambda points: dc_points.greatest(points, figure)

    def excess(self, first, last):
        for point in (FIRST, LAST):
            self.set_figure(point, "active_idd_ua", "400")
        return self.pick("idle_idd_ua", first, last, modes_points.idle_excess)

    def test_greatest_idle_excess_first(self):
        self.assertEqual(self.excess("450", "420"), (FIRST, 50.0))

    def test_greatest_idle_excess_last(self):
        self.assertEqual(self.excess("420", "450"), (LAST, 50.0))

    def test_greatest_idle_error_first(self):
        self.assertEqual(self.pick("idle_cm_error_mv", "12", "11", self.greatest("idle_cm_error_mv")), (FIRST, 12.0))

    def test_greatest_idle_error_last(self):
        self.assertEqual(self.pick("idle_cm_error_mv", "11", "12", self.greatest("idle_cm_error_mv")), (LAST, 12.0))

    def test_greatest_wake_first(self):
        self.assertEqual(self.pick("wake_ns", "1000", "999", self.greatest("wake_ns")), (FIRST, 1000.0))

    def test_greatest_wake_last(self):
        self.assertEqual(self.pick("wake_ns", "999", "1000", self.greatest("wake_ns")), (LAST, 1000.0))

    def test_greatest_power_down_current_first(self):
        self.assertEqual(self.pick("pd_idd_ua", "0.9", "0.8", self.greatest("pd_idd_ua")), (FIRST, 0.9))

    def test_greatest_power_down_current_last(self):
        self.assertEqual(self.pick("pd_idd_ua", "0.8", "0.9", self.greatest("pd_idd_ua")), (LAST, 0.9))

    def test_worst_figures_are_reported(self):
        self.set_figure(LAST, "wake_ns", "2000")
        self.set_figure(FIRST, "pd_idd_ua", "0.75")
        _, out, _ = run(self.run)
        self.assertIn("| greatest `wake_ns` | 2000.0 ns | ff, 3.6 V, 125 C |", out)
        self.assertIn("| greatest `pd_idd_ua` | 0.750 uA | tt, 2.7 V, -40 C |", out)


class BadInput(Copy):
    def test_missing_bench_folder(self):
        shutil.rmtree(self.bench)
        self.fails(re.escape(f"{self.bench}: no such folder"))

    def test_missing_point(self):
        shutil.rmtree(self.folder(("ff", 3.3, 27.0)))
        self.fails(re.escape(f"{self.bench}: no run at ff, 3.3 V, 27 C"))

    def test_missing_log(self):
        log = self.folder(COLDEST) / "run.log"
        log.unlink()
        self.fails(re.escape(f"{log}: no such file"))

    def test_missing_figure(self):
        log = self.folder(COLDEST) / "run.log"
        log.write_text(re.sub(r"^wake_ns = .*\n", "", log.read_text(), flags=re.M))
        self.fails(re.escape(f"{log}: no figure wake_ns"))

    def test_garbled_figure(self):
        self.set_figure(COLDEST, "idle_idd_ua", "2705.7.2")
        self.fails(r"run\.log, line \d+, idle_idd_ua: '2705\.7\.2' is not a number")

    def test_figure_not_finite(self):
        self.set_figure(COLDEST, "idle_cm_error_mv", "inf")
        self.fails(r"run\.log, line \d+, idle_cm_error_mv: 'inf' is not finite")

    def test_garbled_deck(self):
        deck = self.folder(COLDEST) / "run.sp"
        deck.write_text(deck.read_text().replace(".temp -40.0", ".temp cold"))
        self.fails(re.escape(f"{deck}, line 10, temp: 'cold' is not a number"))

    def test_nothing_printed_on_a_failure(self):
        self.set_figure(COLDEST, "pd_idd_ua", "")
        code, out, err = run(self.run)
        self.assertEqual((code, out), (2, ""))
        self.assertIn("pd_idd_ua: '' is not a number", err)

    def test_missing_limits(self):
        missing = Path(self.scratch.name) / "none.toml"
        code, out, err = run(self.run, "--limits", missing)
        self.assertEqual((code, out), (2, ""))
        self.assertIn(f"{missing}: no such file", err)

    def test_garbled_limits(self):
        limits = self.limits('name = "cm_error"', 'name = "cm_error')
        code, out, err = run(self.run, "--limits", limits)
        self.assertEqual((code, out), (2, ""))
        self.assertRegex(err, rf"^modes_points: {re.escape(str(limits))}: ")

    def test_limits_without_the_row(self):
        limits = self.limits('name = "pd_current"', 'name = "pd_current_ua"')
        code, out, err = run(self.run, "--limits", limits)
        self.assertEqual((code, out), (2, ""))
        self.assertIn(f"{limits}: 0 [[spec]] rows named pd_current, not one", err)

    def test_limit_not_a_number(self):
        limits = self.limits("max = 25\n", 'max = "25"\n')
        code, out, err = run(self.run, "--limits", limits)
        self.assertEqual((code, out), (2, ""))
        self.assertIn(f"{limits}, [[spec]] cm_error, max: '25' is not a number", err)

if __name__ == "__main__":
    unittest.main()
