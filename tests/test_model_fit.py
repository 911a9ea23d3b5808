"""Tests of the model's fits and of the block runner's log checks on figures of known answer."""

import math
import os
import random
import tempfile
import unittest

from scripts import model_blocks, model_fit
from scripts.model_fit import FitError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def shuffled(xs, ys, seed):
    pairs = list(zip(xs, ys))
    random.Random(seed).shuffle(pairs)
    return [x for x, _ in pairs], [y for _, y in pairs]


SPLITS = [3.0 * 100.0 ** (column / 15) for column in range(16)]


def synthetic(rise=(0.5, 0.04), fall=(0.6, 0.03), unresolved=((5, 0), (10, 0), (10, 1)), vdd=1.62):
    """Block figures as the decks print them, from known model parameters."""
    k, vt = 42.0, 1.25
    supplies = [1.62 + 0.045 * point for point in range(9)]
    cell = {"supply": vdd, "writes_unassisted": 0.0}
    for point, level in enumerate(supplies):
        cell[f"read_supply_{point}"] = level
        cell[f"read_current_{point}"] = k * (level - vt) ** 2
    for point in range(26):
        level = -0.02 * point * vdd
        cell[f"wal_{point}"] = level
        cell[f"floor_{point}"] = 0.76 + 0.8 * level
        cell[f"trip_{point}"] = 0.70

    column = {"supply": vdd, "c_bitline": 34.8, "c_column_bl": 24.3, "c_column_blb": 24.9, "c_wordline": 3.3}
    for index, level in enumerate((1.62, 1.80, 1.98)):
        injected = -0.006 + 0.016 * level
        column[f"wal_supply_{index}"] = level
        column[f"wal_inj_{index}"] = injected
        column[f"wal_n_{index}"] = injected - 0.12 * level
        column[f"wal_l_{index}"] = injected - (0.12 + 0.2) * level

    periphery = {"supply": vdd, "t_wl_r5": 1.94, "t_wl_r10": 1.96, "t_pch_r5": 1.10, "t_pch_r10": 1.12,
                 "t_sae_r5": 1.47, "t_sae_r10": 1.47}
    for row, sign, (a, b) in ((5, 1, rise), (10, -1, fall)):
        for column_index, split in enumerate(SPLITS):
            resolved = (row, column_index) not in unresolved
            periphery[f"split_r{row}_c{column_index}"] = sign * split
            periphery[f"resolved_r{row}_c{column_index}"] = float(resolved)
            if resolved:
                periphery[f"latch_r{row}_c{column_index}"] = a + b * math.log(1000.0 / split)
    return {"column": column, "cell": cell, "periphery": periphery, "snm": {"read_snm": 516.0},
            "write_margin": {"write_margin": 372.3, "write_margin_nominal": 488.2}}


