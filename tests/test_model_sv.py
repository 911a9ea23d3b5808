"""Tests of the macro model and its read-access bench in Icarus."""

import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SOURCES = [os.path.join(ROOT, path) for path in (
    "model/read_access_tb.sv", "model/enabis_macro_model.sv", "model/enabis_array_model.sv",
    "rtl/enabis_sequencer.sv")]
PROBE = os.path.join(CASES, "model_probe.sv")
FIGURES = ("model_access", "model_split", "model_vwal", "model_reads_right")
NORMAL = ("+tclk_ns=1.6", "+rng=0")
LOW = ("+tclk_ns=5.2", "+rng=1")
TIMEOUT = 60


def tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise AssertionError(f"{' and '.join(missing)} not found, so the model cannot be run")


def build(folder, case, probe=False):
    """Compiles the bench with a case file as its enabis_fit.svh (no include at all when case is None)."""
    tools()
    if case is not None:
        shutil.copy(os.path.join(CASES, case + ".svh"), os.path.join(folder, "enabis_fit.svh"))
    command = ["iverilog", "-g2012", "-I", folder, "-o", os.path.join(folder, "bench.vvp")] + SOURCES
    if probe:
        command.append(PROBE)
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)


def simulate(folder, plusargs):
    return subprocess.run(["vvp", "-n", os.path.join(folder, "bench.vvp")] + list(plusargs), cwd=folder,
                          capture_output=True, text=True, timeout=TIMEOUT)


def figures(text):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise AssertionError(f"{name} printed {len(found)} times:\n{text}")
        values[name] = float(found[0])
    return values


def read_case(case, plusargs, probe=False):
    """Runs a case that must pass and returns its figures and its output."""
    with tempfile.TemporaryDirectory() as folder:
        compiled = build(folder, case, probe)
        if compiled.returncode != 0:
            raise AssertionError(f"{case} does not compile:\n{compiled.stderr}")
        result = simulate(folder, plusargs)
    if result.returncode != 0:
        raise AssertionError(f"{case} {' '.join(plusargs)} failed:\n{result.stdout}{result.stderr}")
    return figures(result.stdout), result.stdout


def failed_run(case, plusargs):
    """Runs a case that must compile and then fail, and returns its output."""
    with tempfile.TemporaryDirectory() as folder:
        compiled = build(folder, case)
        if compiled.returncode != 0:
            raise AssertionError(f"{case} does not compile:\n{compiled.stderr}")
        result = simulate(folder, plusargs)
    return result


def probe_access(text):
    """Wordline rise to Q change of the read of row 5 (Q goes to ffff) and of row 10 (Q goes to 0000)."""
    changes = dict(re.findall(r"^probe_q (\S+) (\S+)$", text, re.M))
    return float(changes["ffff"]), float(changes["0000"])


class KnownAnswer(unittest.TestCase):
    # 10 (1.8 - 0.8)^2 = 10 uA into 100 fF gives 0.1 mV/ps, so 1 ps of access is 0.1 mV of split.
    # V_inj = 0.05 - 0.02 x 1.8 = 0.014 V.

    def test_normal_range(self):
        # WLE and PCH_N rise at e2 and SAE at e3, one 1.6 ns clock later: wordline up at e2 + 0.3,
        # precharge released at e2 + 0.2, firing at e2 + 2.1, so 1.8 ns of discharge.
        # split = 10 uA x 1.8 ns / 100 fF = 180 mV
        # access = 1.8 + 0.2 + 0.1 ln(1 / 0.18) = 2.171480 ns
        # WAL = 0.014 - 1.8 x 0.12 = -0.202 V
        values, _ = read_case("model_known", NORMAL)
        self.assertAlmostEqual(values["model_access"], 1.8 + 0.2 + 0.1 * math.log(1 / 0.18), delta=0.001)
        self.assertAlmostEqual(values["model_access"], 2.171480, delta=0.001)
        self.assertAlmostEqual(values["model_split"], 180.0, delta=0.1)
        self.assertAlmostEqual(values["model_vwal"], -0.202, delta=1e-6)
        self.assertEqual(values["model_reads_right"], 2)

    def test_low_range(self):
        # WLE and PCH_N rise at e1 and SAE at e2, one 5.2 ns clock later: firing at e1 + 5.7, wordline
        # up at e1 + 0.3, so 5.4 ns of discharge.
        # split = 10 uA x 5.4 ns / 100 fF = 540 mV
        # access = 5.4 + 0.2 + 0.1 ln(1 / 0.54) = 5.661619 ns
        # WAL = 0.014 - 1.8 x (0.12 + 0.2) = -0.562 V
        values, _ = read_case("model_known", LOW)
        self.assertAlmostEqual(values["model_access"], 5.4 + 0.2 + 0.1 * math.log(1 / 0.54), delta=0.001)
        self.assertAlmostEqual(values["model_access"], 5.661619, delta=0.001)
        self.assertAlmostEqual(values["model_split"], 540.0, delta=0.1)
        self.assertAlmostEqual(values["model_vwal"], -0.562, delta=1e-6)
        self.assertEqual(values["model_reads_right"], 2)


