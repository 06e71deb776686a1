"""benches/dc_points.py on the dc bench's 27 runs at 38263db and on copies of them with one thing changed."""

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

sys.path.insert(0, str(ROOT / "tests" / "fixtures" / "dc_points"))
import pack  # noqa: E402

# the baseline run's folders, unpacked once from the committed fixture
UNPACKED = tempfile.TemporaryDirectory()
BASELINE = Path(UNPACKED.name) / "baseline"
pack.unpack(ROOT / "tests" / "fixtures" / "dc_points" / "baseline.txt", BASELINE)

FIRST = ("tt", 2.7, -40.0)
LAST = ("ff", 3.6, 125.0)
HOTTEST = ("ff", 3.6, -40.0)


def run(*argv):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        code = dc_points.main([str(arg) for arg in argv])
    return code, out.getvalue(), err.getvalue()


class Copy(unittest.TestCase):
    """Each test gets its own copy of the baseline run to damage."""

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.run = Path(self.scratch.name) / "run"
        shutil.copytree(BASELINE, self.run)
        self.bench = self.run / "spec" / "dc"

    def tearDown(self):
        self.scratch.cleanup()

    def folder(self, point):
        for folder in self.bench.iterdir():
            if dc_points.point_of(folder / "run.sp") == point:
                return folder
        raise AssertionError(f"no folder for {point}")

    def set_figure(self, point, figure, text):
        log = self.folder(point) / "run.log"
        content, count = re.subn(rf"^{figure} = .*$", f"{figure} = {text}", log.read_text(), flags=re.M)
        self.assertEqual(count, 1)
        log.write_text(content)

    def fails(self, pattern):
        with self.assertRaisesRegex(dc_points.PointsError, pattern):
            dc_points.read(self.run)


class Baseline(unittest.TestCase):
    def test_every_point_is_read(self):
        points = dc_points.read(BASELINE)
        self.assertEqual(len(points), 27)
        self.assertEqual(points[HOTTEST], {"idd_ua": 493.766, "cm_offset_mv": -17.8992, "gain_min_db": 93.5189})
        self.assertEqual(points[("ss", 2.7, -40.0)]["idd_ua"], 437.463)

    def test_worst_figures_and_where(self):
        points = dc_points.read(BASELINE)
        self.assertEqual(dc_points.greatest(points, "idd_ua"), (HOTTEST, 493.766))
        self.assertEqual(dc_points.greatest(points, "cm_offset_mv", key=abs), (HOTTEST, -17.8992))
        self.assertEqual(dc_points.least(points, "gain_min_db"), (("ff", 2.7, 125.0), 89.4969))

    def test_tables(self):
        code, out, err = run(BASELINE)
        self.assertEqual((code, err), (0, ""))
        self.assertIn("| ff | -40 C | 454.4 | 480.5 | 493.8 | +39.4 | +8.7 |", out)
        self.assertIn("| ss | -40 C | 0.65 | -7.93 | -12.48 |", out)
        self.assertIn("| largest magnitude of `cm_offset_mv` | -17.90 mV | ff, 3.6 V, -40 C |", out)
        self.assertIn("| least `gain_min_db` | 89.50 dB | ff, 2.7 V, 125 C |", out)
        self.assertEqual(len([line for line in out.splitlines() if re.match(r"^\| (tt|ss|ff) \|", line)]), 18)


class SupplyGate(unittest.TestCase):
    def test_today_misses_the_target(self):
        code, out, err = run(BASELINE, "--idd-max", 470)
        self.assertEqual(code, 1)
        self.assertIn("Supply current", out)
        self.assertIn("idd_ua above 470 uA at 13 of 27 points", err)
        self.assertIn("ff, 3.6 V, -40 C (493.8 uA)", err)
        self.assertIn(str(BASELINE / "spec" / "dc"), err)

    def test_one_point_just_past_the_limit(self):
        code, _, err = run(BASELINE, "--idd-max", 493.765)
        self.assertEqual(code, 1)
        self.assertIn("at 1 of 27 points: ff, 3.6 V, -40 C (493.8 uA)", err)

    def test_the_limit_itself_holds(self):
        code, out, err = run(BASELINE, "--idd-max", 493.766)
        self.assertEqual((code, err), (0, ""))
        self.assertIn("idd_ua at most 493.766 uA at all 27 points", out)


