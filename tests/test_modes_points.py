"""benches/modes_points.py on real runs of the modes bench and on passing copies with one thing changed.

The runs: the netlist before the idle and power-down switches moved to the gate lines (6db50fe, which
printed the idle figures only), the netlist that stays dead after power-down (fce54bb), and the one
with the start-up (f2e13c8's netlist, run at 4c70c64 with the 8 ns grid after pd falls)."""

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
FIXTURES = ROOT / "tests" / "fixtures" / "modes_points"
IDLE_FIGURES = modes_points.FIGURES[:5]

UNPACKED = tempfile.TemporaryDirectory()
# the run on the netlist before the idle and power-down switches were redrawn, unpacked once
BEFORE = Path(UNPACKED.name) / "before"
pack.unpack(FIXTURES / "before.txt", BEFORE, "modes")
# the run on the netlist whose bias loop stays in its state of no current after power-down
DEAD = Path(UNPACKED.name) / "dead"
pack.unpack(FIXTURES / "dead.txt", DEAD, "modes")
# the run on the netlist with the start-up
AFTER = Path(UNPACKED.name) / "after"
pack.unpack(FIXTURES / "after.txt", AFTER, "modes")

# pending lists with and without the return row; a comment or a longer key does not list it
LISTED = Path(UNPACKED.name) / "listed"
LISTED.write_text("# open items\nmiss:other:row    a reason\nmiss:modes:pd_return    not met yet\n")
UNLISTED = Path(UNPACKED.name) / "unlisted"
UNLISTED.write_text("# miss:modes:pd_return was here\nmiss:modes:pd_return_time    another row\n")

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


# the run with the start-up made to pass everywhere with room: a tenth of a milliamp below the active
# current when idle, the outputs 5 mV from vcm when idle, half the power-down limit, and the return to
# within half its limits
PASSING = Path(UNPACKED.name) / "passing"
shutil.copytree(AFTER, PASSING)
for _point, _figures in modes_points.read(PASSING).items():
    _folder = folder_of(PASSING, _point)
    set_figure(_folder, "idle_idd_ua", f"{_figures['active_idd_ua'] - 100:.3f}")
    set_figure(_folder, "idle_cm_error_mv", "5")
    set_figure(_folder, "pd_idd_ua", "0.5")
    set_figure(_folder, "back_idd_ua", f"{_figures['active_idd_ua'] * 1.005:.3f}")
    set_figure(_folder, "back_cm_mv", "1.25")
    set_figure(_folder, "back_dm_mv", "1.25")


def run(*argv, pending=UNLISTED):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = modes_points.main([str(arg) for arg in argv] + ["--pending", str(pending)])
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
        points = modes_points.read(BEFORE, IDLE_FIGURES)
        self.assertEqual(len(points), 27)
        self.assertEqual(points[COLDEST], {"active_idd_ua": 411.029, "idle_idd_ua": 2705.73,
                                           "idle_cm_error_mv": 1023.26, "wake_ns": 484.385, "pd_idd_ua": 347.522})

    def test_limits_come_from_the_specification(self):
        self.assertEqual(modes_points.limit_of(LIMITS, "cm_error"), 25.0)
        self.assertEqual(modes_points.limit_of(LIMITS, "pd_current"), 1.0)

    def test_the_crowbar_and_the_floating_outputs_fail(self):
        misses = dict(modes_points.idle_misses(modes_points.read(BEFORE, IDLE_FIGURES), 25.0))
        self.assertEqual(len(misses), 27)
        self.assertEqual(misses[COLDEST], ["idle_idd_ua 2705.7 uA not below active_idd_ua 411.0 uA",
                                           "idle_cm_error_mv 1023.26 mV above 25 mV"])

    def test_a_run_without_the_return_is_refused(self):
        code, out, err = run(BEFORE)
        self.assertEqual((code, out), (2, ""))
        self.assertRegex(err, r"run\.log: no figure back_idd_ua")


