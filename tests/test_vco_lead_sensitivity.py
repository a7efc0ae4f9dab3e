import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vco_lead_sensitivity as sensitivity  # noqa: E402

TABLE = """# generated
net,metal,x0_um,y0_um,x1_um,y1_um,width_um,length_um,origin,carried_by,inductance_ph
b1p,TopMetal1,0,0,25.6,20,20,25.6,block,XLBP,3.1
b1p,TopMetal2,0,0,20,20,20,20,line,XLBP,2.0
b1p,TopMetal1,0,0,4,4,4,4,pad,-,0.0
c1p,Metal4,0,0,2,20,2,20,block,-,9.0
VTUNE,Metal4,0,0,0.4,127.8,0.4,127.8,block,bias,157.49
"""

NETLIST = """.subckt vco VCC GND VTUNE OUT1P OUT1N OUT2P OUT2N
XLBP b1p vb1f GND inductor2 w=20u s=5u d=60u nr_r=1 lead=40u freq=38g
XQ1P c1p b1p e1p GND npn13G2 Nx=10
XQ1N c1n b1n e1n GND npn13G2 Nx=10
XQ3P c3p vb2 c1p GND npn13G2 Nx=10
XLC1P c3p VCC GND inductor2 w=5u s=5u d=70u nr_r=1 lead=40u freq=38g
XCCP c3p GND cap_cmim w=8u l=8u
XLC2P c3p o1p GND inductor2 w=5u s=5u d=40u nr_r=1 lead=40u freq=38g
XLC3P c3p o2p GND inductor2 w=5u s=5u d=40u nr_r=1 lead=40u freq=38g
XQ3N c3n vb2 c1n GND npn13G2 Nx=10
XLC1N c3n VCC GND inductor2 w=5u s=5u d=70u nr_r=1 lead=40u freq=38g
XCCN c3n GND cap_cmim w=8u l=8u
XLC2N c3n o1n GND inductor2 w=5u s=5u d=40u nr_r=1 lead=40u freq=38g
XLC3N c3n o2n GND inductor2 w=5u s=5u d=40u nr_r=1 lead=40u freq=38g
XDLP b1p b1p b1n GND npn13G2 Nx=4
XDLN b1n b1n b1p GND npn13G2 Nx=4
XCD1P o1p d1p cap_cmim w=9u l=9u
XLO1P d1p OUT1P GND inductor2 w=14u s=5u d=33u nr_r=1 lead=40u freq=38g
XCD2P o2p d2p cap_cmim w=9u l=9u
XLO2P d2p OUT2P GND inductor2 w=14u s=5u d=33u nr_r=1 lead=40u freq=38g
XCD1N o1n d1n cap_cmim w=9u l=9u
XLO1N d1n OUT1N GND inductor2 w=14u s=5u d=33u nr_r=1 lead=40u freq=38g
XCD2N o2n d2n cap_cmim w=9u l=9u
XLO2N d2n OUT2N GND inductor2 w=14u s=5u d=33u nr_r=1 lead=40u freq=38g
.ends vco
"""


