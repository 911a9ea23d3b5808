"""Tests of scripts/crossings.py on signoff sim output kept in tests/cases/."""

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import crossings  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


ROWS = [
    {"name": "read_snm_mean", "figure": "snm.read_snm", "min": 60, "unit": "mV", "samples": 30,
     "statistic": "mean"},
    {"name": "read_snm_sigma", "figure": "snm.read_snm", "max": 310, "unit": "mV", "samples": 30,
     "statistic": "sigma", "stretch": True},
    {"name": "write_margin_n_mean", "figure": "write_margin.write_margin", "min": 100,
     "samples": 30, "statistic": "mean", "at": {"vdd": 1.62, "rng": 0}},
    {"name": "write_margin_l_mean", "figure": "write_margin.write_margin", "min": 100,
     "samples": 30, "statistic": "mean", "at": {"vdd": 1.30, "rng": 1}},
    {"name": "offset_ceiling", "figure": "sense_offset.offset", "max": 5.0, "samples": 30},
    {"name": "vwal", "figure": "assist.vwal_error", "max": 0.03, "at": {"rng": [0, 1]}},
    {"name": "read_access", "figure": "read_access.access", "max": 4.0, "at": {"rng": 0}},
    {"name": "read_access_low", "figure": "read_access.access", "max": 6.0, "stretch": True,
     "at": {"rng": 1}},
]


def result(text, bench, status=0, settings=None):
    return crossings.judge({"text": text, "bench": bench, "status": status,
                            "settings": settings or {"rng": "1"}}, ROWS)


class ParseOutput(unittest.TestCase):
    def test_figures_and_rows(self):
        figures, rows, error = crossings.parse_output(case("crossings_met.txt"), "assist")
        self.assertIsNone(error)
        self.assertEqual(figures, {"vwal_error": 0.020622, "stress_write": 1.7863,
                                   "stress_idle": 1.4971})
        self.assertEqual(set(rows), {"vwal", "stress_write", "stress_idle"})
        self.assertTrue(all(met for met, _ in rows.values()))

    def test_missed_row(self):
        judged = result(case("crossings_missed.txt"), "assist")
        self.assertEqual(judged["result"], "missed vwal")
        self.assertFalse(judged["rows"]["vwal"][0])
        self.assertTrue(judged["rows"]["stress_write"][0])

    def test_run_error(self):
        judged = result(case("crossings_error.txt"), "assist_slow_clock")
        self.assertEqual(judged["result"], "run failed")
        self.assertIn("outside the simulated time", judged["error"])

    def test_garbled_figure(self):
        judged = result(case("crossings_garbled.txt"), "read_margin")
        self.assertEqual(judged["result"], "run failed")

    def test_missing_output(self):
        judged = result("", "snm")
        self.assertEqual(judged["result"], "run failed")
        self.assertIn("no result line", judged["error"])

    def test_other_bench_is_no_result(self):
        judged = result(case("crossings_met.txt"), "read_margin")
        self.assertEqual(judged["result"], "run failed")

    def test_truncated_figures(self):
        figures, rows, error = crossings.parse_output(case("crossings_truncated.txt"), "read_access")
        self.assertIsNone(error)
        self.assertEqual(figures["t10_1"], 3.784e-09)
        self.assertEqual(len(figures), 4)
        self.assertIn("3.8594 ns", rows["read_access"][1])

    def test_row_of_the_other_range_dropped(self):
        text = ("read_access ss rng=1.0 temp=0: access=6.15\n"
                "row read_access, missed on the schematic: 6.15 ns (at most 4) at ss rng=1.0\n"
                "row read_access_low, missed on the schematic: 6.15 ns (at most 6) at ss rng=1.0\n")
        judged = result(text, "read_access", status=1, settings={"rng": "1", "temp": "0"})
        self.assertEqual(set(judged["rows"]), {"read_access_low"})
        self.assertEqual(judged["result"], "met, stretch missed read_access_low")

    def test_other_range_miss_alone_is_no_failed_run(self):
        text = ("read_access fs rng=1.0 temp=85: access=5.1\n"
                "row read_access, missed on the schematic: 5.1 ns (at most 4) at fs rng=1.0\n"
                "row read_access_low, met on the schematic: 5.1 ns (at most 6) at fs rng=1.0\n")
        judged = result(text, "read_access", status=1, settings={"rng": "1", "temp": "85"})
        self.assertEqual(judged["result"], "met")
        self.assertEqual(set(judged["rows"]), {"read_access_low"})

    def test_missed_row_exits_nonzero(self):
        judged = result(case("crossings_missed.txt"), "assist", status=1)
        self.assertEqual(judged["result"], "missed vwal")

    def test_nonzero_exit(self):
        judged = result(case("crossings_met.txt"), "assist", status=1)
        self.assertEqual(judged["result"], "run failed")


