"""Tests of scripts/netlist_to_spice.py on small netlists in tests/cases."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "netlist_to_spice.py")
CASES = os.path.join(ROOT, "tests", "cases")
KIT = os.path.join(CASES, "netlist_kit.spice")


def run(netlist, kit=KIT, extracted=None):
    with tempfile.TemporaryDirectory() as folder:
        out = os.path.join(folder, "out.spice")
        command = [sys.executable, SCRIPT, netlist, out, "--cells", kit]
        if extracted:
            command += ["--extracted", extracted]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text = None
        if os.path.exists(out):
            with open(out) as handle:
                text = handle.read()
    return result, text


class KnownAnswer(unittest.TestCase):
    def test_small_netlist(self):
        result, text = run("tests/cases/netlist_small.v")
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(os.path.join(CASES, "netlist_small.spice")) as handle:
            self.assertEqual(text, handle.read())

    def test_first_line_names_the_script(self):
        result, text = run("tests/cases/netlist_small.v")
        self.assertTrue(text.splitlines()[0].startswith("* small: typed out by scripts/netlist_to_spice.py"))

    def test_supplies_follow_the_ports(self):
        result, text = run("tests/cases/netlist_small.v")
        header = text.splitlines()[1].split()
        self.assertEqual(header[-2:], ["VDD", "VSS"])
        self.assertEqual(header[2:6], ["CLK", "RST_N", "A0", "A1"])


class Extracted(unittest.TestCase):
    """Every kit cell placed must be listed in the configuration with parasitics."""

    def test_all_listed(self):
        result, text = run("tests/cases/netlist_small.v", extracted="tests/cases/netlist_extracted.toml")
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(os.path.join(CASES, "netlist_small.spice")) as handle:
            self.assertEqual(text, handle.read())

    def test_unlisted_and_plain_cells_named(self):
        result, text = run("tests/cases/netlist_small.v", extracted="tests/cases/netlist_extracted_short.toml")
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(text)
        self.assertIn("sky130_fd_sc_hd__conb_1, sky130_fd_sc_hd__inv_1 not listed", result.stderr)

    def test_garbled_configuration(self):
        result, text = run("tests/cases/netlist_small.v", extracted="tests/cases/netlist_extracted_garbled.toml")
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(text)
        self.assertIn("is not TOML", result.stderr)

    def test_missing_configuration(self):
        result, text = run("tests/cases/netlist_small.v", extracted="tests/cases/netlist_absent.toml")
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(text)
        self.assertIn("cannot read configuration", result.stderr)


class Refusals(unittest.TestCase):
    def assertRefused(self, case, words, kit=KIT):
        result, text = run(os.path.join("tests", "cases", case), kit)
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(text, "nothing may be written after a refusal")
        self.assertIn(words, result.stderr)

    def test_unknown_cell(self):
        self.assertRefused("netlist_unknown_cell.v", "nand7_1, which the kit's SPICE does not have")

    def test_cell_outside_the_kit(self):
        self.assertRefused("netlist_foreign_cell.v", "not a sky130_fd_sc_hd cell")

    def test_open_pin(self):
        self.assertRefused("netlist_open_pin.v", "pin B is unconnected")

    def test_assign_with_logic(self):
        self.assertRefused("netlist_expression.v", "cannot be resolved")

    def test_output_joined_to_input(self):
        self.assertRefused("netlist_shorted_ports.v", "are one net")

    def test_garbled_netlist(self):
        self.assertRefused("netlist_garbled.v", "ends early")

    def test_missing_netlist(self):
        self.assertRefused("netlist_absent.v", "cannot read netlist")

    def test_missing_kit_cells(self):
        self.assertRefused("netlist_small.v", "cannot read kit cells", kit=os.path.join(CASES, "netlist_absent.spice"))


if __name__ == "__main__":
    unittest.main()