class Dead(unittest.TestCase):
    def test_every_point_is_read(self):
        points = modes_points.read(DEAD)
        self.assertEqual(len(points), 27)
        self.assertEqual(points[COLDEST], {"active_idd_ua": 411.029, "idle_idd_ua": 166.553,
                                           "idle_cm_error_mv": 0.00020015, "wake_ns": 24.1436,
                                           "pd_idd_ua": 0.000190399, "back_idd_ua": 51.2977, "back_cm_mv": 1338.9,
                                           "back_dm_mv": 5.29397e-08, "return_ns": 5000.0})

    def test_the_dead_bias_loop_fails(self):
        code, out, err = run(DEAD)
        self.assertEqual(code, 1)
        self.assertIn("return misses at 24 of 27 points: tt, 2.7 V, -40 C (back_idd_ua 56.4 uA against "
                      "active_idd_ua 418.0 uA, back_cm_mv 1340.04 mV above 2.5 mV)", err)
        self.assertIn("ss, 2.7 V, -40 C (back_idd_ua 51.3 uA against active_idd_ua 411.0 uA, back_cm_mv 1338.90 mV "
                      "above 2.5 mV)", err)
        self.assertIn(str(DEAD / "spec" / "modes"), err)
        self.assertNotIn("ff, 3.6 V, 125 C (back", err)
        self.assertIn("| ff | 125 C | 73.8 | 449.5 | 457.0 |", out)
        self.assertIn("| greatest `back_idd_ua` against `active_idd_ua` | 87.52% | ss, 2.7 V, -40 C |", out)
        self.assertIn("| greatest `return_ns` | 5000.0 ns | tt, 2.7 V, -40 C |", out)
        self.assertIn("idle_idd_ua below active_idd_ua and idle_cm_error_mv at most 25 mV at all 27 points", out)
        self.assertEqual(len([line for line in out.splitlines() if re.match(r"^\| (tt|ss|ff) \|", line)]), 63)

    def test_listed_as_a_miss_it_passes_and_is_printed(self):
        code, out, err = run(DEAD, pending=LISTED)
        self.assertEqual((code, err), (0, ""))
        self.assertIn(f"return misses at 24 of 27 points: tt, 2.7 V, -40 C", out)
        self.assertIn(f"; listed in {LISTED} as miss:modes:pd_return", out)


class After(unittest.TestCase):
    def test_every_point_is_read(self):
        points = modes_points.read(AFTER)
        self.assertEqual(len(points), 27)
        self.assertEqual(points[COLDEST], {"active_idd_ua": 412.699, "idle_idd_ua": 168.238,
                                           "idle_cm_error_mv": 0.000202512, "wake_ns": 24.3201,
                                           "pd_idd_ua": 0.000191902, "back_idd_ua": 412.7, "back_cm_mv": 0.00270741,
                                           "back_dm_mv": 6.70809e-08, "return_ns": 681.882})

    def test_the_amplifier_comes_back(self):
        code, out, err = run(AFTER)
        self.assertEqual((code, err), (0, ""))
        self.assertIn("| greatest `idle_idd_ua` - `active_idd_ua` | -244.5 uA | ss, 2.7 V, -40 C |", out)
        self.assertIn("| greatest `return_ns` | 681.9 ns | ss, 2.7 V, -40 C |", out)
        self.assertIn("pd_idd_ua at most 1 uA at all 27 points", out)
        self.assertIn("back_idd_ua within 1% of active_idd_ua and back_cm_mv and back_dm_mv at most 2.5 mV "
                      "at all 27 points", out)

    def test_a_row_left_listed_fails(self):
        code, _, err = run(AFTER, pending=LISTED)
        self.assertEqual(code, 1)
        self.assertIn(f"{LISTED}: nothing fails under miss:modes:pd_return; remove the row", err)


