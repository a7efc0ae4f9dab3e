import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "extract" / "kpex_wiring.py"
CASES = ROOT / "tests" / "cases" / "kpex"


class KpexTable(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="kpex_wiring_"))
        for name in ("schematic.spice", "table.csv", "magic.spice"):
            shutil.copy(CASES / name, self.folder / name)

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def run_script(self, *extra):
        result = subprocess.run([sys.executable, str(SCRIPT), "--csv", str(self.folder / "table.csv"),
                                 "--schematic", str(self.folder / "schematic.spice"),
                                 "--magic", str(self.folder / "magic.spice"), "--nets", *extra],
                                capture_output=True, text=True, timeout=60)
        return result.returncode, result.stdout

    def add_rows(self, *rows):
        with open(self.folder / "table.csv", "a", encoding="utf-8") as table:
            table.write("".join(f"{row}\n" for row in rows))

    def replace(self, name, old, new):
        path = self.folder / name
        text = path.read_text(encoding="utf-8")
        self.assertIn(old, text)
        path.write_text(text.replace(old, new), encoding="utf-8")

    def test_nets_are_mapped_and_summed(self):
        returncode, output = self.run_script()
        self.assertEqual(returncode, 0, output)
        self.assertIn("5 capacitors on schematic nets, 20.0 fF", output)
        self.assertIn("1 between parts of one net dropped (500.0 fF)", output)
        self.assertIn("1 on unnamed nets left out (0.2 fF)", output)
        self.assertRegex(output, r"GND +16\.50 fF")
        self.assertRegex(output, r"c1 +16\.00 fF")

    def test_half_of_magic_both_ways(self):
        for total, code in (("40.1f", 1), ("39.9f", 0)):
            with self.subTest(magic=total):
                (self.folder / "magic.spice").write_text(f"C0 c1 GND {total}\n")
                returncode, output = self.run_script()
                self.assertEqual(returncode, code, output)

    def test_mim_extracted_as_wiring_fails(self):
        for value, code in ((119.0, 0), (121.5, 1)):
            with self.subTest(value=value):
                shutil.copy(CASES / "table.csv", self.folder / "table.csv")
                self.add_rows(f"C9;LA,c1;OUT;{value};")
                returncode, output = self.run_script()
                self.assertEqual(returncode, code, output)
        self.assertIn("plates of XC1", output)

    def test_mim_found_in_either_order(self):
        self.add_rows("C9;OUT;LA,c1;121.5;")
        returncode, output = self.run_script()
        self.assertEqual(returncode, 1, output)
        self.assertIn("plates of XC1", output)

    def test_shorted_or_unknown_net_fails(self):
        self.add_rows("C9;LA,c1,VCC;GND;1.0;")
        returncode, output = self.run_script()
        self.assertEqual(returncode, 1, output)
        self.assertIn("joins 2 schematic nets", output)
        shutil.copy(CASES / "table.csv", self.folder / "table.csv")
        self.add_rows("C9;c7;GND;1.0;")
        returncode, output = self.run_script()
        self.assertEqual(returncode, 1, output)
        self.assertIn("which the schematic lacks", output)

    def test_garbled_table_fails(self):
        for old, new, says in (("10.0;", "ten;", "cannot be read"), ("10.0;", "-10.0;", "cannot be read"),
                               ("Capacitance [fF]", "Capacitance [pF]", "not a kpex capacitance table"),
                               ("C5;OUT;GND;4.0;", "C5;OUT;GND", "cannot read")):
            with self.subTest(new=new):
                shutil.copy(CASES / "table.csv", self.folder / "table.csv")
                self.replace("table.csv", old, new)
                returncode, output = self.run_script()
                self.assertEqual(returncode, 1, output)
                self.assertIn(says, output)

    def test_table_without_capacitors_fails(self):
        (self.folder / "table.csv").write_text((CASES / "table.csv").read_text(encoding="utf-8").splitlines()[0] + "\n",
                                               encoding="utf-8")
        returncode, output = self.run_script()
        self.assertEqual(returncode, 1, output)
        self.assertIn("no capacitor between two schematic nets", output)

    def test_missing_or_garbled_inputs_fail(self):
        for name, text, says in (("table.csv", None, "missing"), ("schematic.spice", None, "missing"),
                                 ("magic.spice", None, "missing"), ("magic.spice", "C0 c1 GND\n", "cannot read"),
                                 ("magic.spice", "X0 a b c d npn13G2\n", "holds no capacitor"),
                                 ("schematic.spice", ".subckt other A B\n.ends\n", "no subcircuit vco"),
                                 ("schematic.spice", ".subckt vco A B\nXC1 A B cap_cmim w=10u\n.ends\n",
                                  "cannot read the size")):
            with self.subTest(name=name, text=text):
                for case in ("schematic.spice", "table.csv", "magic.spice"):
                    shutil.copy(CASES / case, self.folder / case)
                if text is None:
                    (self.folder / name).unlink()
                else:
                    (self.folder / name).write_text(text)
                returncode, output = self.run_script()
                self.assertEqual(returncode, 1, output)
                self.assertIn(says, output)


if __name__ == "__main__":
    unittest.main()
