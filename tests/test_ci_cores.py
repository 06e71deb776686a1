"""The core count that CI prints is the cores the run may use, not the machine's."""

import os
import subprocess
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / ".ci" / "usable-cores"


def usable(cores, omp_threads="1"):
    env = dict(os.environ, OMP_NUM_THREADS=omp_threads)
    result = subprocess.run(["taskset", "-c", cores, str(SCRIPT)], env=env, capture_output=True, text=True, check=True)
    return int(result.stdout)


class UsableCores(unittest.TestCase):
    def test_follows_the_affinity_mask(self):
        self.assertEqual(usable("0"), 1)
        if os.cpu_count() >= 2:
            self.assertEqual(usable("0,1"), 2)

    def test_ignores_omp_num_threads(self):
        if os.cpu_count() >= 2:
            self.assertEqual(usable("0,1", omp_threads="1"), 2)
            self.assertEqual(usable("0", omp_threads="4"), 1)


if __name__ == "__main__":
    unittest.main()
