"""doc/figures/pole_fit.py on synthetic loops of known pole pair, and on files it must refuse."""

import cmath
import importlib.util
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "figures" / "pole_fit.py"

spec = importlib.util.spec_from_file_location("pole_fit", SCRIPT)
pole_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pole_fit)


def synthetic(k, w0_hz, q, per_decade=40, start=1e4, stop=3e9):
    """Frequencies and the loop K / (s (1 + s / (Q w0) + (s / w0)^2)) on ngspice's log grid."""
    count = int(round(math.log10(stop / start) * per_decade))
    frequencies = [start * 10 ** (n / per_decade) for n in range(count + 1)]
    loop = [pole_fit.model_loop(k, 2 * math.pi * w0_hz, q, 2j * math.pi * f) for f in frequencies]
    return frequencies, loop


def write(path, frequencies, loop, name="t"):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    lines = [f" frequency {name} {name}"]
    lines += [f" {f:.15e} {t.real:.15e} {t.imag:.15e}" for f, t in zip(frequencies, loop)]
    Path(path).write_text("\n".join(lines) + "\n")


class PoleFit(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="pole_fit_")
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *args):
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60)

    def test_a_known_pair_is_recovered(self):
        # pairs around the amplifier's, a well damped one and one peaking near the crossover
        for k, w0_hz, q in [(4.7e8, 255e6, 0.92), (6e8, 400e6, 0.6), (3e8, 150e6, 1.4)]:
            with self.subTest(w0_hz=w0_hz, q=q):
                frequencies, loop = synthetic(k, w0_hz, q)
                result = pole_fit.fit(frequencies, loop)
                self.assertAlmostEqual(result["w0_hz"] / w0_hz, 1.0, places=6)
                self.assertAlmostEqual(result["q"] / q, 1.0, places=6)
                self.assertAlmostEqual(result["k"] / k, 1.0, places=6)
                self.assertLess(result["worst_error"], 1e-6)

    def test_the_crossover_is_interpolated(self):
        # a bare integrator K / s crosses unity at K / (2 pi)
        frequencies = [1e4 * 10 ** (n / 40) for n in range(241)]
        loop = [2 * math.pi * 1e7 / (2j * math.pi * f) for f in frequencies]
        self.assertAlmostEqual(pole_fit.unity_hz(frequencies, loop) / 1e7, 1.0, places=9)

    def test_the_script_prints_the_pair_of_a_written_file(self):
        write(self.path / "loop.data", *synthetic(4.7e8, 255e6, 0.92))
        run = self.run_script(self.path / "loop.data", "t")
        self.assertEqual(run.returncode, 0, run.stderr)
        printed = dict(line.split()[1:] for line in run.stdout.splitlines() if line.startswith("result "))
        self.assertAlmostEqual(float(printed["w0_hz"]) / 255e6, 1.0, places=5)
        self.assertAlmostEqual(float(printed["q"]) / 0.92, 1.0, places=5)
        # the model's own phase margin: 90 deg less the pair's lag at the crossover
        x = float(printed["unity_hz"]) / 255e6
        lag = math.degrees(math.atan2(x / 0.92, 1 - x * x))
        self.assertAlmostEqual(float(printed["model_pm_deg"]), 90.0 - lag, places=3)

    def test_bad_files_fail_with_their_reason(self):
        frequencies, loop = synthetic(4.7e8, 255e6, 0.92)
        good = self.path / "good.data"
        write(good, frequencies, loop)
        lines = good.read_text().splitlines()
        cases = {
            "missing.data": (None, "no such file"),
            "empty.data": ("", "no 'frequency' header"),
            "unpaired.data": ("\n".join([" frequency t"] + [" ".join(line.split()[:2]) for line in lines[1:]]), "in pairs"),
            "short_line.data": ("\n".join(lines[:5] + [" ".join(lines[5].split()[:2])] + lines[6:]), "line 6: 2 fields, not 3"),
            "garbled.data": ("\n".join(lines[:7] + [lines[7].replace("e", "x", 1)] + lines[8:]), "line 8: not a number"),
            "not_finite.data": ("\n".join(lines[:9] + [" 1e5 nan 0"] + lines[10:]), "not finite"),
            "falling.data": ("\n".join(lines[:3] + [lines[4], lines[3]] + lines[5:]), "does not rise"),
            "few.data": ("\n".join(lines[:6]), "fewer than 10"),
        }
        for name, (text, words) in cases.items():
            with self.subTest(file=name):
                if text is not None:
                    (self.path / name).write_text(text + "\n")
                run = self.run_script(self.path / name)
                self.assertEqual(run.returncode, 1, run.stdout)
                self.assertIn(name, run.stderr)
                self.assertIn(words, run.stderr)
                self.assertEqual(run.stdout, "")

    def test_a_loop_without_a_pair_or_a_crossover_fails(self):
        # two real poles beyond the integrator, at 100 and 900 MHz: Q = sqrt(100 * 900) / 1000 = 0.3
        frequencies = [1e4 * 10 ** (n / 40) for n in range(241)]
        real = [4.7e8 / (2j * math.pi * f * (1 + 1j * f / 100e6) * (1 + 1j * f / 900e6)) for f in frequencies]
        write(self.path / "real.data", frequencies, real)
        run = self.run_script(self.path / "real.data")
        self.assertEqual(run.returncode, 1)
        self.assertIn("no complex pole pair fits the band: Q = 0.3, real poles at 1e+08 and 9e+08 Hz", run.stderr)

        # one real pole: the fitted a2 comes out zero, either sign, and no pair either way
        single = [4.7e8 / (2j * math.pi * f * (1 + 1j * f / 300e6)) for f in frequencies]
        write(self.path / "single.data", frequencies, single)
        run = self.run_script(self.path / "single.data")
        self.assertEqual(run.returncode, 1)
        self.assertIn("pole pair", run.stderr)

        below = [0.5 * t for t in synthetic(1.0, 255e6, 0.92)[1]]
        write(self.path / "below.data", frequencies, below)
        run = self.run_script(self.path / "below.data")
        self.assertEqual(run.returncode, 1)
        self.assertIn("never falls through unity", run.stderr)

    def test_an_absent_column_is_named(self):
        write(self.path / "loop.data", *synthetic(4.7e8, 255e6, 0.92))
        run = self.run_script(self.path / "loop.data", "t5")
        self.assertEqual(run.returncode, 1)
        self.assertIn("no column t5, only t", run.stderr)


if __name__ == "__main__":
    unittest.main()
