import random
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import vco_block  # noqa: E402
from vco_block import corners, read_rows, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "vco_layout.py"
MUTATE = ROOT / "tests" / "mutate_gds.py"
CELL = "vco"
LINES = ("XLBP", "XLBN", "XLEP", "XLEN", "XLC1P", "XLC1N", "XLC2P", "XLC2N", "XLC3P", "XLC3N", "XLO1P", "XLO1N", "XLO2P", "XLO2N")
BANK = "vco_bank"
SLIT_WIDTH = 2.8  # Slt.a, um
PLANE_MARGIN = 2.0  # um
RING_LAYERS = ("1/0", "14/0", "6/0", "8/0")
LISTED = ROOT / "tests" / "misses"
# The lines whose carried TopMetal2 leaves the plane, listed in tests/misses
OFF_PLANE = ("XLBP", "XLBN", "XLEP", "XLEN", "XLC1P", "XLC1N")


class VcoLayoutCheck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.work = Path(tempfile.mkdtemp(prefix="vco_layout_check_"))
        try:
            vco_block.build(cls.work)
            cls.build_error = None
        except (RuntimeError, OSError) as error:
            cls.build_error = str(error)
            return

        # geometry the mutations aim at
        leads = read_rows(cls.work / "layout" / "vco_leads.csv")
        cls.leads = {name: [row for row in leads if row["origin"] == "line" and row["carried_by"] == name]
                     for name in LINES}
        cls.outlines = {row["cell"]: corners(row) for row in read_rows(cls.work / "layout" / "vco_cells.csv")}
        layout = db.Layout()
        layout.read(str(cls.work / "gds" / f"{CELL}.gds"))
        top = layout.cell(CELL)
        markers = db.Region(top.begin_shapes_rec(layout.layer(27, 0))).merged()
        cls.markers = {}
        for name, rows in cls.leads.items():
            touched = db.Region([db.DBox(*corners(row)).to_itype(layout.dbu) for row in rows]).sized(1)
            cls.markers[name] = markers.interacting(touched).bbox().to_dtype(layout.dbu)
        bank = db.DBox(*cls.outlines[BANK]).to_itype(layout.dbu)
        bodies = (db.Region(top.begin_shapes_rec(layout.layer(128, 0))) & db.Region(bank)).merged()
        cls.bank_body = min((body.bbox() for body in bodies.each()), key=lambda box: box.left).to_dtype(layout.dbu)
        taps = (db.Region(top.begin_shapes_rec(layout.layer(1, 0)))
                & db.Region(top.begin_shapes_rec(layout.layer(14, 0))) & db.Region(bank)).merged()
        cls.bank_tap = next(taps.each()).bbox().to_dtype(layout.dbu)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work, ignore_errors=True)

    def setUp(self):
        if self.build_error:
            self.fail(f"cannot build the VCO: {self.build_error}")
        self.folder = Path(tempfile.mkdtemp(dir=self.work))
        self.gds = self.folder / f"{CELL}.gds"
        self.cells = self.folder / "vco_cells.csv"
        self.lead_table = self.folder / "vco_leads.csv"
        shutil.copy(self.work / "gds" / f"{CELL}.gds", self.gds)
        shutil.copy(self.work / "layout" / "vco_cells.csv", self.cells)
        shutil.copy(self.work / "layout" / "vco_leads.csv", self.lead_table)

    # HELPERS

    def mutate(self, *operation):
        run([sys.executable, MUTATE, self.gds, self.gds, *operation])

    def check(self, listed=LISTED):
        command = [sys.executable, str(CHECK), "--gds", str(self.gds), "--cell", CELL, "--cells", str(self.cells),
                   "--leads", str(self.lead_table)]
        if listed:
            command += ["--listed", str(listed)]
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        lines = result.stdout.splitlines()
        self.assertTrue(lines, result.stderr)
        summary = re.fullmatch(r"(\d+) passed, (\d+) failed(?:, (\d+) listed misses, which do not fail the run)?", lines[-1])
        self.assertIsNotNone(summary, result.stdout + result.stderr)
        items = {}
        for line in lines[:-1]:
            status, name, detail = line.split("  ", 2)
            items.setdefault(name, []).append((status, detail))
        statuses = [status for found in items.values() for status, _ in found]
        self.assertEqual(int(summary[1]), statuses.count("PASS"))
        self.assertEqual(int(summary[2]), statuses.count("FAIL"))
        self.assertEqual(int(summary[3] or 0), statuses.count("MISS"))
        self.assertEqual(result.returncode, 1 if int(summary[2]) else 0, result.stdout + result.stderr)
        return items

    def assertItem(self, items, name, status, *words):
        self.assertIn(name, items, items)
        for found, detail in items[name]:
            self.assertEqual(found, status, detail)
            for word in words:
                self.assertIn(word, detail)

    def edit_table(self, path, old, new):
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new, 1))

    # GOOD BLOCK

    def test_good_block_passes(self):
        items = self.check()
        for name in LINES:
            self.assertItem(items, f"{CELL}/{name}/plane", "PASS", "lie over Metal1")
        self.assertItem(items, f"{CELL}/ring", "PASS", "ptap ring closed")
        for name in (BANK, "vco_rsu"):
            self.assertItem(items, f"{CELL}/{name}/rppd", "PASS", "reaching GND")
        # L_C2 and L_C3 carry only TopMetal1 lanes, so they have no item
        for name in LINES:
            if name.startswith(("XLC2", "XLC3")):
                self.assertNotIn(f"{CELL}/{name}/carried", items)
            else:
                self.assertItem(items, f"{CELL}/{name}/carried", "MISS" if name in OFF_PLANE else "PASS")
        self.assertTrue(all(status == "PASS" or name.endswith("/carried") for name, found in items.items()
                            for status, _ in found), items)

    # CARRIED LEADS
    # The port line's rise from C_D to lead A is simulated as more of the line, so it must run over the plane.

    def rise(self):
        rows = read_rows(self.lead_table)
        return max((row for row in rows if row["carried_by"] == "XLO1P" and row["origin"] == "block"),
                   key=lambda row: float(row["y1_um"]) - float(row["y0_um"]))

    def test_carried_piece_off_the_plane_fails(self):
        x0, y0, x1, y1 = corners(self.rise())
        middle = round((y0 + y1) / 2, 3)
        self.mutate("erase", "8/0", "8/24", "--box", x0 - 3, middle - 2, x1 + 3, middle + 2)
        items = self.check()
        self.assertItem(items, f"{CELL}/XLO1P/carried", "FAIL", "is not over Metal1")
        self.assertItem(items, f"{CELL}/XLO1N/carried", "PASS")

    # Metal1 taken away beside the rise, from just inside and just outside the margin
    def test_carried_margin_limit(self):
        x0, y0, x1, y1 = corners(self.rise())
        middle = round((y0 + y1) / 2, 3)
        for offset, status in ((PLANE_MARGIN - 0.01, "FAIL"), (PLANE_MARGIN, "PASS")):
            with self.subTest(offset=offset):
                shutil.copy(self.work / "gds" / f"{CELL}.gds", self.gds)
                self.mutate("erase", "8/0", "8/24", "--box", round(x1 + offset, 3), middle - 2, round(x1 + offset + 4, 3), middle + 2)
                self.assertItem(self.check(), f"{CELL}/XLO1P/carried", status)

    def test_slit_across_carried_piece_fails(self):
        x0, y0, x1, y1 = corners(self.rise())
        middle = round((y0 + y1) / 2, 3)
        self.mutate("add", "8/24", x0 - 2, middle - SLIT_WIDTH / 2, x1 + 2, middle + SLIT_WIDTH / 2)
        self.assertItem(self.check(), f"{CELL}/XLO1P/carried", "FAIL", "crosses the strip")

    def test_unlisted_off_plane_lead_fails(self):
        listed = self.folder / "misses"
        listed.write_text("# only one half listed\ncarried XLBP\n")
        items = self.check(listed)
        self.assertItem(items, f"{CELL}/XLBP/carried", "MISS")
        self.assertItem(items, f"{CELL}/XLBN/carried", "FAIL", "vb1f")
        items = self.check(listed=None)
        self.assertItem(items, f"{CELL}/XLBP/carried", "FAIL")

    def test_missing_or_garbled_listed_file_fails(self):
        garbled = self.folder / "garbled"
        garbled.write_bytes(b"carried \xff\xfe XLBP\n")
        for listed in (self.folder / "absent", garbled):
            with self.subTest(listed=listed.name):
                self.assertItem(self.check(listed), f"{CELL}/listed", "FAIL")

    # PORT LINES
    # A port line of 14 um strip overhangs the 50 um output loop under it; its side may reach 65 um before its
    # marker comes within the wide TopMetal2 space (5 um) of the next output column.

    def build_with_port_side(self, side):
        design = self.folder / "vco_port.toml"
        text = vco_block.DESIGN.read_text()
        old = "port = { width_um = 14.0, outer_um = 61.0,"
        self.assertIn(old, text)
        design.write_text(text.replace(old, f"port = {{ width_um = 14.0, outer_um = {side},"))
        return subprocess.run([str(vco_block.SPIRELAY), "build", str(design), "--out", str(self.folder / "build"),
                               "--devices", str(self.work / "pcells")], capture_output=True, text=True, timeout=120)

    def test_port_line_at_the_widest_side_builds(self):
        result = self.build_with_port_side(65.0)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_port_line_just_too_wide_is_refused(self):
        result = self.build_with_port_side(65.5)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("LO2 of 65.5 um side reaches within 5 um of the loop or output column to its right", result.stdout + result.stderr)

    # TUNE BYPASS
    # Nine 10 um units a side fill the axis from under the tail strap's bus to 2 um over the tail mirror; ten do not.

    def build_with_tune_units(self, units):
        design = self.folder / "vco_tune.toml"
        text = vco_block.DESIGN.read_text()
        old = "tune_bypass_units = 18"
        self.assertIn(old, text)
        design.write_text(text.replace(old, f"tune_bypass_units = {units}"))
        return subprocess.run([str(vco_block.SPIRELAY), "build", str(design), "--out", str(self.folder / "build"),
                               "--devices", str(self.work / "pcells")], capture_output=True, text=True, timeout=120)

    def test_tune_bypass_of_eighteen_units_builds(self):
        result = self.build_with_tune_units(18)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)

    def test_tune_bypass_one_row_too_tall_is_refused(self):
        result = self.build_with_tune_units(20)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("the tune bypass, 10 units of 10 um a side, reaches", result.stdout + result.stderr)
        self.assertIn("give fewer units", result.stdout + result.stderr)

    # PLANE

    def test_base_plane_removed_fails(self):
        box = self.markers["XLBP"]
        self.mutate("drop", "8/0", "--at", box.center().x, box.center().y)
        items = self.check()
        self.assertItem(items, f"{CELL}/XLBP/plane", "FAIL", "XLBP and its leads", "is not over Metal1")
        self.assertItem(items, f"{CELL}/XLBN/plane", "PASS")
        self.assertItem(items, f"{CELL}/ring", "PASS")

    # Metal1 taken away beyond the far end of one L_B lead, from just inside and just outside the margin
    def test_plane_margin_limit(self):
        lead = max(self.leads["XLBP"], key=lambda row: float(row["y0_um"]))
        x0, y0, x1, y1 = corners(lead)
        for offset, status in ((PLANE_MARGIN - 0.01, "FAIL"), (PLANE_MARGIN, "PASS")):
            with self.subTest(offset=offset):
                shutil.copy(self.work / "gds" / f"{CELL}.gds", self.gds)
                self.mutate("erase", "8/0", "--box", round(x1 + offset, 3), y0 - 3, x1 + 10, y1 + 3)
                self.assertItem(self.check(), f"{CELL}/XLBP/plane", status)

    # The slit stands 8 um above the loop's middle, where the plane's own slits leave the loop's outer strip.
    def test_slit_across_loop_fails(self):
        box = self.markers["XLEP"]
        width = float(self.leads["XLEP"][0]["width_um"])
        middle = round(box.center().y + 8.0, 3)
        self.mutate("add", "8/24", round(box.left - 2, 3), middle - SLIT_WIDTH / 2, round(box.left + width + 2, 3),
                    middle + SLIT_WIDTH / 2)
        items = self.check()
        self.assertItem(items, f"{CELL}/XLEP/plane", "FAIL", "crosses the strip")
        self.assertItem(items, f"{CELL}/XLEN/plane", "PASS")

    # An L_B lead is as long as it is wide and leaves the marker along x, so a slit under it must run along x.
    # The slit stands 2.5 um below the lead's middle, clear of the block's own slits there.
    def test_slit_under_square_lead(self):
        lead = max(self.leads["XLBP"], key=lambda row: float(row["y0_um"]))
        x0, y0, x1, y1 = corners(lead)
        centre = ((x0 + x1) / 2, (y0 + y1) / 2 - 2.5)
        for along, across, status in ((10.0, SLIT_WIDTH, "PASS"), (SLIT_WIDTH, 10.0, "FAIL")):
            with self.subTest(along=along, across=across):
                shutil.copy(self.work / "gds" / f"{CELL}.gds", self.gds)
                self.mutate("add", "8/24", round(centre[0] - along / 2, 3), round(centre[1] - across / 2, 3),
                            round(centre[0] + along / 2, 3), round(centre[1] + across / 2, 3))
                words = ("crosses the strip",) if status == "FAIL" else ()
                self.assertItem(self.check(), f"{CELL}/XLBP/plane", status, *words)

    def test_marker_without_leads_fails(self):
        rows = self.lead_table.read_text().splitlines()
        self.lead_table.write_text("\n".join(row for row in rows if ",XLBP," not in row) + "\n")
        items = self.check()
        self.assertItem(items, f"{CELL}/plane", "FAIL", "has no line leads")
        self.assertNotIn(f"{CELL}/XLBP/plane", items)

    # RING

    def test_ring_cut_fails(self):
        self.mutate("cut-ring", *RING_LAYERS, "--side", "left", "--width", 10)
        items = self.check()
        self.assertItem(items, f"{CELL}/ring", "FAIL", "ptap ring is open")
        self.assertItem(items, f"{CELL}/XLBP/plane", "PASS")

    def test_outline_outside_ring_fails(self):
        x0, y0, x1, y1 = self.outlines[BANK]
        self.edit_table(self.cells, f"{BANK},{x0:.3f},{y0:.3f}", f"{BANK},-5.000,{y0:.3f}")
        self.assertItem(self.check(), f"{CELL}/ring", "FAIL", "outside the ring's hole")

    # RPPD

    def test_bank_tie_removed_fails(self):
        self.mutate("erase", "14/0", "--box", *self.outlines[BANK])
        items = self.check()
        self.assertItem(items, f"{CELL}/{BANK}/rppd", "FAIL", "no ptap tie")
        self.assertItem(items, f"{CELL}/vco_rsu/rppd", "PASS")

    def test_bank_tie_cut_from_ground_fails(self):
        tap = self.bank_tap
        self.mutate("moat", "8/0", "--at", round(tap.left + 0.1, 3), round(tap.bottom + 0.1, 3), "--gap", 0.3,
                    "--width", 1, "--clear", "19/0")
        items = self.check()
        self.assertItem(items, f"{CELL}/{BANK}/rppd", "FAIL", "does not reach GND")
        self.assertItem(items, f"{CELL}/vco_rsu/rppd", "PASS")

    def test_body_over_nwell_fails(self):
        body = self.bank_body
        self.mutate("add", "31/0", round(body.left - 1, 3), round(body.bottom - 1, 3), round(body.right + 1, 3),
                    round(body.top + 1, 3))
        self.assertItem(self.check(), f"{CELL}/{BANK}/rppd", "FAIL", "over NWell")

    def test_body_outside_outlines_fails(self):
        rows = self.cells.read_text().splitlines()
        self.cells.write_text("\n".join(row for row in rows if not row.startswith(f"{BANK},")) + "\n")
        self.assertItem(self.check(), f"{CELL}/rppd", "FAIL", "lies in no cell outline")

    def test_ground_label_removed_fails(self):
        for layer in ("134/25", "67/25"):
            self.mutate("unlabel", layer, "GND")
        self.assertItem(self.check(), f"{CELL}/rppd", "FAIL", "no GND label")

    # BAD INPUT

    def test_missing_inputs_fail(self):
        for item in ("gds", "cells", "leads"):
            with self.subTest(item=item):
                self.setUp()
                {"gds": self.gds, "cells": self.cells, "leads": self.lead_table}[item].unlink()
                self.assertItem(self.check(), f"{CELL}/{item}", "FAIL", "missing")

    def test_garbled_gds_fails(self):
        self.gds.write_bytes(random.Random(17).randbytes(4096))
        self.assertItem(self.check(), f"{CELL}/gds", "FAIL", "cannot read")

    def test_wrong_cell_fails(self):
        result = subprocess.run([sys.executable, str(CHECK), "--gds", str(self.gds), "--cell", "nocell",
                                 "--cells", str(self.cells), "--leads", str(self.lead_table)],
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("FAIL  nocell/gds", result.stdout)
        self.assertIn("has no cell nocell", result.stdout)

    def test_word_for_number_fails(self):
        for item in ("cells", "leads"):
            with self.subTest(item=item):
                self.setUp()
                table = {"cells": self.cells, "leads": self.lead_table}[item]
                lines = table.read_text().splitlines()
                fields = lines[4].split(",")
                column = 2 if item == "leads" else 1
                fields[column] = "left"
                lines[4] = ",".join(fields)
                table.write_text("\n".join(lines) + "\n")
                self.assertItem(self.check(), f"{CELL}/{item}", "FAIL", "line 5", "'left' is not a number")

    def test_short_row_fails(self):
        with self.lead_table.open("a") as table:
            table.write("b1p,TopMetal2,1.0,2.0\n")
        self.assertItem(self.check(), f"{CELL}/leads", "FAIL", "4 fields")

    def test_table_without_columns_fails(self):
        self.cells.write_text("name,left,bottom\nvco_core,1,2\n")
        self.assertItem(self.check(), f"{CELL}/cells", "FAIL", "no column cell")

    def test_table_without_line_leads_fails(self):
        rows = self.lead_table.read_text().splitlines()
        self.lead_table.write_text("\n".join(row for row in rows if ",line," not in row) + "\n")
        self.assertItem(self.check(), f"{CELL}/leads", "FAIL", "no line leads")


if __name__ == "__main__":
    unittest.main()