class LeadSensitivity(unittest.TestCase):
    def test_inductor_joins_the_moved_terminal_on_both_halves(self):
        text = sensitivity.with_inductor(NETLIST, "emitter", "10p")
        self.assertIn("XQ1P c1p b1p e1p_emitter GND npn13G2 Nx=10\n", text)
        self.assertIn("XQ1N c1n b1n e1n_emitter GND npn13G2 Nx=10\n", text)
        self.assertIn("LSEMITTERP e1p_emitter e1p 10p", text)
        self.assertIn("LSEMITTERN e1n_emitter e1n 10p", text)
        self.assertLess(text.index("LSEMITTERN"), text.index(".ends vco"))

    def test_edits_of_one_instance_compose_in_either_order(self):
        one = sensitivity.with_inductor(sensitivity.with_inductor(NETLIST, "base", "18p"), "emitter", "9p")
        other = sensitivity.with_inductor(sensitivity.with_inductor(NETLIST, "emitter", "9p"), "base", "18p")
        for text in (one, other):
            self.assertIn("XQ1P c1p b1p_base e1p_emitter GND npn13G2 Nx=10\n", text)
            self.assertIn("LSBASEP b1p_base b1p 18p", text)
            self.assertIn("LSEMITTERN e1n_emitter e1n 9p", text)
        with self.assertRaises(sensitivity.InputError):
            sensitivity.with_inductor(one, "base", "18p")

    # The tran bench reads each HBT's Vbc on its own collector node, so the collector paths move the far side.
    def test_collector_paths_keep_the_hbt_on_its_node(self):
        text = sensitivity.with_inductor(NETLIST, "collector", "9p")
        self.assertIn("XQ1P c1p b1p e1p GND", text)
        self.assertIn("XQ3P c3p vb2 c1p_collector GND", text)
        self.assertIn("LSCOLLECTORP c1p_collector c1p 9p", text)
        text = sensitivity.with_inductor(NETLIST, "buffer_collector", "4p")
        self.assertIn("XQ3N c3n vb2 c1n GND", text)
        for instance in ("XLC1N", "XCCN", "XLC2N", "XLC3N"):
            self.assertIn(f"{instance} c3n_buffer_collector ", text)
        self.assertEqual(text.count("LSBUFFER_COLLECTORN c3n_buffer_collector c3n 4p"), 1)
        with self.assertRaises(sensitivity.InputError):
            sensitivity.with_inductor(NETLIST.replace("XCCN c3n GND", "XCCN c3x GND"), "buffer_collector", "4p")

    def test_limiter_inductors_feed_both_diodes(self):
        text = sensitivity.with_limiter_inductor(NETLIST, "40p")
        self.assertIn("XDLP b1lp b1lp b1ln", text)
        self.assertIn("LSLIMN b1ln b1n 40p", text)

    def test_missing_instance_or_end_fails(self):
        with self.assertRaises(sensitivity.InputError):
            sensitivity.with_inductor(NETLIST, "varactor", "10p")
        with self.assertRaises(sensitivity.InputError):
            sensitivity.add_before_end(NETLIST.replace(".ends vco", ""), ["L1 a b 1p"])

    def test_counted_leads_sum_what_each_line_carries(self):
        self.assertEqual(sensitivity.counted_leads(TABLE), {"XLBP": 45.6})
        text = sensitivity.with_leads(NETLIST, {"XLBP": 45.6})
        self.assertIn("lead=45.600u freq=38g", text)
        with self.assertRaises(sensitivity.InputError):
            sensitivity.with_leads(NETLIST, {"XLEP": 10.0})
        with self.assertRaises(sensitivity.InputError):
            sensitivity.counted_leads("net,metal\nb1p,Metal1,1\n")
        with self.assertRaises(sensitivity.InputError):
            sensitivity.counted_leads(TABLE.replace("25.6,block", "long,block"))
        with self.assertRaises(sensitivity.InputError):
            sensitivity.counted_leads("")

    def test_port_inductors_sit_between_each_coupling_mim_and_its_port(self):
        text = sensitivity.with_port_inductor(NETLIST, "130p")
        for index in (1, 2):
            for side in ("P", "N"):
                node = f"d{index}{side.lower()}"
                self.assertIn(f"XCD{index}{side} o{index}{side.lower()} {node}x cap_cmim", text)
                self.assertIn(f"LSPORT{node} {node}x {node} 130p", text)
                self.assertIn(f"XLO{index}{side} {node} OUT{index}{side} GND inductor2", text)
        self.assertIn(".subckt vco VCC GND VTUNE OUT1P OUT1N OUT2P OUT2N\n", text)
        with self.assertRaises(sensitivity.InputError):
            sensitivity.with_port_inductor(NETLIST.replace("XCD2N o2n d2n", "XCD2N o2n d2x"), "130p")

    def test_added_paths_are_read_once_each_and_bad_ones_fail(self):
        self.assertEqual(sensitivity.parse_added(["varactor=13.5p", "port=128.6p", "limiter=15p"]),
                         [("varactor", "13.5p"), ("port", "128.6p"), ("limiter", "15p")])
        text = sensitivity.with_path_inductor(NETLIST, "limiter", "15p")
        self.assertIn("LSLIMP b1lp b1p 15p", text)
        self.assertIn("XQ1P c1p b1p e1p GND", text)
        for bad in (["nopath=1p"], ["varactor"], ["varactor=ten"], ["varactor=1p", "varactor=2p"], ["varactor=p"]):
            with self.subTest(bad=bad):
                with self.assertRaises(sensitivity.InputError):
                    sensitivity.parse_added(bad)

    def test_missed_rows_are_read_and_only_new_ones_noted(self):
        text = ("tran tt: pout_dbm=-3.9\nrow output_power, met on the schematic: -3.9 dBm (at least -6) at tt\n"
                "row harmonic_2, missed on the schematic: -4.2 dBc (at most -30) at tt\n"
                "row varactor_oxide, missed on the schematic: 1.7 V (at most 1.65) at tt\n")
        self.assertEqual(sensitivity.missed_rows(text), ["harmonic_2", "varactor_oxide"])
        self.assertEqual(sensitivity.missed_rows("row core_vbc, met on the schematic\n"), [])
        self.assertEqual(sensitivity.missing_note(["harmonic_2"], ["harmonic_2", "varactor_oxide"]),
                         "  (rows newly missed: varactor_oxide)")
        self.assertEqual(sensitivity.missing_note(["harmonic_2", "varactor_oxide"], ["harmonic_2"]), "")

    def test_figures_are_read_by_whole_name_and_a_missing_one_fails(self):
        text = "tran tt: vbc_max_v=0.2587, buffer_vbc_max_v=0.23679\n"
        self.assertEqual(sensitivity.figures(text, ["vbc_max_v"]), {"vbc_max_v": [0.2587]})
        with self.assertRaises(sensitivity.InputError):
            sensitivity.figures(text, ["f_zero_ghz"])
        with self.assertRaises(sensitivity.InputError):
            sensitivity.figures("f_zero_ghz=3.5.1", ["f_zero_ghz"])


if __name__ == "__main__":
    unittest.main()
