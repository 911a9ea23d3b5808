"""Tests of the model bench's own measures in scripts/model_bench.py."""

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from scripts import model_bench  # noqa: E402
from scripts.model_bench import BenchError  # noqa: E402
from scripts.model_blocks import BlockRunError  # noqa: E402

DECK = """* read access
.param tclk={rng>0.5?5.2e-9:1.6e-9}
.param vsup={rng>0.5?vddl:vdd}
"""


class ClockPeriod(unittest.TestCase):
    def test_each_range(self):
        self.assertAlmostEqual(model_bench.clock_period_ns(DECK, False), 1.6, places=9)
        self.assertAlmostEqual(model_bench.clock_period_ns(DECK, True), 5.2, places=9)

    def test_the_bench_deck(self):
        with open(os.path.join(ROOT, model_bench.READ_DECK)) as handle:
            text = handle.read()
        self.assertAlmostEqual(model_bench.clock_period_ns(text, False), 1.6, places=9)
        self.assertAlmostEqual(model_bench.clock_period_ns(text, True), 5.2, places=9)

    def test_missing_line(self):
        with self.assertRaises(BenchError):
            model_bench.clock_period_ns(DECK.replace(".param tclk", ".param tcycle"), False)

    def test_garbled_period(self):
        with self.assertRaises(BenchError):
            model_bench.clock_period_ns(DECK.replace("1.6e-9", "1.6e-9x"), False)


class Figures(unittest.TestCase):
    def test_known_values(self):
        text = "noise\nmodel_access = 2.1715\nmodel_split = 180\n"
        self.assertEqual(model_bench.figures(text, ["model_split", "model_access"], "case"),
                         {"model_split": 180.0, "model_access": 2.1715})

    def test_figure_printed_twice(self):
        with self.assertRaises(BlockRunError):
            model_bench.figures("access = 1.0\naccess = 1.94\n", ["access"], "case")

    def test_missing_figure(self):
        with self.assertRaises(BenchError):
            model_bench.figures("model_access = 2.0\n", ["model_access", "model_split"], "case")

    def test_garbled_figure(self):
        for value in ("2.0ns", "nan", "inf", "="):
            with self.subTest(value=value), self.assertRaises(BlockRunError):
                model_bench.figures(f"model_access = {value}\n", ["model_access"], "case")

    def test_name_prefix_is_not_a_match(self):
        with self.assertRaises(BenchError):
            model_bench.figures("model_access_ns = 2.0\n", ["model_access"], "case")


class AccessError(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(model_bench.access_error(2.2, 2.0), 10.0, places=9)
        self.assertAlmostEqual(model_bench.access_error(1.8, 2.0), 10.0, places=9)

    def test_reference_is_the_transistors(self):
        # swapped arguments give a different figure, so a swap in the bench shows
        self.assertAlmostEqual(model_bench.access_error(2.0, 2.2), 100 * 0.2 / 2.2, places=9)

    def test_factor_of_two(self):
        self.assertAlmostEqual(model_bench.access_error(4.0, 2.0), 100.0, places=9)

    def test_non_positive(self):
        for model, transistors in ((0.0, 2.0), (2.0, 0.0), (-1.0, 2.0), (2.0, -1.0)):
            with self.subTest(model=model, transistors=transistors), self.assertRaises(BenchError):
                model_bench.access_error(model, transistors)


if __name__ == "__main__":
    unittest.main()