class IdleGate(Copy):
    def set_active(self, point, current):
        """The active current, and the current back from power-down with it."""
        self.set_figure(point, "active_idd_ua", current)
        self.set_figure(point, "back_idd_ua", current)

    def test_a_passing_copy_passes(self):
        code, out, err = run(self.run)
        self.assertEqual((code, err), (0, ""))
        self.assertIn("idle_idd_ua below active_idd_ua and idle_cm_error_mv at most 25 mV at all 27 points", out)
        self.assertIn("pd_idd_ua at most 1 uA at all 27 points", out)

    def test_idle_current_equal_to_active_fails(self):
        self.set_active(COLDEST, "400")
        self.set_figure(COLDEST, "idle_idd_ua", "400")
        code, _, err = run(self.run)
        self.assertEqual(code, 1)
        self.assertIn("idle misses at 1 of 27 points: ss, 2.7 V, -40 C (idle_idd_ua 400.0 uA not below "
                      "active_idd_ua 400.0 uA)", err)

    def test_idle_current_just_above_active_fails(self):
        self.set_active(COLDEST, "400")
        self.set_figure(COLDEST, "idle_idd_ua", "400.001")
        code, _, err = run(self.run)
        self.assertEqual(code, 1)
        self.assertIn("idle misses at 1 of 27 points: ss, 2.7 V, -40 C", err)

    def test_idle_current_just_below_active_holds(self):
        self.set_active(COLDEST, "400")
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


