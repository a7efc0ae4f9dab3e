import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vco_lead_sensitivity as sensitivity  # noqa: E402

NETLIST = """.subckt vco VCC GND VTUNE OUT1P OUT1N OUT2P OUT2N
XQ1P c1p b1p e1p GND npn13G2 Nx=10
XQ1N c1n b1n e1n GND npn13G2 Nx=10
XDLP b1p b1p b1n GND npn13G2 Nx=4
XDLN b1n b1n b1p GND npn13G2 Nx=4
.ends vco
"""


class LeadSensitivity(unittest.TestCase):
    def test_inductor_joins_the_moved_terminal_on_both_halves(self):
        text = sensitivity.with_inductor(NETLIST, "emitter", "10p")
        self.assertIn("XQ1P c1p b1p e1xp ", text)
        self.assertIn("XQ1N c1n b1n e1xn ", text)
        self.assertIn("LSEMITTERP e1xp e1p 10p", text)
        self.assertIn("LSEMITTERN e1xn e1n 10p", text)
        self.assertLess(text.index("LSEMITTERN"), text.index(".ends vco"))

    def test_limiter_inductors_feed_both_diodes(self):
        text = sensitivity.with_limiter_inductor(NETLIST, "40p")
        self.assertIn("XDLP b1lp b1lp b1ln", text)
        self.assertIn("LSLIMN b1ln b1n 40p", text)

    def test_missing_instance_or_end_fails(self):
        with self.assertRaises(sensitivity.InputError):
            sensitivity.with_inductor(NETLIST, "varactor", "10p")
        with self.assertRaises(sensitivity.InputError):
            sensitivity.add_before_end(NETLIST.replace(".ends vco", ""), ["L1 a b 1p"])

    def test_figures_are_read_by_whole_name_and_a_missing_one_fails(self):
        text = "tran tt: vbc_max_v=0.2587, buffer_vbc_max_v=0.23679\n"
        self.assertEqual(sensitivity.figures(text, ["vbc_max_v"]), {"vbc_max_v": [0.2587]})
        with self.assertRaises(sensitivity.InputError):
            sensitivity.figures(text, ["f_zero_ghz"])
        with self.assertRaises(sensitivity.InputError):
            sensitivity.figures("f_zero_ghz=3.5.1", ["f_zero_ghz"])


if __name__ == "__main__":
    unittest.main()
