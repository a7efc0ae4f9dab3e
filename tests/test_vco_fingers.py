import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "checks" / "vco_fingers.py"
CASES = ROOT / "tests" / "cases" / "pex"


class VaractorFingers(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="vco_fingers_"))
        shutil.copy(CASES / "fingers_schematic.spice", self.folder / "schematic.spice")
        shutil.copy(CASES / "fingers_two.cir", self.folder / "layout.cir")

    def tearDown(self):
        shutil.rmtree(self.folder, ignore_errors=True)

    def run_check(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "--layout", str(self.folder / "layout.cir"),
                                 "--schematic", str(self.folder / "schematic.spice")],
                                capture_output=True, text=True, timeout=60)
        return result.returncode, result.stdout

    def edit(self, name, old, new):
        path = self.folder / name
        text = path.read_text(encoding="utf-8")
        self.assertIn(old, text)
        path.write_text(text.replace(old, new, 1), encoding="utf-8")

    def test_two_parallel_fingers_stay_two(self):
        returncode, output = self.run_check()
        self.assertEqual(returncode, 0, output)
        self.assertIn("PASS  fingers/g1p  2 fingers of W=1u L=0.13u, as XVP asks", output)
        self.assertIn("PASS  fingers/g1n  2 fingers of W=1u L=0.13u, as XVN asks", output)

    def test_two_fingers_merged_into_one_fail(self):
        shutil.copy(CASES / "fingers_merged.cir", self.folder / "layout.cir")
        returncode, output = self.run_check()
        self.assertEqual(returncode, 1, output)
        self.assertIn("FAIL  fingers/g1p  1 devices against 2; M$2 (W=2u, m=1) merges 2 fingers of 1u", output)
        self.assertIn("PASS  fingers/g1n", output)

    def test_merged_by_multiplier_fails(self):
        self.edit("layout.cir", "M$5 VTUNE g1n VTUNE GND sg13_lv_nmos L=0.13u W=1u",
                  "M$5 VTUNE g1n VTUNE GND sg13_lv_nmos L=0.13u W=1u m=2")
        returncode, output = self.run_check()
        self.assertEqual(returncode, 1, output)
        self.assertIn("M$5 (W=1u, m=2) merges 2 fingers", output)

    def test_missing_or_extra_finger_fails(self):
        for old, new, says in (("M$3 VTUNE g1p VTUNE GND", "M$3 VTUNE vvar VTUNE GND", "1 devices against 2"),
                               ("M$1 GND eref LB|tail", "M$1 VTUNE g1n VTUNE", "3 devices against 2")):
            with self.subTest(new=new):
                shutil.copy(CASES / "fingers_two.cir", self.folder / "layout.cir")
                self.edit("layout.cir", old, new)
                returncode, output = self.run_check()
                self.assertEqual(returncode, 1, output)
                self.assertIn(says, output)

    def test_size_or_terminal_difference_fails(self):
        for old, new, says in (("L=0.13u W=1u AS=0.19p AD=0.34p PS=1.38u\n+ PD=2.68u rfmode=0\nM$4",
                                "L=0.14u W=1u AS=0.19p AD=0.34p PS=1.38u\n+ PD=2.68u rfmode=0\nM$4",
                                "M$3 is W=1u L=0.14u against 1u 0.13u"),
                               ("M$4 VTUNE g1n VTUNE GND", "M$4 VTUNE g1n vvar GND", "M$4 joins VTUNE, vvar"),
                               ("M$4 VTUNE g1n VTUNE GND", "M$4 VTUNE g1n VTUNE VTUNE", "and bulk VTUNE against")):
            with self.subTest(new=new):
                shutil.copy(CASES / "fingers_two.cir", self.folder / "layout.cir")
                self.edit("layout.cir", old, new)
                returncode, output = self.run_check()
                self.assertEqual(returncode, 1, output)
                self.assertIn(says, output)

    def test_schematic_count_is_held(self):
        self.edit("schematic.spice", "ng=1 m=2 rfmode=1\nXRGP", "ng=1 m=3 rfmode=1\nXRGP")
        returncode, output = self.run_check()
        self.assertEqual(returncode, 1, output)
        self.assertIn("FAIL  fingers/g1p  2 devices against 3", output)

    def test_missing_or_garbled_input_fails(self):
        for name, text, says in (("layout.cir", None, "missing"), ("schematic.spice", None, "missing"),
                                 ("layout.cir", "garbage\n", "has no subcircuit vco"),
                                 ("layout.cir", ".SUBCKT vco g1p\nM$1 VTUNE g1p sg13_lv_nmos W=1u\n.ENDS\n",
                                  "cannot read"),
                                 ("layout.cir", ".SUBCKT vco g1p\nM$1 VTUNE g1p VTUNE GND sg13_lv_nmos L=0.13u W=one\n"
                                  ".ENDS\n", "cannot read the size of M$1"),
                                 ("schematic.spice", ".subckt vco g1p\n.ends\n", "no sg13_lv_nmos on gate g1p"),
                                 ("schematic.spice", ".subckt vco g1p g1n\nXVP VTUNE g1p VTUNE GND sg13_lv_nmos w=1u "
                                  "l=130n m=many\n.ends\n", "cannot read the size of XVP")):
            with self.subTest(name=name, text=text):
                shutil.copy(CASES / "fingers_schematic.spice", self.folder / "schematic.spice")
                shutil.copy(CASES / "fingers_two.cir", self.folder / "layout.cir")
                if text is None:
                    (self.folder / name).unlink()
                else:
                    (self.folder / name).write_text(text, encoding="utf-8")
                returncode, output = self.run_check()
                self.assertEqual(returncode, 1, output)
                self.assertIn(says, output)


if __name__ == "__main__":
    unittest.main()