class WorstOfTwoLaws(unittest.TestCase):
    # slow law: 0.5 + 0.15 ln(1 / 0.18) = 0.757220 ns, so 1.8 + 0.757220 = 2.557220 ns
    # fast law: 0.2 + 0.1 ln(1 / 0.18) = 0.371480 ns, so 2.171480 ns
    # The probe tells the reads apart: row 5 reads ones (Q rises), row 10 reads zeros (Q falls).

    def test_rise_slower(self):
        values, text = read_case("model_rise_slow", NORMAL, probe=True)
        self.assertAlmostEqual(values["model_access"], 2.557220, delta=0.001)
        rise, fall = probe_access(text)
        self.assertAlmostEqual(rise, 2.557220, delta=0.001)
        self.assertAlmostEqual(fall, 2.171480, delta=0.001)

    def test_fall_slower(self):
        values, text = read_case("model_fall_slow", NORMAL, probe=True)
        self.assertAlmostEqual(values["model_access"], 2.557220, delta=0.001)
        rise, fall = probe_access(text)
        self.assertAlmostEqual(rise, 2.171480, delta=0.001)
        self.assertAlmostEqual(fall, 2.557220, delta=0.001)

    def test_fall_slower_in_low_range(self):
        # slow law at 540 mV: 0.5 + 0.15 ln(1 / 0.54) = 0.592428 ns, so 5.992428 ns
        values, text = read_case("model_fall_slow", LOW, probe=True)
        self.assertAlmostEqual(values["model_access"], 5.992428, delta=0.001)
        rise, fall = probe_access(text)
        self.assertAlmostEqual(rise, 5.661619, delta=0.001)
        self.assertAlmostEqual(fall, 5.992428, delta=0.001)


class FailedAccess(unittest.TestCase):

    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertNotRegex(result.stdout, r"(?m)^model_access =")
        self.assertIn(message, result.stdout + result.stderr)

    def test_split_below_resolve(self):
        # 180 mV in N misses the 200 mV the latch needs, 540 mV in L makes it
        self.assertFails(failed_run("model_resolve_high", NORMAL), "read of row 5: Q0 went to x")
        values, _ = read_case("model_resolve_high", LOW)
        self.assertAlmostEqual(values["model_split"], 540.0, delta=0.1)

    def test_shallow_wal(self):
        # the -0.25 V floor is below the -0.202 V pump of N and above the -0.562 V of L
        self.assertFails(failed_run("model_shallow_wal", NORMAL), "read of row 5: Q0 went to x")
        values, _ = read_case("model_shallow_wal", LOW)
        self.assertAlmostEqual(values["model_vwal"], -0.562, delta=1e-6)

    def test_no_write_margin(self):
        self.assertFails(failed_run("model_no_write_margin", NORMAL), "read of row 5: Q0 went to x")

    def test_no_read_margin(self):
        self.assertFails(failed_run("model_no_snm", LOW), "read of row 5: Q0 went to x")

    def test_supply_below_read_threshold(self):
        self.assertFails(failed_run("model_below_threshold", NORMAL), "read of row 5: Q0 went to x")

    def test_latch_after_the_window(self):
        # Q of row 5 would change 20.2 ns after SAE, after the read of row 10 has started
        self.assertFails(failed_run("model_slow_latch", NORMAL), "read of row 5: Q0 did not change")

    def test_zero_bitline_capacitance(self):
        self.assertFails(failed_run("model_zero_bitline", NORMAL), "C_BL_FF = 0 fF")


class BadInput(unittest.TestCase):

    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertNotRegex(result.stdout, r"(?m)^model_access =")
        self.assertIn(message, result.stdout + result.stderr)

    def test_missing_include(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertFails(build(folder, None), "enabis_fit.svh")

    def test_missing_parameter(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertFails(build(folder, "model_missing_parameter"), "C_BL_FF")

    def test_garbled_parameter(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertFails(build(folder, "model_garbled"), "error")

    def test_missing_clock(self):
        self.assertFails(failed_run("model_known", ["+rng=0"]), "missing +tclk_ns")

    def test_missing_range(self):
        self.assertFails(failed_run("model_known", ["+tclk_ns=1.6"]), "missing +rng")

    def test_garbled_clock(self):
        self.assertFails(failed_run("model_known", ["+tclk_ns=fast", "+rng=0"]), "is not a clock period")

    def test_garbled_range(self):
        self.assertFails(failed_run("model_known", ["+tclk_ns=1.6", "+rng=2"]), "is neither 0 nor 1")


if __name__ == "__main__":
    unittest.main()
