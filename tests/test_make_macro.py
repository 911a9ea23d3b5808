import unittest

from scripts import make_macro


class SequencerMeterTest(unittest.TestCase):
    def test_product_netlist_has_no_meter(self):
        text = make_macro.macro("cells")
        self.assertNotIn("Vmeter", text)
        self.assertRegex(text, r"(?m)^Xsequencer .* sae VDD VSS enabis_sequencer$")

    def test_energy_copy_meters_the_sequencer_alone(self):
        text = make_macro.macro("cells", sequencer_meter=True)
        self.assertRegex(text, r"(?m)^Vmeter_seq VDD vdd_seq 0$")
        self.assertRegex(text, r"(?m)^Xsequencer .* sae vdd_seq VSS enabis_sequencer$")
        self.assertEqual(text.count("vdd_seq"), 2)


if __name__ == "__main__":
    unittest.main()
