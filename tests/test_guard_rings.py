"""rules/guard_rings.py against the small cases drawn by tests/cases/guard_rings/make_cases.py."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "rules" / "guard_rings.py"
MAKE_CASES = ROOT / "tests" / "cases" / "guard_rings" / "make_cases.py"


class GuardRingCheck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="guard_rings_")
        cls.cases = Path(cls.folder.name)
        subprocess.run([sys.executable, str(MAKE_CASES), str(cls.cases)], check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def check(self, *names):
        paths = [str(self.cases / f"{name}.gds") for name in names]
        return subprocess.run(
            [sys.executable, str(CHECK), *paths], capture_output=True, text=True, timeout=120
        )

    def assert_result(self, result, code, *words):
        report = result.stdout + result.stderr
        self.assertEqual(result.returncode, code, report)
        for word in words:
            self.assertIn(word, result.stdout, report)

    # Passing rings

    def test_nmos_in_ptap_ring_passes(self):
        result = self.check("nmos_ptap_ring")
        summary = "guard-rings: 1 of 1 device guarded in 1 file"
        self.assert_result(result, 0, "guarded by a closed ptap ring", summary)

    def test_pmos_in_ntap_ring_passes(self):
        result = self.check("pmos_ntap_ring")
        self.assert_result(result, 0, "guarded by a closed ntap ring", "1 of 1 device guarded")

    def test_rings_in_placed_cells_pass(self):
        result = self.check("placed_twice")
        self.assert_result(result, 0, "2 of 2 devices guarded")

    # Broken or missing rings

    def test_nmos_without_ring_fails(self):
        result = self.check("nmos_bare")
        self.assert_result(result, 1, "no closed guard ring", "(1.000, 0.500) um", "0 of 1 device guarded")

    def test_gap_in_ring_activ_fails(self):
        result = self.check("nmos_activ_gap")
        self.assert_result(result, 1, "no closed guard ring", "open")

    def test_gap_in_ring_metal1_fails(self):
        result = self.check("nmos_metal_gap")
        self.assert_result(result, 1, "Metal1 over the ptap ring does not close")

    def test_side_without_contacts_fails(self):
        result = self.check("nmos_no_left_contact")
        self.assert_result(result, 1, "no contact on the left side")

    def test_pmos_in_ptap_ring_fails(self):
        result = self.check("pmos_ptap_ring")
        self.assert_result(result, 1, "no closed guard ring of ntap", "ptap")

    def test_one_of_two_devices_unguarded_fails(self):
        for name in ("two_guarded_first", "two_guarded_last"):
            with self.subTest(name=name):
                result = self.check(name)
                self.assert_result(result, 1, "no closed guard ring", "1 of 2 devices guarded")
                self.assertEqual(result.stdout.count("FAIL"), 1, result.stdout)

    def test_one_bad_file_fails_the_run(self):
        result = self.check("nmos_ptap_ring", "nmos_bare")
        self.assert_result(result, 1, "1 of 2 devices guarded in 2 files")

    # Files that cannot be checked

    def test_missing_file_fails(self):
        result = self.check("no_such_case")
        self.assert_result(result, 1, "no_such_case.gds: ERROR no such file")

    def test_garbage_file_fails(self):
        result = self.check("garbage")
        self.assert_result(result, 1, "garbage.gds: ERROR cannot read")

    def test_empty_library_fails(self):
        result = self.check("empty_library")
        self.assert_result(result, 1, "no top cell")

    def test_file_without_device_fails(self):
        result = self.check("ring_only")
        self.assert_result(result, 1, "no MOS device", "nothing to check")

    def test_no_arguments_is_a_usage_error(self):
        result = subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True)
        self.assertEqual(result.returncode, 2, result.stderr)
        self.assertIn("usage", result.stderr)


if __name__ == "__main__":
    unittest.main()