class NominalRows(unittest.TestCase):
    def test_minimum_both_sides(self):
        low = crossings.nominal_rows(ROWS, "snm", {"read_snm": 59.0}, {})
        high = crossings.nominal_rows(ROWS, "snm", {"read_snm": 61.0}, {})
        self.assertFalse(low["read_snm_mean"][0])
        self.assertTrue(high["read_snm_mean"][0])

    def test_maximum_both_sides(self):
        low = crossings.nominal_rows(ROWS, "sense_offset", {"offset": 4.0}, {"rng": "0"})
        high = crossings.nominal_rows(ROWS, "sense_offset", {"offset": 10.0}, {"rng": "0"})
        self.assertTrue(low["offset_ceiling"][0])
        self.assertFalse(high["offset_ceiling"][0])

    def test_negative_is_below_a_minimum(self):
        verdicts = crossings.nominal_rows(ROWS, "snm", {"read_snm": -449.0}, {})
        self.assertFalse(verdicts["read_snm_mean"][0])

    def test_sigma_row_left_out(self):
        verdicts = crossings.nominal_rows(ROWS, "snm", {"read_snm": 200.0}, {})
        self.assertNotIn("read_snm_sigma", verdicts)

    def test_range_picks_its_row(self):
        n_range = crossings.nominal_rows(ROWS, "write_margin", {"write_margin": 90.0}, {"rng": "0"})
        l_range = crossings.nominal_rows(ROWS, "write_margin", {"write_margin": 90.0}, {"rng": "1"})
        self.assertEqual(set(n_range), {"write_margin_n_mean"})
        self.assertEqual(set(l_range), {"write_margin_l_mean"})

    def test_unsampled_row_left_to_signoff(self):
        verdicts = crossings.nominal_rows(ROWS, "assist", {"vwal_error": 0.5}, {"rng": "1"})
        self.assertEqual(verdicts, {})

    def test_stretch_miss_does_not_fail(self):
        rows = ROWS + [{"name": "stretch_row", "figure": "snm.read_snm", "min": 500,
                        "samples": 30, "stretch": True}]
        judged = crossings.judge({"text": "snm ss vdd=1.3: read_snm=449.42\n", "bench": "snm",
                                  "status": 0, "settings": {}}, rows)
        self.assertEqual(judged["result"], "met, stretch missed stretch_row")
        self.assertFalse(judged["rows"]["stretch_row"][0])


class SlowClockRows(unittest.TestCase):
    def test_copied_bench_held_to_the_original_rows(self):
        text = "assist_slow_clock ff rng=1.0 tclk=5e-07: vwal_error=0.0070417, stress_write=2.0377\n"
        judged = crossings.judge({"text": text, "bench": "assist_slow_clock", "status": 0,
                                  "settings": {"rng": "1", "tclk": "5e-07"}}, ROWS)
        self.assertEqual(judged["result"], "met")
        self.assertTrue(judged["rows"]["vwal"][0])

    def test_copied_bench_miss(self):
        text = "assist_slow_clock ff rng=1.0 tclk=5e-07: vwal_error=0.0307, stress_write=2.0377\n"
        judged = crossings.judge({"text": text, "bench": "assist_slow_clock", "status": 0,
                                  "settings": {"rng": "1", "tclk": "5e-07"}}, ROWS)
        self.assertEqual(judged["result"], "missed vwal")


class SlowClockDeck(unittest.TestCase):
    def test_step_follows_the_clock(self):
        deck = crossings.slow_clock_deck(case("crossings_assist_tran.sp"))
        self.assertIn(".tran {max(20e-12, tclk/400)} {60*tclk+tedge}\n", deck)
        self.assertNotIn(".tran 20p", deck)

    def test_missing_tran_fails(self):
        with self.assertRaises(ValueError):
            crossings.slow_clock_deck("* deck\n.param tclk=1n\n.end\n")

    def test_two_tran_lines_fail(self):
        text = case("crossings_assist_tran.sp").replace(".end", ".tran 20p {60*tclk}\n.end")
        with self.assertRaises(ValueError):
            crossings.slow_clock_deck(text)


class Cases(unittest.TestCase):
    def test_every_crossing_once(self):
        runs = crossings.cases(macro=False)
        labels = ["-".join([bench, corner, range_name]) for _, corner, range_name, bench, _ in runs]
        self.assertEqual(len(labels), len(set(labels)))
        self.assertEqual(len(runs), 6 * 2 * 6 + 2 * 2 * 2 + 1)

    def test_supply_of_the_cell_benches(self):
        self.assertEqual(crossings.bench_settings("snm", "L"), {"vdd": "1.30"})
        self.assertEqual(crossings.bench_settings("write_margin", "N"), {"vdd": "1.62", "rng": "0"})
        self.assertEqual(crossings.bench_settings("assist", "L"), {"rng": "1"})
        self.assertEqual(crossings.bench_settings("read_access", "N", 85),
                         {"rng": "0", "temp": "85"})


if __name__ == "__main__":
    unittest.main()
