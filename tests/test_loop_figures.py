"""benches/loop_figures.py against loops whose margins are known in closed form."""

import cmath
import io
import math
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_figures  # noqa: E402

FREQUENCIES = [10 ** (5 + k / 20) for k in range(int(4.3 * 20) + 1)]


def poles(gain, *corners_hz):
    """gain / product(1 + s / (2 pi f)) on the bench's grid."""
    values = []
    for f in FREQUENCIES:
        value = complex(gain)
        for corner in corners_hz:
            value /= 1 + 1j * f / corner
        values.append(value)
    return values


def exact_margins(gain, *corners_hz):
    """Phase margin and gain margin of the same loop, by bisection on the exact expressions."""
    def magnitude(f):
        return gain / math.prod(math.hypot(1, f / c) for c in corners_hz)

    def phase(f):
        return -sum(math.degrees(math.atan(f / c)) for c in corners_hz)

    def bisect(inside, low, high):
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if inside(middle) else (low, middle)
        return low

    unity = bisect(lambda f: magnitude(f) > 1, 1e3, 1e11)
    turn = bisect(lambda f: phase(f) > -180, 1e3, 1e11)
    return unity, 180 + phase(unity), -20 * math.log10(magnitude(turn))


def write(path, names, columns):
    lines = ["frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, f in enumerate(FREQUENCIES):
        fields = [f"{f:.10e}"] + [f"{part:.10e}" for column in columns for part in (column[index].real, column[index].imag)]
        lines.append(" ".join(fields))
    Path(path).write_text("\n".join(lines) + "\n")


class Margins(unittest.TestCase):
    def test_three_pole_loop_against_the_exact_margins(self):
        corners = (1e3, 150e6, 600e6)
        loop = poles(1e5, *corners)
        unity, phase_margin, gain_margin = exact_margins(1e5, *corners)
        found = loop_figures.margins(FREQUENCIES, loop)
        self.assertAlmostEqual(found["pm_deg"], phase_margin, delta=0.3)
        self.assertAlmostEqual(found["gm_db"], gain_margin, delta=0.1)
        self.assertAlmostEqual(found["unity_hz"] / unity, 1, delta=0.01)
        self.assertFalse(found["bounded"])

    def test_second_order_peaking(self):
        # loop w0^2 / (s (s + 2 zeta w0)) closes to a second-order low-pass whose peak is known
        zeta, f0 = 0.3, 50e6
        loop = []
        for f in FREQUENCIES:
            s = 2j * math.pi * f
            w0 = 2 * math.pi * f0
            loop.append(w0 * w0 / ((s + 1e-3 * w0) * (s + 2 * zeta * w0)))
        peak = 20 * math.log10(1 / (2 * zeta * math.sqrt(1 - zeta * zeta)))
        self.assertAlmostEqual(loop_figures.margins(FREQUENCIES, loop)["peak_db"], peak, delta=0.3)

    def test_a_loop_just_below_unity_has_no_crossover(self):
        below = loop_figures.margins(FREQUENCIES, [0.999 * value for value in poles(1.0, 1e9)])
        above = loop_figures.margins(FREQUENCIES, poles(1.02, 1e6))
        self.assertEqual(below["pm_deg"], loop_figures.NO_CROSSOVER_DEG)
        self.assertGreater(above["pm_deg"], 90)

    def test_a_loop_still_above_unity_at_the_band_end_fails(self):
        found = loop_figures.margins(FREQUENCIES, poles(1e9, 1e3))
        self.assertEqual(found["pm_deg"], loop_figures.NO_CROSSOVER_DEG)

    def test_a_phase_that_never_turns_bounds_the_gain_margin(self):
        found = loop_figures.margins(FREQUENCIES, poles(1e4, 1e3, 1e12))
        self.assertTrue(found["bounded"])
        self.assertAlmostEqual(found["gm_db"], -20 * math.log10(abs(poles(1e4, 1e3, 1e12)[-1])), delta=1e-9)

    def test_the_least_of_several_crossings(self):
        # a lightly damped pair lifts the gain above unity again; the worse crossing counts
        loop = []
        for f in FREQUENCIES:
            s = 1j * f
            loop.append(3e6 / (s + 1) * 1 / (1 + s / (60e6 * 10) + (s / 60e6) ** 2) * (1 + s / 20e6))
        found = loop_figures.margins(FREQUENCIES, loop)
        magnitude = [abs(v) for v in loop]
        crossings = sum((a >= 1) != (b >= 1) for a, b in zip(magnitude, magnitude[1:]))
        self.assertGreater(crossings, 1)
        phases = loop_figures.unwrapped_phase(loop)
        every = [180 + p for p, a, b in zip(phases, magnitude, magnitude[1:]) if (a >= 1) != (b >= 1)]
        self.assertAlmostEqual(found["pm_deg"], min(every), delta=3)


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="loop_figures_")
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_main(self):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = loop_figures.main(["loop_figures", str(self.path)])
        figures = {}
        for line in out.getvalue().splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                figures[name] = float(value)
        return code, figures, err.getvalue()

    def edit_line(self, name, index, change):
        path = self.path / name
        text = path.read_text().splitlines()
        text[index] = change(text[index])
        path.write_text("\n".join(text) + "\n")

    def write_both(self, differential, common):
        write(self.path / "loop_dm.data", [f"t{k}" for k in range(1, 6)], differential)
        write(self.path / "loop_cm.data", [f"c{k}" for k in range(1, 5)], common)

    def test_the_least_margin_in_either_order(self):
        good, poor = poles(1e5, 1e3, 400e6), poles(1e5, 1e3, 120e6)
        expected = loop_figures.margins(FREQUENCIES, poor)["pm_deg"]
        self.assertLess(expected, loop_figures.margins(FREQUENCIES, good)["pm_deg"] - 10)
        for first, second in ((good, poor), (poor, good)):
            self.write_both([first, second, good, good, good], [second, good, first, good])
            code, figures, _ = self.run_main()
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["pm_dm_deg"], expected, places=3)
            self.assertAlmostEqual(figures["pm_cm_deg"], expected, places=3)
            self.assertGreater(figures["peak_dm_db"], 0)
            self.assertEqual(figures["probe_shift_deg"], 0)

    def test_the_probe_shift_is_the_fifth_loop_against_the_fourth(self):
        base, other = poles(1e5, 1e3, 300e6), poles(1e5, 1e3, 250e6)
        self.write_both([base, base, base, base, other], [base, base, base, base])
        shift = loop_figures.margins(FREQUENCIES, base)["pm_deg"] - loop_figures.margins(FREQUENCIES, other)["pm_deg"]
        code, figures, _ = self.run_main()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["probe_shift_deg"], abs(shift), places=3)

    def test_a_missing_file_fails(self):
        write(self.path / "loop_dm.data", [f"t{k}" for k in range(1, 6)], [poles(1e5, 1e3, 3e8)] * 5)
        code, figures, error = self.run_main()
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("loop_cm.data: no such file", error)

    def test_a_garbled_line_fails(self):
        loop = poles(1e5, 1e3, 3e8)
        self.write_both([loop] * 5, [loop] * 4)
        self.edit_line("loop_cm.data", 7, lambda line: line.replace("e", "x", 1))
        code, figures, error = self.run_main()
        self.assertEqual((code, figures), (1, {}))
        self.assertIn("line 8: not a number", error)

    def test_a_short_row_or_a_missing_column_fails(self):
        loop = poles(1e5, 1e3, 3e8)
        self.write_both([loop] * 5, [loop] * 4)
        self.edit_line("loop_dm.data", 3, lambda line: " ".join(line.split()[:-1]))
        self.assertEqual(self.run_main()[0], 1)
        write(self.path / "loop_dm.data", [f"t{k}" for k in range(1, 5)], [loop] * 4)
        code, _, error = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("not t1 t2 t3 t4 t5", error)


if __name__ == "__main__":
    unittest.main()
