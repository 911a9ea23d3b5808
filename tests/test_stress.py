"""Tests of scripts/stress.py on the cases that tests/cases/stress_cases.py writes."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = None
SCRIPT = os.path.join(ROOT, "scripts", "stress.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import stress  # noqa: E402


def setUpModule():
    # The cases are written afresh by their generator, so no curve file is kept in the tree.
    global CASES, FOLDER
    FOLDER = tempfile.TemporaryDirectory()
    CASES = FOLDER.name
    subprocess.run([sys.executable, os.path.join(ROOT, "tests", "cases", "stress_cases.py"), CASES],
                   check=True)


def tearDownModule():
    FOLDER.cleanup()


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)


def figures(case):
    result = run(os.path.join(CASES, case))
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.split()
        if equals != "=":
            raise AssertionError(line)
        values[name] = float(value)
    return values


class KnownStress(unittest.TestCase):
    # XLOW sees 2.2 V in one pulse and 2.1 V in the other, 2.6 V between two samples, 2.2 V
    # at a sample inside a pulse, and 1.9 V settled at the last sample. A bench cell at 5 V
    # is left out.

    def test_peak_in_first_pulse(self):
        values = figures("stress_peak_first")
        self.assertAlmostEqual(values["stress_write"], 2.2, places=3)
        self.assertAlmostEqual(values["stress_idle"], 1.9, places=3)

    def test_peak_in_second_pulse(self):
        values = figures("stress_peak_second")
        self.assertAlmostEqual(values["stress_write"], 2.2, places=3)
        self.assertAlmostEqual(values["stress_idle"], 1.9, places=3)

    def test_binary_raw_file(self):
        values = figures("stress_binary")
        self.assertAlmostEqual(values["stress_write"], 2.2, places=3)
        self.assertAlmostEqual(values["stress_idle"], 1.9, places=3)

    def test_flattened_names(self):
        subckts, top = stress.read_netlist(os.path.join(CASES, "stress_peak_first", "run.sp"))
        devices = dict(stress.flatten(subckts, top))
        self.assertEqual(devices["xpair.xlow"], ["xpair.mid", "a", "0", "0"])
        self.assertEqual(devices["xpair.xp"], ["b", "a", "vdd", "vdd"])
        self.assertNotIn("xbuf.xbig", devices)


class BadInput(unittest.TestCase):

    def assertFails(self, folder):
        result = run(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("stress_", result.stdout)

    def test_missing_node_fails(self):
        self.assertFails(os.path.join(CASES, "stress_missing_node"))

    def test_truncated_raw_fails(self):
        self.assertFails(os.path.join(CASES, "stress_garbled"))

    def test_no_pulse_fails(self):
        self.assertFails(os.path.join(CASES, "stress_no_pulse"))

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertFails(folder)


if __name__ == "__main__":
    unittest.main()
