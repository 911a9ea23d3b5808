"""Tests of scripts/snm.py on the butterflies that tests/cases/snm_cases.py writes."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = None
SCRIPT = os.path.join(ROOT, "scripts", "snm.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import snm  # noqa: E402


def setUpModule():
    # The cases are written afresh by their generator, so no curve file is kept in the tree.
    global CASES, FOLDER
    FOLDER = tempfile.TemporaryDirectory()
    CASES = FOLDER.name
    subprocess.run([sys.executable, os.path.join(ROOT, "tests", "cases", "snm_cases.py"), CASES],
                   check=True)


def tearDownModule():
    FOLDER.cleanup()


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)


def margin_mv(case):
    result = run(os.path.join(CASES, case))
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    name, equals, value = result.stdout.split()
    if (name, equals) != ("read_snm", "="):
        raise AssertionError(result.stdout)
    return float(value)


class KnownButterflies(unittest.TestCase):
    # Step inverters with 10 mV wide edges at 1.3 V. The square of a lobe is bounded by one
    # trip point and one rail, so the answer is the smaller lobe less about half an edge.

    def test_upper_lobe_is_the_smaller(self):
        # lobes min(0.50, 1.30 - 0.70) = 0.50 V and min(0.80, 0.70) = 0.70 V
        self.assertAlmostEqual(margin_mv("snm_upper_lobe"), 495.0, delta=5.0)

    def test_lower_lobe_is_the_smaller(self):
        # lobes min(0.75, 0.85) = 0.75 V and min(0.55, 0.45) = 0.45 V
        self.assertAlmostEqual(margin_mv("snm_lower_lobe"), 445.0, delta=5.0)

    def test_function_matches_script(self):
        folder = os.path.join(CASES, "snm_lower_lobe")
        curve_a = snm.read_curve(os.path.join(folder, "snm_a.dat"), forced=0)
        curve_b = snm.read_curve(os.path.join(folder, "snm_b.dat"), forced=1)
        value = snm.static_noise_margin(curve_a, curve_b) * 1000.0
        self.assertAlmostEqual(value, margin_mv("snm_lower_lobe"), delta=0.01)

    def test_one_stable_state_has_no_margin(self):
        self.assertEqual(margin_mv("snm_one_state"), 0.0)


class BadInput(unittest.TestCase):

    def test_garbled_value_fails(self):
        result = run(os.path.join(CASES, "snm_garbled"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("read_snm", result.stdout)

    def test_swapped_curves_fail(self):
        result = run(os.path.join(CASES, "snm_swapped"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("read_snm", result.stdout)

    def test_truncated_curve_fails(self):
        result = run(os.path.join(CASES, "snm_short"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("read_snm", result.stdout)

    def test_missing_curves_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("read_snm", result.stdout)

    def test_no_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                                env=environment)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
