import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import vco_matching_line as matching  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = (CASES / "matching_line.sp").read_text()
SIZE = (CASES / "matching_line_size.txt").read_text()
ROWS = [
    {"name": "startup_margin", "figure": "zin.startup_ratio", "min": 1.2},
    {"name": "centre_frequency", "figure": "tran.fcenter_ghz", "min": 34, "max": 42, "corners": ["tt"]},
    {"name": "core_vbc", "figure": "tran.vbc_max_v", "max": 0.3},
    {"name": "harmonic_2", "figure": "tran.h2_dbc", "max": -30, "stretch": True},
    {"name": "phase_noise", "figure": "noise.pn_1mhz_dbc", "max": -85, "stretch": True},
]
HELD = {"startup_ratio": [4.3, 4.8], "fcenter_ghz": [38.4], "vbc_max_v": [0.259], "h2_dbc": [-6.3]}


class MatchingLine(unittest.TestCase):
    def test_line_joins_the_core_collector_to_the_moved_buffer_emitter_on_both_halves(self):
        text = matching.with_matching_line(NETLIST, 5, 25, 20)
        self.assertIn("XQ3P c3p vb2 e3p GND npn13G2 Nx=10\n"
                      "XLMP c1p e3p GND inductor2 w=5u s=5u d=15u nr_r=1 lead=40u freq=38g\n", text)
        self.assertIn("XQ3N c3n vb2 e3n GND npn13G2 Nx=10\n"
                      "XLMN c1n e3n GND inductor2 w=5u s=5u d=15u nr_r=1 lead=40u freq=38g\n", text)
        self.assertIn("XQ1P c1p b1p e1p GND", text)
        self.assertIn("XLC1P c3p VCC GND inductor2 w=5u s=5u d=70u nr_r=1 lead=40u freq=38g\n", text)

    def test_fractional_sizes_are_written_as_spirelay_writes_them(self):
        text = matching.with_matching_line(NETLIST, 2.5, 20, 12.5)
        self.assertIn("XLMP c1p e3p GND inductor2 w=2.5u s=5u d=15u nr_r=1 lead=25u freq=38g", text)
        self.assertEqual([matching.si(value) for value in (5e-6, 40e-6, 1.5e-5, 38e9, 0)], ["5u", "40u", "15u", "38g", "0"])

    def test_missing_or_moved_instances_fail(self):
        for netlist in (NETLIST.replace("XQ3N c3n vb2 c1n GND npn13G2 Nx=10\n", ""),
                        NETLIST.replace("XLC1N", "XLC9N"),
                        matching.with_matching_line(NETLIST, 5, 25, 20)):
            with self.subTest(netlist=netlist[-200:]):
                with self.assertRaises(matching.InputError):
                    matching.with_matching_line(netlist, 5, 25, 20)

    def test_garbled_sizes_fail(self):
        for width, outer, lead in ((0, 25, 20), (-5, 25, 20), (5, 10, 20), (5, 25, 0)):
            with self.subTest(width=width, outer=outer, lead=lead):
                with self.assertRaises(matching.InputError):
                    matching.with_matching_line(NETLIST, width, outer, lead)
        for garbled in ("s=5u", "s=five"), ("freq=38g", "freq"):
            with self.subTest(garbled=garbled):
                with self.assertRaises(matching.InputError):
                    matching.closed_form(NETLIST.replace(*garbled), 5, 25, 20)
        for text in ("5x", "", "u5", "5..0u"):
            with self.subTest(text=text):
                with self.assertRaises(matching.InputError):
                    matching.number(text)

    def test_closed_form_values_and_lvs_words_are_read(self):
        line = matching.sized(SIZE)
        self.assertEqual(line["length_um"], 115.0)
        self.assertAlmostEqual(line["l_nh"], 0.0398)
        self.assertEqual(line["lvs"], "w=5u s=5u d=15u nr_r=1")
        self.assertIn(f" {line['lvs']} ", matching.with_matching_line(NETLIST, 5, 25, 20))
        for garbled in ("", SIZE.replace("0.0398", "x"), SIZE.replace(" lvs", ""), SIZE + SIZE.splitlines()[1],
                        SIZE.replace("w=5u s=5u d=15u nr_r=1", "")):
            with self.subTest(garbled=garbled):
                with self.assertRaises(matching.InputError):
                    matching.sized(garbled)

    def test_a_case_just_past_each_limit_misses(self):
        self.assertEqual(matching.misses(ROWS, HELD, "tt"), [("harmonic_2", -6.3, "at most -30")])
        cases = [("startup_ratio", [1.2], []), ("startup_ratio", [1.1999], ["startup_margin"]),
                 ("vbc_max_v", [0.3], []), ("vbc_max_v", [0.3001], ["core_vbc"]),
                 ("fcenter_ghz", [33.99], ["centre_frequency"]), ("fcenter_ghz", [42.01], ["centre_frequency"])]
        for figure, values, missed in cases:
            with self.subTest(figure=figure, values=values):
                found = matching.misses(ROWS, {**HELD, figure: values}, "tt")
                self.assertEqual([name for name, _, _ in found if name != "harmonic_2"], missed)

    def test_the_worst_value_is_picked_in_either_order(self):
        for values in ([1.1, 1.3], [1.3, 1.1]):
            self.assertIn(("startup_margin", 1.1, "at least 1.2"), matching.misses(ROWS, {**HELD, "startup_ratio": values}, "tt"))
        for values in ([0.31, 0.29], [0.29, 0.31]):
            self.assertIn(("core_vbc", 0.31, "at most 0.3"), matching.misses(ROWS, {**HELD, "vbc_max_v": values}, "tt"))

    def test_a_row_of_another_corner_is_left_and_a_missing_figure_fails(self):
        found = matching.misses(ROWS, {**HELD, "fcenter_ghz": [45.0]}, "slow_hot")
        self.assertNotIn("centre_frequency", [name for name, _, _ in found])
        for figure in ("vbc_max_v", "startup_ratio"):
            with self.subTest(figure=figure):
                with self.assertRaises(matching.InputError):
                    matching.misses(ROWS, {name: values for name, values in HELD.items() if name != figure}, "tt")
                with self.assertRaises(matching.InputError):
                    matching.misses(ROWS, {**HELD, figure: []}, "tt")

    def test_limits_are_read_and_garbled_or_empty_ones_fail(self):
        found = matching.rows([(ROOT / path).read_text() for path in matching.LIMITS])
        rows = {row["name"]: row for row in found}
        self.assertEqual(rows["core_vbc"]["max"], 0.3)
        self.assertEqual(rows["buffer_vbc"]["max"], 0.3)
        self.assertIn("harmonic_2", matching.stretch(found))
        for texts in ([""], ["[[spec]\nname = 1"]):
            with self.subTest(texts=texts):
                with self.assertRaises(matching.InputError):
                    matching.rows(texts)

    def test_signoff_missing_other_rows_than_the_limits_fails(self):
        def simulate(bench, names, corner, missed):
            missed.extend(reported)
            return {name: HELD.get(name, [1.0]) for name in names}

        saved = matching.simulate
        matching.simulate = simulate
        try:
            reported = ["harmonic_2"]
            values, missed = matching.run_corner("tt", ROWS)
            self.assertEqual([name for name, _, _ in missed], ["harmonic_2"])
            self.assertEqual(values["vbc_max_v"], [0.259])
            for reported in ([], ["harmonic_2", "core_vbc"]):
                with self.subTest(reported=reported):
                    with self.assertRaises(matching.InputError):
                        matching.run_corner("tt", ROWS)
        finally:
            matching.simulate = saved


if __name__ == "__main__":
    unittest.main()
