"""Every kit cell in a bench deck is simulated as extracted by the configuration that runs the deck."""
import glob
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from scripts import netlist_to_spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
# the drawn column's bench runs under its own configuration, every other deck under the macro's
COLUMN_DECKS = {"benches/column.sp"}


def unlisted(deck, config):
    with open(os.path.join(ROOT, deck)) as handle:
        used = netlist_to_spice.kit_cells_in(handle.read())
    return sorted(used - netlist_to_spice.read_extracted(os.path.join(ROOT, config)))


class BenchDecks(unittest.TestCase):
    def test_decks_found(self):
        decks = glob.glob(os.path.join(ROOT, "benches", "*.sp")) + glob.glob(os.path.join(ROOT, "benches", "model", "*.sp"))
        self.assertGreaterEqual(len(decks), 10)

    def test_every_kit_cell_extracted(self):
        for path in sorted(glob.glob(os.path.join(ROOT, "benches", "*.sp"))
                           + glob.glob(os.path.join(ROOT, "benches", "model", "*.sp"))):
            deck = os.path.relpath(path, ROOT)
            config = "signoff/enabis_column.toml" if deck in COLUMN_DECKS else "signoff/enabis.toml"
            with self.subTest(deck=deck):
                self.assertEqual(unlisted(deck, config), [])


class KnownAnswers(unittest.TestCase):
    def test_cells_of_a_deck(self):
        text = ("* deck\nXA a b vss vss vdd vdd y sky130_fd_sc_hd__inv_2\nxb a vss vss vdd vdd\n+ z sky130_fd_sc_hd__buf_4\n"
                "XC a b own_block\nR1 a b 1k\n")
        self.assertEqual(netlist_to_spice.kit_cells_in(text), {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_4"})

    def test_unlisted_cell_found(self):
        # netlist_extracted_short.toml lists inv_1 without parasitics
        self.assertEqual(unlisted("tests/cases/bench_cells_deck.sp", "tests/cases/netlist_extracted_short.toml"),
                         ["sky130_fd_sc_hd__inv_1"])

    def test_instance_without_subcircuit(self):
        with self.assertRaises(netlist_to_spice.NetlistError):
            netlist_to_spice.kit_cells_in("* deck\nX1\n")

    def test_missing_configuration(self):
        with self.assertRaises(netlist_to_spice.NetlistError):
            unlisted("tests/cases/bench_cells_deck.sp", "tests/cases/netlist_absent.toml")


if __name__ == "__main__":
    unittest.main()