class LineTest(unittest.TestCase):
    xs = [0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0]

    def test_known_line(self):
        slope, intercept, residual = model_fit.line(self.xs, [2.5 * x - 0.75 for x in self.xs], 1e-9)
        self.assertAlmostEqual(slope, 2.5, delta=1e-6)
        self.assertAlmostEqual(intercept, -0.75, delta=1e-6)
        self.assertLess(residual, 1e-9)

    def test_order_does_not_matter(self):
        ys = [2.5 * x - 0.75 + 0.01 * (-1) ** index for index, x in enumerate(self.xs)]
        first = model_fit.line(self.xs, ys, 1.0)
        self.assertEqual(model_fit.line(self.xs[::-1], ys[::-1], 1.0), first)
        self.assertEqual(model_fit.line(*shuffled(self.xs, ys, 7), 1.0), first)

    def test_residual_above_bound_fails(self):
        ys = [x * x for x in self.xs]
        with self.assertRaises(FitError):
            model_fit.line(self.xs, ys, 0.01)

    def test_bad_inputs_fail(self):
        with self.assertRaises(FitError):
            model_fit.line([0.0, 1.0], [0.0, 1.0], 1.0)
        with self.assertRaises(FitError):
            model_fit.line([1.0, 1.0, 1.0], [0.0, 1.0, 2.0], 1.0)
        with self.assertRaises(FitError):
            model_fit.line([0.0, 1.0, 2.0], [0.0, float("nan"), 2.0], 1.0)
        with self.assertRaises(FitError):
            model_fit.line([0.0, 1.0, 2.0], [0.0, 1.0], 1.0)
        with self.assertRaises(FitError):
            model_fit.line([0.0, 1.0, 2.0], [0.0, "1.0x", 2.0], 1.0)

    def test_line_through_origin(self):
        xs = [1.62, 1.80, 1.98]
        slope, residual = model_fit.origin_line(xs, [0.123 * x for x in xs], 1e-9)
        self.assertAlmostEqual(slope, 0.123, delta=1e-6)
        # a line with an offset does not pass through the origin within a tight bound
        with self.assertRaises(FitError):
            model_fit.origin_line(xs, [0.123 * x - 0.05 for x in xs], 0.001)


class SquareLawTest(unittest.TestCase):
    volts = [1.30 + 0.025 * point for point in range(9)]

    def test_known_curve(self):
        currents = [42.0 * (v - 0.70) ** 2 for v in self.volts]
        k, vt, residual = model_fit.square_law(self.volts, currents, 1e-9)
        self.assertAlmostEqual(k, 42.0, delta=1e-6)
        self.assertAlmostEqual(vt, 0.70, delta=1e-6)
        again = model_fit.square_law(*shuffled(self.volts, currents, 3), 1e-9)
        self.assertAlmostEqual(again[0], k, delta=1e-9)
        self.assertAlmostEqual(again[1], vt, delta=1e-9)

    def test_law_held_through_a_point(self):
        currents = [42.0 * (v - 0.70) ** 2 for v in self.volts]
        k, vt, _ = model_fit.square_law(self.volts, currents, 1e-9, through=1.40)
        self.assertAlmostEqual(k, 42.0, delta=1e-6)
        self.assertAlmostEqual(vt, 0.70, delta=1e-6)
        # a steeper curve is met exactly at the held point and only there
        currents = [math.exp(8.0 * v) * 1e-3 for v in self.volts]
        k, vt, residual = model_fit.square_law(self.volts, currents, 1.0, through=1.40)
        self.assertAlmostEqual(k * (1.40 - vt) ** 2, math.exp(8.0 * 1.40) * 1e-3, delta=1e-9)
        self.assertGreater(residual, 1e-3)
        with self.assertRaises(FitError):
            model_fit.square_law(self.volts, currents, 1.0, through=1.41)

    def test_other_law_fails(self):
        currents = [math.exp(8.0 * v) * 1e-3 for v in self.volts]
        with self.assertRaises(FitError):
            model_fit.square_law(self.volts, currents, 0.001)

    def test_falling_or_negative_current_fails(self):
        with self.assertRaises(FitError):
            model_fit.square_law(self.volts, [10.0 - v for v in self.volts], 1.0)
        with self.assertRaises(FitError):
            model_fit.square_law(self.volts, [v - 1.35 for v in self.volts], 1.0)


class LatchLawTest(unittest.TestCase):
    def test_known_law(self):
        delays = [0.5 + 0.04 * math.log(1000.0 / split) for split in SPLITS]
        a, b, residual = model_fit.latch_law(SPLITS, delays, 1e-9)
        self.assertAlmostEqual(a, 0.5, delta=1e-6)
        self.assertAlmostEqual(b, 0.04, delta=1e-6)
        self.assertEqual(model_fit.latch_law(SPLITS[::-1], delays[::-1], 1e-9)[:2], (a, b))

    def test_latch_faster_at_small_splits_fails(self):
        delays = [0.5 - 0.04 * math.log(1000.0 / split) for split in SPLITS]
        with self.assertRaises(FitError):
            model_fit.latch_law(SPLITS, delays, 1.0)

    def test_too_few_or_zero_splits_fail(self):
        with self.assertRaises(FitError):
            model_fit.latch_law(SPLITS[:4], [0.6, 0.5, 0.45, 0.4], 1.0)
        with self.assertRaises(FitError):
            model_fit.latch_law([0.0] + SPLITS[1:], [0.6] * 16, 1.0)


