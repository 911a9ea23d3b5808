import os
import re
import unittest

from scripts import make_benches, make_macro

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class CheckerboardTest(unittest.TestCase):
    def test_rows_alternate(self):
        self.assertEqual(make_benches.checkerboard(0), 0xAAAA)
        self.assertEqual(make_benches.checkerboard(1), 0x5555)
        self.assertEqual(make_benches.checkerboard(15), 0x5555)

    def test_inverse(self):
        self.assertEqual(make_benches.checkerboard(0, inverse=True), 0x5555)
        self.assertEqual(make_benches.checkerboard(15, inverse=True), 0xAAAA)


class PatternDeckTest(unittest.TestCase):
    def setUp(self):
        self.deck = make_benches.pattern()

    def test_every_bit_is_judged_once(self):
        reads = re.findall(r"^meas tran s(\d+)_(\d+) find v\(q(\d+)\)", self.deck, re.M)
        self.assertEqual(len(reads), 288)
        self.assertEqual(len(set((r[0], r[1]) for r in reads)), 288)

    def test_expected_levels_follow_the_pattern(self):
        # read 0 is row 0 of the checkerboard (0xAAAA): bit 0 low, bit 1 high
        self.assertIn("if s0_0 < supply/2", self.deck)
        self.assertIn("if s0_1 > supply/2", self.deck)
        # read 16 is row 0 inverted (0x5555): bit 0 high, bit 1 low
        self.assertIn("if s16_0 > supply/2", self.deck)
        self.assertIn("if s16_1 < supply/2", self.deck)
        # read 17 is row 15 inverted (0xAAAA)
        self.assertIn("if s17_0 < supply/2", self.deck)

    def test_reset_check_precedes_first_access(self):
        reset = float(re.search(r"let t = ([0-9.]+)\*period\nmeas tran r0 ", self.deck).group(1))
        first = make_benches.edge(make_benches.FIRST_EDGE)
        self.assertLess(reset, first)
        self.assertGreater(reset, make_benches.RESET_EDGES + 0.75)

    def test_inputs_change_half_a_period_before_sampling(self):
        stimulus = make_benches.Stimulus()
        stimulus.access(0, True, 3, 0x0001)
        changes = dict(stimulus.levels["a0"])
        sample = make_benches.FIRST_EDGE
        self.assertIn(sample, changes)
        self.assertAlmostEqual(make_benches.edge(sample) - sample, 0.5)


class StepCeilingTest(unittest.TestCase):
    def test_ceiling_is_wider_in_l_only(self):
        for build in (make_benches.pattern, make_benches.read_access, make_benches.energy, make_benches.leakage):
            line = re.search(r"(?m)^\.tran .*$", build()).group(0)
            self.assertTrue(line.startswith(".tran 100p "), line)
            self.assertTrue(line.endswith(" 0 {rng > 0.5 ? 2.5e-10 : 1e-10}"), line)


class AccessDeckTest(unittest.TestCase):
    def test_access_runs_from_wordline_to_q_in_both_directions(self):
        deck = make_benches.read_access()
        self.assertEqual(len(re.findall(r"trig v\(xmacro\.wl5\).* rise=1 .*targ v\(q\d+\).* rise=1", deck)), 16)
        self.assertEqual(len(re.findall(r"trig v\(xmacro\.wl10\).* rise=1 .*targ v\(q\d+\).* fall=1", deck)), 16)