class Orders(Copy):
    def pick(self, figure, first, last, picker):
        self.set_figure(FIRST, figure, first)
        self.set_figure(LAST, figure, last)
        return picker(dc_points.read(self.run))

    def test_greatest_current_first(self):
        found = self.pick("idd_ua", "600", "550", lambda points: dc_points.greatest(points, "idd_ua"))
        self.assertEqual(found, (FIRST, 600.0))

    def test_greatest_current_last(self):
        found = self.pick("idd_ua", "550", "600", lambda points: dc_points.greatest(points, "idd_ua"))
        self.assertEqual(found, (LAST, 600.0))

    def test_largest_offset_magnitude_first_and_negative(self):
        found = self.pick("cm_offset_mv", "-30", "25",
                          lambda points: dc_points.greatest(points, "cm_offset_mv", key=abs))
        self.assertEqual(found, (FIRST, -30.0))

    def test_largest_offset_magnitude_last_and_negative(self):
        found = self.pick("cm_offset_mv", "25", "-30",
                          lambda points: dc_points.greatest(points, "cm_offset_mv", key=abs))
        self.assertEqual(found, (LAST, -30.0))

    def test_largest_offset_magnitude_positive(self):
        found = self.pick("cm_offset_mv", "30", "-25",
                          lambda points: dc_points.greatest(points, "cm_offset_mv", key=abs))
        self.assertEqual(found, (FIRST, 30.0))

    def test_least_gain_first(self):
        found = self.pick("gain_min_db", "60", "65", lambda points: dc_points.least(points, "gain_min_db"))
        self.assertEqual(found, (FIRST, 60.0))

    def test_least_gain_last(self):
        found = self.pick("gain_min_db", "65", "60", lambda points: dc_points.least(points, "gain_min_db"))
        self.assertEqual(found, (LAST, 60.0))

    def test_gate_names_only_the_point_over(self):
        self.set_figure(FIRST, "idd_ua", "470.01")
        for point in dc_points.grid():
            if point != FIRST:
                self.set_figure(point, "idd_ua", "469.99")
        code, _, err = run(self.run, "--idd-max", 470)
        self.assertEqual(code, 1)
        self.assertIn("at 1 of 27 points: tt, 2.7 V, -40 C (470.0 uA)", err)


class BadInput(Copy):
    def test_missing_bench_folder(self):
        shutil.rmtree(self.bench)
        self.fails(re.escape(f"{self.bench}: no such folder"))

    def test_missing_point(self):
        shutil.rmtree(self.folder(("ss", 2.7, 125.0)))
        self.fails(re.escape(f"{self.bench}: no run at ss, 2.7 V, 125 C"))

    def test_point_run_twice(self):
        shutil.copytree(self.folder(HOTTEST), self.bench / "again")
        self.fails(r"temp_-40_vdd_3\.6: ff, 3\.6 V, -40 C was also run in .*/again$")

    def test_missing_log(self):
        log = self.folder(HOTTEST) / "run.log"
        log.unlink()
        self.fails(re.escape(f"{log}: no such file"))

    def test_missing_deck(self):
        deck = self.folder(HOTTEST) / "run.sp"
        deck.unlink()
        self.fails(re.escape(f"{deck}: no such file"))

    def test_missing_figure(self):
        log = self.folder(HOTTEST) / "run.log"
        log.write_text(re.sub(r"^idd_ua = .*\n", "", log.read_text(), flags=re.M))
        self.fails(re.escape(f"{log}: no figure idd_ua"))

    def test_garbled_figure(self):
        self.set_figure(HOTTEST, "cm_offset_mv", "-17.9x")
        self.fails(r"run\.log, line \d+, cm_offset_mv: '-17\.9x' is not a number")

    def test_figure_not_finite(self):
        self.set_figure(HOTTEST, "gain_min_db", "nan")
        self.fails(r"run\.log, line \d+, gain_min_db: 'nan' is not finite")

    def test_figure_printed_twice(self):
        log = self.folder(HOTTEST) / "run.log"
        log.write_text(log.read_text() + "idd_ua = 400\n")
        self.fails(r"run\.log, line \d+: idd_ua printed a second time")

    def test_point_off_the_grid(self):
        deck = self.folder(HOTTEST) / "run.sp"
        deck.write_text(deck.read_text().replace(".temp -40", ".temp 85"))
        self.fails(re.escape(f"{deck}, line 10: temp 85 is not one of"))

    def test_unknown_process(self):
        deck = self.folder(HOTTEST) / "run.sp"
        deck.write_text(deck.read_text().replace("cornerMOShv.lib mos_ff", "cornerMOShv.lib mos_sf"))
        self.fails(re.escape(f"{deck}, line 3: process 'sf' is not one of tt, ss, ff"))

    def test_supply_set_twice_differently(self):
        deck = self.folder(HOTTEST) / "run.sp"
        lines = deck.read_text().splitlines()
        last = max(index for index, line in enumerate(lines) if line == ".param vdd=3.6")
        lines[last] = ".param vdd=3.3"
        deck.write_text("\n".join(lines) + "\n")
        self.fails(re.escape(f"{deck}, line {last + 1}: vdd 3.3, but line 11 gives 3.6"))

    def test_deck_without_temperature(self):
        deck = self.folder(HOTTEST) / "run.sp"
        deck.write_text(deck.read_text().replace(".temp -40\n", ""))
        self.fails(re.escape(f"{deck}: no temp line"))

    def test_nothing_printed_on_a_failure(self):
        self.set_figure(HOTTEST, "idd_ua", "")
        code, out, err = run(self.run, "--idd-max", 470)
        self.assertEqual((code, out), (2, ""))
        self.assertIn("idd_ua: '' is not a number", err)


if __name__ == "__main__":
    unittest.main()