class CrossingTest(unittest.TestCase):
    levels = [-0.05 * step for step in range(11)]

    def test_known_crossing(self):
        floors = [0.76 + 0.8 * level for level in self.levels]
        trips = [0.70] * len(self.levels)
        self.assertAlmostEqual(model_fit.crossing(self.levels, floors, trips), -0.075, delta=1e-9)
        shuffled_levels = list(zip(self.levels, floors, trips))
        random.Random(5).shuffle(shuffled_levels)
        levels, floors, trips = (list(values) for values in zip(*shuffled_levels))
        self.assertAlmostEqual(model_fit.crossing(levels, floors, trips), -0.075, delta=1e-9)

    def test_writes_without_assist(self):
        floors = [0.65 + 0.8 * level for level in self.levels]
        self.assertEqual(model_fit.crossing(self.levels, floors, [0.70] * 11), 0.0)

    def test_undecided_floor_fails(self):
        with self.assertRaises(FitError):
            model_fit.crossing(self.levels, [0.9] * 11, [0.70] * 11)
        floors = [0.76 + 0.8 * level if level > -0.3 else 0.9 for level in self.levels]
        with self.assertRaises(FitError):
            model_fit.crossing(self.levels, floors, [0.70] * 11)


class FitModelTest(unittest.TestCase):
    def test_known_parameters(self):
        params = model_fit.fit_model(synthetic(), 1.62, 0)
        self.assertEqual(list(params), model_fit.PARAMETERS)
        expected = {"VDD_V": 1.62, "T_WL_NS": 1.95, "T_PCH_NS": 1.11, "T_SAE_NS": 1.47, "READ_K_UA_V2": 42.0,
                    "READ_VT_V": 1.25, "C_BL_FF": 34.8, "LATCH_RISE_A_NS": 0.5, "LATCH_RISE_B_NS": 0.04,
                    "LATCH_FALL_A_NS": 0.6, "LATCH_FALL_B_NS": 0.03, "VWAL_INJ0_V": -0.006, "VWAL_INJ1": 0.016,
                    "VWAL_K0": 0.12, "VWAL_K1": 0.2, "VWAL_WRITE_V": -0.075, "READ_SNM_MV": 516.0,
                    "WRITE_MARGIN_MV": 372.3}
        for name, value in expected.items():
            self.assertAlmostEqual(params[name], value, delta=1e-6, msg=name)
        # the read of row 10 has its two smallest splits unresolved, row 5 only its smallest
        self.assertAlmostEqual(params["SPLIT_RESOLVE_MV"], SPLITS[2], delta=1e-9)

    def test_rise_and_fall_in_both_orders(self):
        one = model_fit.fit_model(synthetic(rise=(0.5, 0.04), fall=(0.6, 0.03)), 1.62, 0)
        other = model_fit.fit_model(synthetic(rise=(0.6, 0.03), fall=(0.5, 0.04)), 1.62, 0)
        for rise, fall in (("LATCH_RISE_A_NS", "LATCH_FALL_A_NS"), ("LATCH_RISE_B_NS", "LATCH_FALL_B_NS")):
            self.assertNotAlmostEqual(one[rise], one[fall], delta=1e-3)
            self.assertAlmostEqual(one[rise], other[fall], delta=1e-9)
            self.assertAlmostEqual(one[fall], other[rise], delta=1e-9)

    def test_worst_resolving_split_in_both_orders(self):
        first = model_fit.fit_model(synthetic(unresolved=((5, 0), (5, 1), (5, 2), (10, 0))), 1.62, 0)
        second = model_fit.fit_model(synthetic(unresolved=((5, 0), (10, 0), (10, 1), (10, 2))), 1.62, 0)
        self.assertAlmostEqual(first["SPLIT_RESOLVE_MV"], SPLITS[3], delta=1e-9)
        self.assertAlmostEqual(second["SPLIT_RESOLVE_MV"], SPLITS[3], delta=1e-9)

    def test_unresolved_split_above_a_resolved_one_counts(self):
        params = model_fit.fit_model(synthetic(unresolved=((5, 6),)), 1.62, 0)
        self.assertAlmostEqual(params["SPLIT_RESOLVE_MV"], SPLITS[7], delta=1e-9)

    def test_wrong_sign_of_split_fails(self):
        figures = synthetic()
        figures["periphery"]["split_r5_c9"] *= -1
        with self.assertRaises(FitError):
            model_fit.fit_model(figures, 1.62, 0)

    def test_missing_figure_fails(self):
        for block, name in (("periphery", "t_sae_r10"), ("cell", "read_current_4"), ("column", "wal_l_2"),
                            ("snm", "read_snm"), ("periphery", "latch_r5_c9"), ("cell", "writes_unassisted")):
            figures = synthetic()
            del figures[block][name]
            with self.assertRaises(FitError, msg=f"{block}.{name}"):
                model_fit.fit_model(figures, 1.62, 0)
        figures = synthetic()
        del figures["write_margin"]
        with self.assertRaises(FitError):
            model_fit.fit_model(figures, 1.62, 0)

    def test_other_supply_or_range_fails(self):
        with self.assertRaises(FitError):
            model_fit.fit_model(synthetic(), 1.80, 0)
        with self.assertRaises(FitError):
            model_fit.fit_model(synthetic(), 1.62, 1)

    def test_rows_that_disagree_fail(self):
        figures = synthetic()
        figures["periphery"]["t_wl_r10"] = 2 * figures["periphery"]["t_wl_r5"]
        with self.assertRaises(FitError):
            model_fit.fit_model(figures, 1.62, 0)

    def test_unassisted_flag_must_match(self):
        figures = synthetic()
        figures["cell"]["writes_unassisted"] = 1.0
        with self.assertRaises(FitError):
            model_fit.fit_model(figures, 1.62, 0)

    def test_include_file(self):
        params = model_fit.fit_model(synthetic(), 1.62, 0)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "enabis_fit.svh")
            model_fit.write_svh(params, path)
            with open(path) as handle:
                lines = handle.read().splitlines()
        entries = [line for line in lines if not line.startswith("//")]
        self.assertEqual(len(entries), len(model_fit.PARAMETERS))
        self.assertTrue(all(line.endswith(",") for line in entries[:-1]))
        self.assertFalse(entries[-1].endswith(","))
        self.assertEqual(entries[0], ".VDD_V(1.62),")
        self.assertIn(".VWAL_WRITE_V(-0.075),", entries)
        bad = dict(params, T_WL_NS=float("inf"))
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FitError):
                model_fit.write_svh(bad, os.path.join(folder, "enabis_fit.svh"))


