"""Tests of the energy split on a deck of resistive loads with a known current each."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "energy_split.py")
CASE = os.path.join(ROOT, "tests", "cases", "energy_split")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import energy_split  # noqa: E402

# 1.8 V across each load for 1 ns, times 1.8 V
EXPECTED = {
    "precharge bitline devices": 1.8 / 1001 * 1e-9 * 1.8e12,
    "precharge buffers and dummy": 1.8 / 2001 * 1e-9 * 1.8e12,
    "write drivers": 1.8 / 3000 * 1e-9 * 1.8e12,
    "line buffer wle": 1.8 / 2000 * 1e-9 * 1.8e12,
    "sequencer logic": 1.8 / 4000 * 1e-9 * 1.8e12,
}


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


class EnergySplit(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()
        self.run_folder = os.path.join(self.work, "run")
        shutil.copytree(CASE, self.run_folder)

    def tearDown(self):
        shutil.rmtree(self.work)

    def split(self):
        return subprocess.run([sys.executable, SCRIPT, self.run_folder, "--out", os.path.join(self.work, "out")],
                              capture_output=True, text=True)

    def edit(self, name, old, new):
        path = os.path.join(self.run_folder, name)
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    def test_known_split(self):
        result = self.split()
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        for part, energy in EXPECTED.items():
            self.assertAlmostEqual(values["energy_" + energy_split.slug(part)], energy, delta=0.01 * energy, msg=part)

    def test_meters_add_up_to_the_total(self):
        result = self.split()
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertAlmostEqual(values["energy_total"], sum(EXPECTED.values()), delta=0.01)
        self.assertAlmostEqual(values["energy_metered"], values["energy_total"], delta=0.005)

    def test_product_netlist_untouched(self):
        self.assertEqual(self.split().returncode, 0)
        with open(os.path.join(self.run_folder, "cells.spice")) as handle:
            self.assertNotIn("meter", handle.read().lower())
        with open(os.path.join(self.work, "out", "split_cells.spice")) as handle:
            self.assertIn("Vmeter_precharge_bitline_devices", handle.read())

    def test_deck_without_energy_measure_fails(self):
        self.edit("run.sp", "meas tran q_total integ i(vdd)", "meas tran q_other integ i(vdd)")
        result = self.split()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no energy measure", result.stderr)

    def test_unterminated_subcircuit_fails(self):
        self.edit("cells.spice", "R1 VDD VSS 3k\n.ends", "R1 VDD VSS 3k\n")
        result = self.split()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("inside .subckt", result.stderr)

    def test_garbled_device_fails(self):
        self.edit("cells.spice", "R1 VDD VSS 3k", "R1 VDD VSS threek")
        result = self.split()
        self.assertNotEqual(result.returncode, 0)

    def test_missing_run_fails(self):
        os.remove(os.path.join(self.run_folder, "run.sp"))
        result = self.split()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no run.sp", result.stderr)

    def test_missing_settings_fail(self):
        os.remove(os.path.join(self.run_folder, ".spiceinit"))
        result = self.split()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no .spiceinit", result.stderr)

    def test_garbled_value_fails(self):
        meters = [("write drivers", "v.x1.vmeter_write_drivers")]
        with self.assertRaises(energy_split.SplitError):
            energy_split.parse_output("meter 0 1.0e-12x\nwrite_energy = 1.0\nsupply 1.8\n", meters)
        with self.assertRaises(energy_split.SplitError):
            energy_split.parse_output("write_energy = 1.0\nsupply 1.8\n", meters)


if __name__ == "__main__":
    unittest.main()