class ReturnGate(Copy):
    def set_active(self, point, current):
        self.set_figure(point, "active_idd_ua", current)

    def test_a_passing_copy_passes(self):
        code, out, err = run(self.run)
        self.assertEqual((code, err), (0, ""))
        self.assertIn("back_idd_ua within 1% of active_idd_ua", out)

    def test_current_at_one_percent_above_holds(self):
        self.set_active(COLDEST, "400")
        self.set_figure(COLDEST, "back_idd_ua", "404")
        code, _, err = run(self.run)
        self.assertEqual((code, err), (0, ""))

    def test_current_just_past_one_percent_above_fails(self):
        self.set_active(COLDEST, "400")
        self.set_figure(COLDEST, "back_idd_ua", "404.01")
        code, _, err = run(self.run)
        self.assertEqual(code, 1)
        self.assertIn("return misses at 1 of 27 points: ss, 2.7 V, -40 C (back_idd_ua 404.0 uA against "
                      "active_idd_ua 400.0 uA)", err)

    def test_current_at_one_percent_below_holds(self):
        self.set_active(COLDEST, "400")
        self.set_figure(COLDEST, "back_idd_ua", "396")
        code, _, err = run(self.run)
        self.assertEqual((code, err), (0, ""))

    def test_current_just_past_one_percent_below_fails(self):
        self.set_active(COLDEST, "400")
        self.set_figure(COLDEST, "back_idd_ua", "395.99")
        code, _, err = run(self.run)
        self.assertEqual(code, 1)
        self.assertIn("return misses at 1 of 27 points: ss, 2.7 V, -40 C (back_idd_ua 396.0 uA", err)

    def test_common_mode_at_the_limit_holds(self):
        self.set_figure(LAST, "back_cm_mv", "2.5")
        code, _, err = run(self.run)
        self.assertEqual((code, err), (0, ""))

    def test_common_mode_just_past_the_limit_fails(self):
        self.set_figure(LAST, "back_cm_mv", "2.51")
        code, _, err = run(self.run)
        self.assertEqual(code, 1)
        self.assertIn("return misses at 1 of 27 points: ff, 3.6 V, 125 C (back_cm_mv 2.51 mV above 2.5 mV)", err)

    def test_differential_mode_just_past_the_limit_fails(self):
        self.set_figure(FIRST, "back_dm_mv", "2.51")
        code, _, err = run(self.run)
        self.assertEqual(code, 1)
        self.assertIn("return misses at 1 of 27 points: tt, 2.7 V, -40 C (back_dm_mv 2.51 mV above 2.5 mV)", err)

    def test_all_three_at_two_points_are_named(self):
        self.set_active(FIRST, "400")
        self.set_figure(FIRST, "back_idd_ua", "60")
        self.set_figure(FIRST, "back_cm_mv", "1300")
        self.set_figure(LAST, "back_dm_mv", "30")
        code, _, err = run(self.run)
        self.assertEqual(code, 1)
        self.assertIn("return misses at 2 of 27 points: tt, 2.7 V, -40 C (back_idd_ua 60.0 uA against active_idd_ua "
                      "400.0 uA, back_cm_mv 1300.00 mV above 2.5 mV); ff, 3.6 V, 125 C (back_dm_mv 30.00 mV above "
                      "2.5 mV)", err)

    def test_the_limit_follows_the_specification(self):
        self.set_figure(LAST, "back_cm_mv", "2.1")
        limits = self.limits("max = 25\n", "max = 20\n")
        code, _, err = run(self.run, "--limits", limits)
        self.assertEqual(code, 1)
        self.assertIn("ff, 3.6 V, 125 C (back_cm_mv 2.10 mV above 2 mV)", err)

    def test_an_idle_miss_and_a_listed_return_miss_still_fail(self):
        self.set_figure(LAST, "idle_cm_error_mv", "30")
        self.set_figure(FIRST, "back_cm_mv", "30")
        code, out, err = run(self.run, pending=LISTED)
        self.assertEqual(code, 1)
        self.assertIn("idle misses at 1 of 27 points: ff, 3.6 V, 125 C", err)
        self.assertIn("return misses at 1 of 27 points: tt, 2.7 V, -40 C (back_cm_mv 30.00 mV above 2.5 mV); "
                      f"listed in {LISTED} as miss:modes:pd_return", out)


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

    def change(self, first, last):
        for point in (FIRST, LAST):
            self.set_figure(point, "active_idd_ua", "400")
        return self.pick("back_idd_ua", first, last, modes_points.back_change)

    def test_greatest_return_current_change_first(self):
        self.assertEqual(self.change("380", "412"), (FIRST, 0.05))

    def test_greatest_return_current_change_last(self):
        self.assertEqual(self.change("412", "380"), (LAST, 0.05))

    def test_greatest_return_common_mode_first(self):
        self.assertEqual(self.pick("back_cm_mv", "2", "1", self.greatest("back_cm_mv")), (FIRST, 2.0))

    def test_greatest_return_common_mode_last(self):
        self.assertEqual(self.pick("back_cm_mv", "1", "2", self.greatest("back_cm_mv")), (LAST, 2.0))

    def test_greatest_return_differential_mode_first(self):
        self.assertEqual(self.pick("back_dm_mv", "2", "1", self.greatest("back_dm_mv")), (FIRST, 2.0))

    def test_greatest_return_differential_mode_last(self):
        self.assertEqual(self.pick("back_dm_mv", "1", "2", self.greatest("back_dm_mv")), (LAST, 2.0))

    def test_greatest_return_time_first(self):
        self.assertEqual(self.pick("return_ns", "3000", "2999", self.greatest("return_ns")), (FIRST, 3000.0))

    def test_greatest_return_time_last(self):
        self.assertEqual(self.pick("return_ns", "2999", "3000", self.greatest("return_ns")), (LAST, 3000.0))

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

    def test_missing_return_figure(self):
        log = self.folder(COLDEST) / "run.log"
        log.write_text(re.sub(r"^back_dm_mv = .*\n", "", log.read_text(), flags=re.M))
        self.fails(re.escape(f"{log}: no figure back_dm_mv"))

    def test_garbled_return_figure(self):
        self.set_figure(COLDEST, "back_idd_ua", "41 2.7")
        self.fails(r"run\.log, line \d+, back_idd_ua: '41 2\.7' is not a number")

    def test_missing_pending_list(self):
        missing = Path(self.scratch.name) / "pending"
        code, out, err = run(self.run, pending=missing)
        self.assertEqual((code, out), (2, ""))
        self.assertIn(f"{missing}: no such file", err)

    def test_limit_not_a_number(self):
        limits = self.limits("max = 25\n", 'max = "25"\n')
        code, out, err = run(self.run, "--limits", limits)
        self.assertEqual((code, out), (2, ""))
        self.assertIn(f"{limits}, [[spec]] cm_error, max: '25' is not a number", err)

if __name__ == "__main__":
    unittest.main()