class BlockLogTest(unittest.TestCase):
    def test_cell_log_parses(self):
        figures = model_blocks.block_figures(case("model_block_cell.log"), "cell", "cell")
        self.assertEqual(figures["supply"], 1.62)
        self.assertEqual(figures["read_current_0"], 5.06625)
        self.assertEqual(figures["writes_unassisted"], 1.0)
        self.assertEqual(len([name for name in figures if name.startswith("trip_")]), 26)

    def test_missing_figure_fails(self):
        text = case("model_block_cell.log")
        for line in ("writes_unassisted = 1", "trip_7 = 0.814419", "read_current_3 = 9.59444"):
            self.assertIn(line, text)
            with self.assertRaises(model_blocks.BlockRunError, msg=line):
                model_blocks.block_figures(text.replace(line + "\n", ""), "cell", "cell")

    def test_garbled_line_fails(self):
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.parse_figures(case("model_block_garbled.log"), "cell")
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.parse_figures("supply = 1.62\nsupply = 1.62\n", "cell")
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.parse_figures("c_bitline = nan\n", "column")

    def test_ngspice_trouble_fails(self):
        model_blocks.check_log(case("model_block_cell.log"), "cell")
        for name in ("model_block_meas_failed.log", "model_block_timestep.log"):
            with self.assertRaises(model_blocks.BlockRunError, msg=name):
                model_blocks.check_log(case(name), name)

    def test_latch_time_goes_with_resolution(self):
        figures = {"supply": 1.62}
        for row in (5, 10):
            figures.update({f"t_wl_r{row}": 1.9, f"t_pch_r{row}": 1.1, f"t_sae_r{row}": 1.5})
            for column in range(16):
                figures.update({f"split_r{row}_c{column}": 10.0, f"resolved_r{row}_c{column}": 1.0,
                                f"latch_r{row}_c{column}": 0.7})
        model_blocks.check_figures(dict(figures), "periphery", "periphery")
        unresolved = dict(figures, resolved_r10_c3=0.0)
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.check_figures(unresolved, "periphery", "periphery")
        del unresolved["latch_r10_c3"]
        model_blocks.check_figures(unresolved, "periphery", "periphery")
        del figures["latch_r5_c0"]
        with self.assertRaises(model_blocks.BlockRunError):
            model_blocks.check_figures(figures, "periphery", "periphery")


