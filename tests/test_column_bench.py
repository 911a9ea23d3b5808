"""Tests of the column bench's VWAL measurement on waveforms of known error."""

import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "column.sp")
ACCESSES = (2, 8, 14, 20, 26)

# Stand-ins for the column's probed nets. A cell's DN rises at flip_up and falls at flip_down
# (in clock periods), and DNB is its complement. A low bitline returns 0.3 period after PRE falls.
NETLIST = """
VDD vdd 0 {vsup}

.subckt cell_nodes ref flip_up=100 flip_down=110
VDN dn ref pwl(0 0 {flip_up*tclk} 0 {flip_up*tclk+tedge} {vsup}
+ {flip_down*tclk} {vsup} {flip_down*tclk+tedge} 0)
VDNB dnb ref pwl(0 {vsup} {flip_up*tclk} {vsup} {flip_up*tclk+tedge} 0
+ {flip_down*tclk} 0 {flip_down*tclk+tedge} {vsup})
.ends

.subckt column_nodes ref
xcell0 ref cell_nodes flip_up=12 flip_down=24
xcell7 ref cell_nodes
xcell15 ref cell_nodes flip_up={row15_up} flip_down=30
.ends

xcol 0 column_nodes
"""


def pulse(name, node, accesses, begin, end, low=0, high="{vsup}"):
    """A PWL source at low that sits at high from access+begin to access+end periods."""
    points = [f"0 {low}"]
    for access in accesses:
        points.append(f"{{({access}+{begin})*tclk}} {low} {{({access}+{begin})*tclk+tedge}} {high}")
        points.append(f"{{({access}+{end})*tclk}} {high} {{({access}+{end})*tclk+tedge}} {low}")
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def bench_parts():
    """Parameter lines and the control block of the column bench, as committed."""
    with open(DECK) as handle:
        text = handle.read()
    params = [line for line in text.splitlines() if line.startswith((".param", ".csparam"))]
    control = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    if not params or not control:
        raise AssertionError("column.sp has no parameters or no control block")
    return params, control.group(0)


def wal_source(setting, extra=()):
    """WAL at setting x VDD from p1.5 to p4.5 of every write and at ground otherwise.

    Each extra entry (start, level, length) holds WAL at level x VDD over that many periods."""
    def level(at):
        for begin, value, length in extra:
            if begin <= at < begin + length:
                return value
        if any(access + 1.5 <= at < access + 4.5 for access in ACCESSES):
            return setting
        return 0.0

    steps = sorted({access + offset for access in ACCESSES for offset in (1.5, 4.5)}
                   | {edge for begin, _, length in extra for edge in (begin, begin + length)})
    points = ["0 0"]
    for at in steps:
        points.append(f"{{{at}*tclk}} {{{level(at - 0.01)}*vsup}} "
                      f"{{{at}*tclk+tedge}} {{{level(at)}*vsup}}")
    return "VWAL wal 0 pwl(" + " ".join(points) + ")"


def run(rng=0, setting=-0.10, extra=(), row15_up=18, wl15=(2, 14, 26)):
    """Output and exit code of the bench's measurement on the stand-in waveforms."""
    params, control = bench_parts()
    lines = ["* column bench measurement test",
             f".param vdd=1.8 vddl=1.4 rng={rng} row15_up={row15_up}"]
    lines += params
    lines.append(NETLIST)
    lines.append(pulse("VPRE", "pre", ACCESSES, 1, 4))
    lines.append(pulse("VWL0", "wl0", (2, 8, 20), 2, 5))
    lines.append(pulse("VWL15", "wl15", wl15, 2, 5))
    lines.append(pulse("VBL", "bl", (2, 20, 26), 0, 4.3, low="{vsup}", high=0))
    lines.append(pulse("VBLB", "blb", (8, 14), 0, 4.3, low="{vsup}", high=0))
    lines.append(wal_source(setting, extra))
    lines.append(".tran 20p {35*tclk}")
    lines.append(control)
    lines.append(".end")
    folder = tempfile.mkdtemp()
    try:
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=120)
    finally:
        shutil.rmtree(folder)
    return result


def error_of(result):
    found = re.findall(r"^vwal_error = (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        raise AssertionError(f"exit {result.returncode}\n{result.stdout}\n{result.stderr}")
    return float(found[0])


class KnownError(unittest.TestCase):

    def test_flat_at_setting(self):
        self.assertAlmostEqual(error_of(run()), 0.0, places=4)

    def test_dip_inside_window(self):
        # 0.04 VDD deeper for half a period in row 0's second write, while its wordline is high
        self.assertAlmostEqual(error_of(run(extra=[(23.0, -0.14, 0.5)])), 0.04, places=4)

    def test_dip_before_bitline_returns(self):
        # PRE has fallen at p4 but the low bitline returns 0.3 period later
        self.assertAlmostEqual(error_of(run(extra=[(24.1, -0.14, 0.1)])), 0.04, places=4)

    def test_overshoot_in_row_15(self):
        self.assertAlmostEqual(error_of(run(extra=[(17.0, -0.07, 0.5)])), 0.03, places=4)

    def test_wrong_sign(self):
        self.assertAlmostEqual(error_of(run(setting=0.10)), 0.20, places=4)

    def test_low_range_setting(self):
        self.assertAlmostEqual(error_of(run(rng=1, setting=-0.30)), 0.0, places=4)
        self.assertAlmostEqual(error_of(run(rng=1, setting=-0.30, extra=[(11.0, -0.32, 0.5)])),
                               0.02, places=4)

    def test_outside_window_ignored(self):
        # before the wordline rises, after the bitline has returned, and in the initial write
        extra = [(8 + 1.6, -0.25, 0.2), (8 + 4.35, -0.25, 0.1), (2 + 3.0, -0.25, 0.5)]
        self.assertAlmostEqual(error_of(run(extra=extra)), 0.0, places=4)


class BrokenRuns(unittest.TestCase):

    def check_fails(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("vwal_error", result.stdout)

    def test_write_not_landed(self):
        self.check_fails(run(row15_up=100))

    def test_wordline_missing(self):
        self.check_fails(run(wl15=(2, 26)))


if __name__ == "__main__":
    unittest.main()
