"""The read_access deck's edge, wordline-lead and split measures, run in ngspice on drawn waveforms."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from scripts import make_benches  # noqa: E402

PERIOD_NS = 10.0
SUPPLY = 1.8
SAMPLE = 1          # e0 is edge 1, at 15 ns; the clock crosses half of VDD 0.05 ns after each edge
STOP_NS = 80.0


def edge_ns(offset):
    return make_benches.edge(SAMPLE + offset) * PERIOD_NS


def step(name, node, changes, start):
    """A PWL source from level start, each change (time of the ramp's start, level) 0.1 ns long."""
    points = [f"0 {start}"]
    level = start
    for at, value in changes:
        points.append(f"{at:.4f}n {level}")
        points.append(f"{at + 0.1:.4f}n {value}")
        level = value
    return f"V{name} {node} 0 pwl({' '.join(points)})"


# L read: every line's delay after its edge, in ns (the ramp's 50 % point against the clock's)
L_READ = {"ready": [(0, 1.0, 0), (5, 1.5, SUPPLY)], "wle": [(1, 2.0, SUPPLY), (3, 1.0, 0)],
          "pch_n": [(1, 2.5, SUPPLY), (5, 1.0, 0)], "sae": [(2, 3.0, SUPPLY), (4, 1.2, 0)]}


def deck(lines, row=5, wordline_ns=4.0, split_mv=100.0, weak_column=7, weak_mv=60.0, pulled="blb", word=None,
         write=False):
    """A stub macro whose nodes carry the given edges, and the deck's measures of one L read.

    A cell reading 1 pulls BLB, one reading 0 pulls BL; word is the word the measures expect.
    """
    if word is None:
        word = 0xFFFF if pulled == "blb" else 0
    inner = []
    for line in make_benches.SEQUENCER_LINES + ["d_q0", "d_q15"]:
        changes = [(edge_ns(offset) + delay, level) for offset, delay, level in lines.get(line, [])]
        inner.append(step(line, line, changes, 0))
    inner.append(step(f"wl{row}", f"wl{row}", [(edge_ns(1) + wordline_ns, SUPPLY)], 0))
    for bit in range(16):
        drop = (weak_mv if bit == weak_column else split_mv) / 1000
        low = step(f"{pulled}{bit}", f"{pulled}{bit}", [(edge_ns(1) + 6.0, SUPPLY - drop)], SUPPLY)
        other = "bl" if pulled == "blb" else "blb"
        inner += [low, f"V{other}{bit} {other}{bit} 0 {SUPPLY}"]
    ready = [(edge_ns(offset) + delay, level) for offset, delay, level in lines.get("ready", [])]
    accesses = [(SAMPLE, write, row, word)]
    control = ["run", "let half = supply/2"] + make_benches.sequencer_edges(accesses)
    if not write:
        control += make_benches.read_windows(accesses)
    text = ["* read edge measures on drawn waveforms",
            f".csparam period={PERIOD_NS}e-9", f".csparam supply={SUPPLY}", ".csparam lrange=1",
            f"VCLK clk 0 pulse(0 {SUPPLY} 5n 100p 100p 4.9n {PERIOD_NS}n)",
            step("ready", "ready", ready, SUPPLY),
            ".subckt stub"] + inner + [".ends stub", "XMACRO stub",
            f".tran 50p {STOP_NS}n 0 50p", ".control"] + control + [".endc", ".end", ""]
    return "\n".join(text)


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "edges.sp")
        with open(path, "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            figures[words[0]] = float(words[2])
    return result, figures


class KnownAnswers(unittest.TestCase):
    def test_latest_edge_lead_and_split(self):
        result, figures = run(deck(L_READ))
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        # the latest edge is SAE's rise, 3.0 ns after e2
        self.assertAlmostEqual(figures["edge_latest"], 3.0, delta=0.02)
        self.assertAlmostEqual(figures["edge_share"], 0.3, delta=0.002)
        # wordline 4 ns after e1, SAE 3 ns after e2: 9 ns ahead
        self.assertAlmostEqual(figures["wordline_lead"], 9.0, delta=0.02)
        self.assertAlmostEqual(figures["split_min"], 60.0, delta=0.5)

    def test_every_edge_echoed(self):
        result, _ = run(deck(L_READ))
        self.assertIn("edge read_l row 5 wle rise e1: 2 ns", result.stdout)
        self.assertIn("edge read_l row 5 pch_n fall e5: 1 ns", result.stdout)

    def test_reading_zeros_takes_the_split_the_other_way(self):
        result, figures = run(deck(L_READ, row=10, pulled="bl", weak_column=3, weak_mv=40.0))
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertAlmostEqual(figures["split_min"], 40.0, delta=0.5)

    def test_split_of_the_wrong_sign_is_the_smallest(self):
        # row 5 holds 1s, so a BL pulled down reads as a negative split
        result, figures = run(deck(L_READ, pulled="bl", word=0xFFFF))
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertAlmostEqual(figures["split_min"], -100.0, delta=0.5)

    def test_late_line_sets_the_latest_edge(self):
        late = dict(L_READ, pch_n=[(1, 7.5, SUPPLY), (5, 1.0, 0)])
        result, figures = run(deck(late))
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertAlmostEqual(figures["edge_latest"], 7.5, delta=0.02)
        self.assertAlmostEqual(figures["edge_share"], 0.75, delta=0.002)


# write of 0xFFFF after reset: both data bits rise at e0
WRITE = {"ready": [(0, 1.0, 0), (5, 1.5, SUPPLY)], "pch_n": [(0, 1.4, SUPPLY), (4, 1.6, 0)],
         "wde": [(0, 1.7, SUPPLY), (4, 1.4, 0)], "pre": [(1, 1.4, SUPPLY), (4, 1.3, 0)],
         "boost": [(1, 1.5, SUPPLY), (4, 1.3, 0)], "wle": [(2, 1.3, SUPPLY), (5, 1.3, 0)],
         "d_q0": [(0, 0.9, SUPPLY)], "d_q15": [(0, 1.1, SUPPLY)]}


class Write(unittest.TestCase):
    def test_write_edges(self):
        result, figures = run(deck(WRITE, write=True))
        self.assertEqual(result.returncode, 0, result.stdout[-2000:])
        self.assertAlmostEqual(figures["edge_latest"], 1.7, delta=0.02)
        self.assertIn("edge write row 5 d_q15 rise e0: 1.1 ns", result.stdout)
        self.assertNotIn("wordline_lead", figures)

    def test_data_bit_that_does_not_move_fails(self):
        result, figures = run(deck(dict(WRITE, d_q15=[]), write=True))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("d_q15 did not rise after e0 of the write of row 5", result.stdout)


class Refusals(unittest.TestCase):
    def test_swapped_edge_fails(self):
        # WLE falls at e1 and rises at e3, the wrong way round
        swapped = dict(L_READ, wle=[(1, 2.0, 0), (3, 1.0, SUPPLY)])
        swapped["wle"] = [(0, 0.5, SUPPLY), (1, 2.0, 0), (3, 1.0, SUPPLY)]
        result, figures = run(deck(swapped))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("wle did not rise after e1", result.stdout)
        self.assertNotIn("edge_latest", figures)

    def test_missing_sae_fails(self):
        result, figures = run(deck(dict(L_READ, sae=[])))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("sae did not rise after e2", result.stdout)

    def test_missing_wordline_fails(self):
        result, figures = run(deck(L_READ, wordline_ns=60.0))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no wordline or SAE edge in the read of row 5", result.stdout)


if __name__ == "__main__":
    unittest.main()