class ComposeTest(unittest.TestCase):
    def test_includes_inlined_and_data_kept_in_the_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write("* header\n.param vdd=1.62\n")
            path = model_blocks.compose(folder, "compose", "tests/cases/model_block_compose.sp", header, header,
                                        {"c_wordline": 3.3e-15})
            with open(path) as handle:
                text = handle.read()
        self.assertTrue(text.startswith("* compose: composed by scripts/model_blocks.py"))
        self.assertIn(".subckt enabis_cell8t", text)
        self.assertNotIn(".include cells/", text)
        self.assertIn(f"wrdata {os.path.join(folder, 'curve.dat')} v(wl)", text)
        self.assertLess(text.index(".param vdd=1.62"), text.index(".param c_wordline=3.3e-15"))

    def test_missing_include_or_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write("* header\n")
            with self.assertRaises(model_blocks.BlockRunError):
                model_blocks.compose(folder, "missing", "tests/cases/model_block_missing_include.sp", header, header)
            with self.assertRaises(model_blocks.BlockRunError):
                model_blocks.compose(folder, "cell", model_blocks.CELL_DECK, os.path.join(folder, "nokit.spice"),
                                     header)
            with self.assertRaises(model_blocks.BlockRunError):
                model_blocks.run_blocks(folder, os.path.join(folder, "nokit.spice"), header, 0)

    def test_range_must_match_the_header(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, "header.spice")
            with open(header, "w") as handle:
                handle.write("* header\n.param vdd=1.62\n.param vddl=1.3\n.param rng=0.0\n")
            with self.assertRaises(model_blocks.BlockRunError):
                model_blocks.run_blocks(folder, header, header, 1)
            with open(header, "w") as handle:
                handle.write("* header\n.param vdd=1.62\n.param rng=1.0\n")
            with self.assertRaises(model_blocks.BlockRunError):
                model_blocks.run_blocks(folder, header, header, 1)

    def test_missing_tool_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model_blocks.BlockRunError):
                model_blocks.run(["nokit-ngspice", "-b"], os.path.join(folder, "run.log"), "tool")


if __name__ == "__main__":
    unittest.main()
