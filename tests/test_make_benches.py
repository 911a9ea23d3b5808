import re
import unittest

from scripts import make_benches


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


if __name__ == "__main__":
    unittest.main()