class PeripheryDeckTest(unittest.TestCase):
    def setUp(self):
        self.deck = make_benches.periphery()

    def test_first_line_names_the_generator(self):
        self.assertIn("typed out by scripts/make_benches.py", self.deck.splitlines()[0])

    def test_committed_deck_is_the_generator_output(self):
        with open(os.path.join(ROOT, "benches", "model", "periphery.sp")) as handle:
            self.assertEqual(handle.read(), self.deck)

    def test_sequencer_included_and_no_array(self):
        self.assertIn(".include build/macro/enabis_sequencer.spice", self.deck)
        self.assertNotIn("enabis_column", self.deck)
        self.assertNotIn("enabis_cell8t", self.deck)
        self.assertEqual(len(re.findall(r"^Xsequencer .* enabis_sequencer$", self.deck, re.M)), 1)
        self.assertEqual(len(re.findall(r"^Xdecoder .* enabis_decoder$", self.deck, re.M)), 1)
        for block in ("enabis_precharge", "enabis_write_driver", "enabis_sense_amp"):
            self.assertEqual(len(re.findall(rf"^X\w+ .* {block}$", self.deck, re.M)), 16, block)

    def test_wire_estimates_are_those_of_the_macro(self):
        macro = make_macro.macro(os.path.join(ROOT, "cells"))
        wires = set(line.lower() for line in macro.splitlines() if line.startswith("C"))
        deck = set(line.lower() for line in self.deck.splitlines() if line.startswith("C"))
        self.assertTrue(wires, "the macro has no wire estimates")
        self.assertLessEqual(wires, deck)

    def test_array_loads_come_from_parameters(self):
        for row in range(16):
            self.assertIn(f"CWL{row} wl{row} vss {{16*c_wordline}}", self.deck)
        for bit in range(16):
            self.assertIn(f"CBL{bit} bl{bit} vss {{c_column_bl}}", self.deck)
            self.assertIn(f"CBLB{bit} blb{bit} vss {{c_column_blb}}", self.deck)
            self.assertIn(f"XLOAD{bit} q{bit} vss vss vdd vdd qb{bit} sky130_fd_sc_hd__inv_2", self.deck)
            self.assertIn(f"CQ{bit} q{bit} vss 5f", self.deck)

    def test_cell_stand_ins(self):
        sources = re.findall(r"^ICELL(\d+)_(\d+) (\w+) vss pwl\(0 0 \{\(([0-9.]+)-early\)\*tclk\} 0 "
                             r"\{[^}]*\} \{([0-9.e-]+)\*c_bitline/tclk\} \{\(([0-9.]+)-early\)\*tclk\}",
                             self.deck, re.M)
        self.assertEqual(len(sources), 32)
        first = make_benches.FIRST_EDGE
        second = first + make_benches.ACCESS_CYCLES
        for row, bit, node, on, split, off in sources:
            sample = first if row == "5" else second
            # a read of ones pulls BLB, a read of zeros pulls BL
            self.assertEqual(node, f"{'blb' if row == '5' else 'bl'}{bit}")
            # on at the edge that releases the precharge (e2 in N), off at the one that drops SAE (e5)
            self.assertAlmostEqual(float(on), make_benches.edge(sample + 2))
            self.assertAlmostEqual(float(off), make_benches.edge(sample + 5))
        splits = [float(split) * 1000 for row, bit, _, _, split, _ in sources if row == "5"]
        self.assertAlmostEqual(splits[0], 3.0, places=3)
        self.assertAlmostEqual(splits[-1], 300.0, places=3)
        ratios = [high / low for low, high in zip(splits, splits[1:])]
        self.assertTrue(all(abs(ratio - ratios[0]) < 1e-4 for ratio in ratios))
        self.assertGreater(ratios[0], 1.3)

    def test_edges_are_timed_from_their_phases(self):
        blocks = {}
        for block in self.deck.split("let t = (")[1:]:
            figure = re.search(r"^let (t_\w+_r\d+) = ", block, re.M)
            if figure:
                blocks[figure.group(1)] = block
        first = make_benches.FIRST_EDGE
        for row, sample in ((5, first), (10, first + make_benches.ACCESS_CYCLES)):
            for figure, output, node, offset in (("t_wl", "wle", f"wl{row}", 2), ("t_pch", "pch_n", "pch_n", 2),
                                                 ("t_sae", "sae", "sae", 3)):
                block = blocks[f"{figure}_r{row}"]
                self.assertAlmostEqual(float(block.split("-lrange")[0]), make_benches.edge(sample + offset) - 0.25)
                self.assertIn(f"meas tran output_up when v({output})=$&half rise=1", block)
                self.assertIn(f"meas tran line_up when v({node})=$&half rise=1", block)
                self.assertIn(f"meas tran line_before find v({node}) at=$&clk_up", block)
                self.assertIn("line_before > half", block)

    def test_every_column_measured_in_both_reads(self):
        for row, direction in ((5, "rise"), (10, "fall")):
            for bit in range(16):
                self.assertIn(f'echo "split_r{row}_c{bit} = $&split"', self.deck)
                self.assertIn(f'echo "resolved_r{row}_c{bit} = $&resolved"', self.deck)
                self.assertIn(f"meas tran q_cross when v(q{bit})=$&half {direction}=1 td=$&sae_up", self.deck)
        self.assertEqual(self.deck.count("if q_before < half & q_after > half"), 16)
        self.assertEqual(self.deck.count("if q_before > half & q_after < half"), 16)


if __name__ == "__main__":
    unittest.main()
