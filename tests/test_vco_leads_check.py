import csv
import io
import itertools
import math
import random
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "vco_leads.py"
MUTATE = ROOT / "tests" / "mutate_gds.py"
CELL = "vco"
TANK_NETS = ("b1p", "e1p", "c1p", "c3p")
TOP_METAL1 = "126/0"
CLEARANCE_UM = 2.0
STUB_UM = (10.0, 2.0)  # unrecorded strap, along and across

sys.path.insert(0, str(ROOT / "checks"))

import vco_leads  # noqa: E402

sys.path.insert(0, str(ROOT / "tests"))

import vco_block  # noqa: E402
from vco_block import DESIGN, corners, read_rows, run  # noqa: E402


def strap(line, x0, y0, length, width, along_x=True, metal="TopMetal1", origin="block", net="e1p", carried_by="-"):
    box = (x0, y0, x0 + length, y0 + width) if along_x else (x0, y0, x0 + width, y0 + length)
    inductance = round(vco_leads.bar_inductance_ph(length, width, vco_leads.thickness(metal)), 2)
    return vco_leads.Row(line, net, metal, box, width, length, origin, carried_by, inductance)


# The table with its first data row's fields changed
def first_row(text, change):
    lines = text.splitlines()
    index = next(number for number, line in enumerate(lines) if line and not line.startswith("#") and not line.startswith("net,"))
    lines[index] = ",".join(change(lines[index].split(",")))
    return "\n".join(lines) + "\n"


# Length of a bar whose inductance is the target, by bisection
def length_for(target_ph, width_um, metal):
    low, high = width_um + vco_leads.thickness(metal), 10000.0
    for _ in range(200):
        middle = (low + high) / 2
        if vco_leads.bar_inductance_ph(middle, width_um, vco_leads.thickness(metal)) < target_ph:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def row_line(row):
    return ",".join([row.net, row.metal, *(f"{value:.3f}" for value in row.box), f"{row.width:.3f}",
                     f"{row.length:.3f}", row.origin, row.carried_by, f"{row.inductance:.2f}"])


# One end box of a recorded piece, `depth` um long: beyond its end (outward) or inside it
def end_box(layout, row, end, depth, outward):
    box = vco_leads.to_box(layout, row.box)
    step = round(depth / layout.dbu)
    if row.along_x:
        edge = box.left if end == "low" else box.right
        sign = -1 if (end == "low") == outward else 1
        x0, x1 = sorted((edge, edge + sign * step))
        return db.Box(x0, box.bottom, x1, box.top)
    edge = box.bottom if end == "low" else box.top
    sign = -1 if (end == "low") == outward else 1
    y0, y1 = sorted((edge, edge + sign * step))
    return db.Box(box.left, y0, box.right, y1)


def stub_box(layout, row, end):
    along, across = (round(value / layout.dbu) for value in STUB_UM)
    tip = end_box(layout, row, end, STUB_UM[0], True)
    centre = tip.center()
    if row.along_x:
        return db.Box(tip.left, centre.y - across // 2, tip.right, centre.y + across // 2)
    return db.Box(centre.x - across // 2, tip.bottom, centre.x + across // 2, tip.top)


def um(layout, box):
    return [f"{value * layout.dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top)]


# The cell outlines that the build writes beside the lead table, by name
def cells_of(path):
    return [(row["cell"], corners(row)) for row in read_rows(path)]


def outlines_of(path):
    return [box for _, box in cells_of(path)]


class VcoLeadsCheck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.work = Path(tempfile.mkdtemp(prefix="vco_leads_check_"))
        try:
            vco_block.build(cls.work)
            cls.rows = vco_leads.read_leads(cls.work / "layout" / "vco_leads.csv")
            cls.limits, cls.shared = vco_leads.read_limits(DESIGN)
            cls.strap_end = cls.free_strap_end()
            cls.build_error = None
        except (RuntimeError, OSError, vco_leads.InputError) as error:
            cls.build_error = str(error)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.work, ignore_errors=True)

    # A block TopMetal1 strap of a tank net with an end that can grow by a stub into free space and can lose
    # 1 % of its length without touching another recorded piece or a via cut
    @classmethod
    def free_strap_end(cls):
        layout = db.Layout()
        layout.read(str(cls.work / "gds" / f"{CELL}.gds"))
        block = vco_leads.Block(layout, layout.cell(CELL))
        metal = block.metals[vco_leads.LEVEL["TopMetal1"]]
        cuts = block.cuts[vco_leads.LEVEL["Metal5"]] + block.cuts[vco_leads.LEVEL["TopMetal1"]]
        outlines = db.Region()
        for box in outlines_of(cls.work / "layout" / "vco_cells.csv"):
            outlines.insert(vco_leads.to_box(layout, box))
        margin = round(CLEARANCE_UM / layout.dbu)
        for net in TANK_NETS:
            for row in cls.rows:
                if (row.net, row.metal, row.origin) != (net, "TopMetal1", "block"):
                    continue
                for end in ("low", "high"):
                    reach = db.Region(end_box(layout, row, end, STUB_UM[0], True).enlarged(margin, margin))
                    inner = db.Region(end_box(layout, row, end, 0.01 * row.length, False))
                    others = [other for other in cls.rows if other is not row and other.metal == row.metal
                              and not (db.Region(vco_leads.to_box(layout, other.box)) & inner).is_empty()]
                    free = ((metal - db.Region(vco_leads.to_box(layout, row.box))) & reach).is_empty() and \
                        (outlines & reach).is_empty() and (block.marker & reach).is_empty()
                    if free and not others and (cuts & inner).is_empty():
                        return layout, row, end
        raise RuntimeError(f"no TopMetal1 strap of {', '.join(TANK_NETS)} has a free end")

    def setUp(self):
        if self.build_error:
            self.fail(self.build_error)

    # HELPERS

    def case(self):
        folder = Path(tempfile.mkdtemp(dir=self.work))
        shutil.copy(self.work / "gds" / f"{CELL}.gds", folder / "vco.gds")
        shutil.copy(self.work / "layout" / "vco_leads.csv", folder / "leads.csv")
        shutil.copy(self.work / "layout" / "vco_cells.gds", folder / "cells.gds")
        shutil.copy(DESIGN, folder / "design.toml")
        return folder

    def mutate(self, folder, *operation):
        gds = folder / "vco.gds"
        run([sys.executable, MUTATE, gds, gds, *operation])

    def edit_leads(self, folder, keep=lambda record: True, change=lambda record: record, extra=()):
        path = folder / "leads.csv"
        lines = path.read_text().splitlines()
        comment = [line for line in lines if line.startswith("#")]
        reader = csv.DictReader([line for line in lines if not line.startswith("#")])
        out = io.StringIO()
        writer = csv.DictWriter(out, fieldnames=reader.fieldnames, lineterminator="\n")
        writer.writeheader()
        for record in reader:
            if keep(record):
                writer.writerow(change(record))
        path.write_text("\n".join(comment) + "\n" + out.getvalue() + "".join(row_line(row) + "\n" for row in extra))

    def check(self, folder, **overrides):
        paths = {"gds": folder / "vco.gds", "cell": CELL, "leads": folder / "leads.csv",
                 "cell-metal": folder / "cells.gds", "design": folder / "design.toml", **overrides}
        command = [sys.executable, CHECK]
        for option, value in paths.items():
            command += [f"--{option}", str(value)]
        result = subprocess.run([str(word) for word in command], capture_output=True, text=True, timeout=120)
        lines = result.stdout.splitlines()
        self.assertTrue(lines, result.stderr)
        summary = re.fullmatch(r"(\d+) passed, (\d+) failed, (\d+) listed misses, which do not fail the run", lines[-1])
        self.assertIsNotNone(summary, result.stdout + result.stderr)
        items, notes = {}, []
        for line in lines[:-1]:
            status, name, detail = line.split("  ", 2)
            if status in ("NOTE", "INFO"):
                notes.append((status, name, detail))
            else:
                self.assertIn(status, ("PASS", "FAIL", "MISS"), line)
                items[name] = (status, detail)
        self.assertEqual(int(summary[1]), sum(status == "PASS" for status, _ in items.values()))
        self.assertEqual(int(summary[2]), sum(status == "FAIL" for status, _ in items.values()))
        self.assertEqual(int(summary[3]), sum(status == "MISS" for status, _ in items.values()))
        self.assertEqual(result.returncode, 1 if int(summary[2]) else 0, result.stdout + result.stderr)
        return items, notes

    def assertItem(self, items, name, status, *words):
        self.assertIn(f"{CELL}/{name}", items, items)
        self.assertEqual(items[f"{CELL}/{name}"][0], status, items[f"{CELL}/{name}"][1])
        for word in words:
            self.assertIn(word, items[f"{CELL}/{name}"][1])

    def assertFails(self, folder, item, *words, **overrides):
        items, _ = self.check(folder, **overrides)
        self.assertItem(items, item, "FAIL", *words)

    # REAL BLOCK

    def test_real_block_passes_nets_drawn_counted(self):
        items, notes = self.check(self.case())
        nets = vco_leads.rf_nets(self.limits, self.shared)
        self.assertEqual(len(nets), 23)
        for net in ("VTUNE", "g1p", "d1p", "d2n", "OUT1P"):
            self.assertIn(net, nets)
        self.assertItem(items, "nets", "PASS")
        self.assertItem(items, "drawn", "PASS")
        for net in nets:
            self.assertItem(items, f"counted/{net}", "PASS", "leftover 0.00 um2")
            self.assertIn(f"{CELL}/limit/{net}", items)
        lines = {row.carried_by for row in self.rows if row.carried_by not in ("-", vco_leads.BIAS)}
        self.assertEqual({name for status, name, _ in notes if status == "INFO"},
                         {f"{CELL}/lead/{line}" for line in lines})

    # COUNTED

    def test_strap_past_recorded_length(self):
        layout, row, end = self.strap_end
        for fraction, status in ((0.01, "FAIL"), (0.009, "PASS")):
            with self.subTest(past=fraction):
                folder = self.case()
                depth = math.ceil(fraction * row.length / layout.dbu - 1e-9) * layout.dbu
                self.mutate(folder, "add", TOP_METAL1, *um(layout, end_box(layout, row, end, depth, True)))
                items, notes = self.check(folder)
                self.assertItem(items, f"counted/{row.net}", status)
                slivers = [detail for kind, name, detail in notes if name == f"{CELL}/counted/{row.net}"]
                self.assertEqual(len(slivers), 0 if status == "FAIL" else 1, notes)
                self.assertItem(items, "drawn", "PASS")

    def test_strap_drawn_shorter_passes(self):
        layout, row, end = self.strap_end
        folder = self.case()
        trim = end_box(layout, row, end, 0.005 * row.length, False)
        self.mutate(folder, "erase", TOP_METAL1, "--box", *um(layout, trim))
        items, _ = self.check(folder)
        self.assertItem(items, f"counted/{row.net}", "PASS")
        self.assertItem(items, "drawn", "PASS", "99.50 %", f"line {row.line} ")

    def test_unrecorded_strap_on_b1p_fails(self):
        layout, row, end = self.strap_end
        self.assertEqual(row.net, "b1p", "the free strap end is no longer on b1p")
        folder = self.case()
        self.mutate(folder, "add", TOP_METAL1, *um(layout, stub_box(layout, row, end)))
        items, _ = self.check(folder)
        self.assertItem(items, "counted/b1p", "FAIL", "TopMetal1 10.000 x 2.000 um")

    # DRAWN

    def test_recorded_piece_off_metal(self):
        layout, row, end = self.strap_end
        key = [f"{value:.3f}" for value in row.box]
        for shift, status in ((0.011, "FAIL"), (0.009, "PASS")):
            with self.subTest(shift=shift):
                folder = self.case()
                step = shift * row.length * (-1 if end == "low" else 1)
                columns = ("x0_um", "x1_um") if row.along_x else ("y0_um", "y1_um")

                def moved(record):
                    if [record[column] for column in ("x0_um", "y0_um", "x1_um", "y1_um")] == key and \
                            record["net"] == row.net and record["metal"] == row.metal:
                        for column in columns:
                            record[column] = f"{float(record[column]) + step:.3f}"
                    return record

                self.edit_leads(folder, change=moved)
                items, _ = self.check(folder)
                self.assertItem(items, "drawn", status)

    def test_piece_not_drawn_fails(self):
        folder = self.case()
        self.edit_leads(folder, extra=[strap(999, 5.0, 5.0, 30.0, 5.0, net="c3p")])
        self.assertFails(folder, "drawn", "c3p TopMetal1 30.000 um", "0.0 %")

    # NETS

    def test_net_rows_deleted_fails(self):
        folder = self.case()
        self.edit_leads(folder, keep=lambda record: record["net"] != "c1n")
        items, _ = self.check(folder)
        self.assertItem(items, "nets", "FAIL", "c1n: no rows")
        self.assertItem(items, "counted/c1n", "FAIL")

    def test_net_label_removed_fails(self):
        folder = self.case()
        self.mutate(folder, "unlabel", "134/25", "OUT2N")
        self.assertFails(folder, "nets", "OUT2N: no label")

    # LIMIT

    def test_limit(self):
        limit = self.limits["e1"]
        for origin, metal, width, share in (("block", "TopMetal1", 5.0, 1), ("cell", "Metal3", 1.0, 3)):
            for excess, status in ((0.02, "FAIL"), (-0.02, "PASS")):
                with self.subTest(origin=origin, excess=excess):
                    folder = self.case()
                    length = length_for((limit + excess) * share, width, metal)
                    synthetic = strap(999, 10.0, 10.0, round(length, 3), width, metal=metal, origin=origin)
                    self.edit_leads(folder, keep=lambda record: record["net"] != "e1p" or record["carried_by"] != "-",
                                    extra=[synthetic])
                    items, _ = self.check(folder)
                    self.assertItem(items, "limit/e1p", status, f"{limit + excess:.2f} pH uncounted")

    def test_carried_rows_are_not_limited(self):
        folder = self.case()
        length = length_for(self.limits["e1"] * 10, 5.0, "TopMetal1")
        synthetic = strap(999, 10.0, 10.0, round(length, 3), 5.0, carried_by="XLEP")
        self.edit_leads(folder, keep=lambda record: record["net"] != "e1p" or record["carried_by"] != "-",
                        extra=[synthetic])
        items, _ = self.check(folder)
        self.assertItem(items, "limit/e1p", "PASS", "0.00 pH uncounted")

    def test_shared_net_limit_holds_both_halves_together(self):
        limit = self.limits["VTUNE"]
        for excess, status in ((0.02, "FAIL"), (-0.02, "PASS")):
            with self.subTest(excess=excess):
                folder = self.case()
                # Two equal halves far apart, so that they are never grouped, summing to the limit and a little
                length = length_for((limit + excess) / 2, 1.0, "Metal2")
                halves = [strap(998, 10.0, 10.0, round(length, 3), 1.0, metal="Metal2", net="VTUNE"),
                          strap(999, 10.0, 300.0, round(length, 3), 1.0, metal="Metal2", net="VTUNE")]
                self.edit_leads(folder, keep=lambda record: record["net"] != "VTUNE" or record["carried_by"] != "-",
                                extra=halves)
                items, _ = self.check(folder)
                self.assertItem(items, "limit/VTUNE", status, "(VTUNE)")
                self.assertNotIn(f"{CELL}/limit/VTUNEP", items)

    def test_bias_rows_are_recorded_but_not_limited(self):
        folder = self.case()
        length = length_for(self.limits["VTUNE"] * 10, 1.0, "Metal2")
        synthetic = strap(999, 10.0, 10.0, round(length, 3), 1.0, metal="Metal2", net="VTUNE", carried_by=vco_leads.BIAS)
        self.edit_leads(folder, keep=lambda record: record["net"] != "VTUNE" or record["carried_by"] != "-",
                        extra=[synthetic])
        items, notes = self.check(folder)
        self.assertItem(items, "limit/VTUNE", "PASS", "0.00 pH uncounted")
        self.assertNotIn(f"{CELL}/lead/{vco_leads.BIAS}", {name for _, name, _ in notes})

    def test_bias_rows_removed_leave_the_fan_uncounted(self):
        folder = self.case()
        self.edit_leads(folder, keep=lambda record: record["carried_by"] != vco_leads.BIAS)
        self.assertFails(folder, "counted/VTUNE", "metal that no row records")

    def test_garbled_shared_limits_fail(self):
        text = DESIGN.read_text()
        cases = {
            "not a number": text.replace("VTUNE = 3.6", 'VTUNE = "3.6"'),
            "negative": text.replace("VTUNE = 3.6", "VTUNE = -0.1"),
            "in both tables": text.replace("g1 = 1.8", "g1 = 1.8\nVTUNE = 3.6"),
        }
        for name, changed in cases.items():
            with self.subTest(case=name):
                folder = self.case()
                (folder / "design.toml").write_text(changed)
                self.assertNotEqual(changed, text)
                self.assertFails(folder, "design", "VTUNE")

    def test_shared_key_is_not_split_into_sides(self):
        self.assertEqual(vco_leads.rf_nets({"VTUNE": 1.0, "g1": 1.0, "OUT1": 1.0}, {"VTUNE"}),
                         {"VTUNE": "VTUNE", "g1p": "g1", "g1n": "g1", "OUT1P": "OUT1", "OUT1N": "OUT1"})

    def test_inductance_disagreeing_with_geometry_fails(self):
        folder = self.case()
        wrong = strap(999, 10.0, 10.0, 30.0, 5.0)
        wrong.inductance += 1.0
        self.edit_leads(folder, extra=[wrong])
        self.assertFails(folder, "limit/e1p", "disagrees")

    def test_listed_miss_does_not_fail_but_another_net_does(self):
        limit = self.limits["e1"]
        folder = self.case()
        length = length_for(limit + 1.0, 5.0, "TopMetal1")
        over = [strap(998, 10.0, 10.0, round(length, 3), 5.0), strap(999, 10.0, 40.0, round(length, 3), 5.0, net="e1n")]
        self.edit_leads(folder, keep=lambda record: not record["net"].startswith("e1") or record["carried_by"] != "-",
                        extra=over)
        listed = folder / "misses"
        listed.write_text("# known\nlead e1p   # a listed miss\nhand vox_max_v\n")
        items, _ = self.check(folder, listed=listed)
        self.assertItem(items, "limit/e1p", "MISS", "a listed miss")
        self.assertItem(items, "limit/e1n", "FAIL")

    # PADS AND STACKS

    def test_pad_counts_its_short_side(self):
        pad = vco_leads.Row(1, "e1p", "TopMetal1", (0.0, 0.0, 20.0, 4.0), 20.0, 4.0, "pad", "-",
                            vco_leads.bar_inductance_ph(4.0, 20.0, 2.0))
        strap_row = vco_leads.Row(2, "e1p", "TopMetal1", (0.0, 10.0, 20.0, 14.0), 4.0, 20.0, "block", "-",
                                  vco_leads.bar_inductance_ph(20.0, 4.0, 2.0))
        self.assertGreater(vco_leads.uncounted_ph([pad]), 0.0)
        self.assertLess(vco_leads.uncounted_ph([pad]), 1.0)
        self.assertGreater(vco_leads.uncounted_ph([strap_row]), 5.0)
        self.assertFalse(pad.along_x)
        self.assertTrue(strap_row.along_x)

    # The closed form against a second calculation: Grover's bar for a long strip, and a midpoint sum of the sheet's
    # double integral for a sheet wider than it is long and for a square.
    def test_sheet_formula_against_grover_and_a_numerical_sum(self):
        grover = 2e-7 * 100e-6 * (math.log(200 / 7) + 0.5 + 0.2235 * 7 / 100) * 1e12
        self.assertAlmostEqual(vco_leads.bar_inductance_ph(100.0, 5.0, 2.0) / grover, 1.0, delta=0.005)
        for length, width in ((17.875, 29.42), (3.6, 3.6), (40.0, 2.0)):
            steps = 400
            du, dv = length / steps, width / steps
            total = 0.0
            for i in range(steps):
                u = (i + 0.5) * du
                for j in range(steps):
                    v = (j + 0.5) * dv
                    total += (length - u) * (width - v) / math.hypot(u, v)
            numerical = 0.4 * total * du * dv / (width * width)
            with self.subTest(length=length, width=width):
                self.assertAlmostEqual(vco_leads.bar_inductance_ph(length, width, 0.0) / numerical, 1.0, delta=0.01)

    def test_sheet_formula_refuses_an_empty_or_garbled_piece(self):
        for sizes in ((0.0, 5.0, 2.0), (10.0, -7.0, 2.0), (float("nan"), 5.0, 2.0), (float("inf"), 5.0, 2.0)):
            with self.subTest(sizes=sizes), self.assertRaises(ValueError):
                vco_leads.bar_inductance_ph(*sizes)

    def test_stacked_metals_count_once_in_either_order(self):
        low = vco_leads.Row(1, "c3p", "Metal4", (0.0, 0.0, 10.0, 1.0), 1.0, 10.0, "block", "-",
                            vco_leads.bar_inductance_ph(10.0, 1.0, 0.49))
        high = vco_leads.Row(2, "c3p", "Metal5", (0.0, 0.0, 10.0, 1.0), 1.0, 10.0, "block", "-",
                             vco_leads.bar_inductance_ph(10.0, 1.0, 0.49))
        both = vco_leads.uncounted_ph([low, high])
        self.assertLess(both, vco_leads.uncounted_ph([low]))
        self.assertAlmostEqual(both, vco_leads.bar_inductance_ph(10.0, 1.0, 0.98), places=9)
        self.assertEqual(both, vco_leads.uncounted_ph([high, low]))

    def test_pad_with_length_over_width_fails(self):
        folder = self.case()
        self.edit_leads(folder, change=lambda record: {**record, "width_um": record["length_um"], "length_um": record["width_um"]}
                        if record["origin"] == "pad" else record)
        items, _ = self.check(folder)
        self.assertItem(items, "leads", "FAIL", "short side")

    # GROUPING

    def test_parallel_straps_count_once(self):
        one = strap(1, 0.0, 0.0, 100.0, 5.0)
        other = strap(2, 0.0, 7.0, 100.0, 5.0)
        single = vco_leads.uncounted_ph([one])
        pair = vco_leads.uncounted_ph([one, other])
        self.assertLess(pair, 2 * single)
        self.assertAlmostEqual(pair, vco_leads.bar_inductance_ph(100.0, 12.0, 2.0), places=9)
        self.assertEqual(pair, vco_leads.uncounted_ph([other, one]))

    def test_unequal_parallel_straps_both_orders(self):
        short = strap(1, 0.0, 0.0, 100.0, 5.0)
        long = strap(2, 0.0, 7.0, 100.9, 5.0)
        figure = vco_leads.bar_inductance_ph(100.9, 12.0, 2.0)
        self.assertAlmostEqual(vco_leads.uncounted_ph([short, long]), figure, places=9)
        self.assertAlmostEqual(vco_leads.uncounted_ph([long, short]), figure, places=9)

    def test_grouping_order_of_three(self):
        rows = [strap(1, 0.0, 0.0, 50.0, 2.0), strap(2, 0.0, 12.0, 50.3, 2.0), strap(3, 0.0, 4.0, 49.8, 2.0)]
        figures = {round(vco_leads.uncounted_ph(list(order)), 9) for order in itertools.permutations(rows)}
        self.assertEqual(len(figures), 1, figures)
        self.assertAlmostEqual(figures.pop(), vco_leads.bar_inductance_ph(50.3, 14.0, 2.0), places=6)

    def test_grouping_limits(self):
        base = strap(1, 0.0, 0.0, 100.0, 5.0)
        cases = {
            "gap 10 um": (strap(2, 0.0, 15.0, 100.0, 5.0), True),
            "gap 10.1 um": (strap(2, 0.0, 15.1, 100.0, 5.0), False),
            "length 0.99 % longer": (strap(2, 0.0, 7.0, 100.99, 5.0), True),
            "length 1.1 % longer": (strap(2, 0.0, 7.0, 101.1, 5.0), False),
            "end to end": (strap(2, 100.0, 7.0, 100.0, 5.0), False),
            "other metal": (strap(2, 0.0, 7.0, 100.0, 5.0, metal="TopMetal2"), False),
            "across": (strap(2, 0.0, 7.0, 100.0, 5.0, along_x=False), False),
        }
        for name, (other, grouped) in cases.items():
            with self.subTest(case=name):
                apart = base.inductance + other.inductance
                for order in ([base, other], [other, base]):
                    figure = vco_leads.uncounted_ph(order)
                    if grouped:
                        self.assertLess(figure, apart - 0.01)
                    else:
                        self.assertAlmostEqual(figure, apart, places=9)

    def test_cell_strip_counts_a_third(self):
        row = strap(1, 0.0, 0.0, 40.95, 1.0, metal="Metal3", origin="cell")
        self.assertAlmostEqual(vco_leads.uncounted_ph([row]), row.inductance / 3, places=9)

    # BAD INPUT

    def test_missing_inputs_fail(self):
        for item, option in (("gds", "gds"), ("leads", "leads"), ("cells", "cell-metal"), ("design", "design")):
            with self.subTest(item=item):
                folder = self.case()
                self.assertFails(folder, item, "missing", **{option: folder / "absent"})

    def test_garbled_gds_fails(self):
        folder = self.case()
        (folder / "vco.gds").write_bytes(random.Random(29).randbytes(4096))
        self.assertFails(folder, "gds", "cannot read")

    def test_wrong_cell_fails(self):
        items, _ = self.check(self.case(), cell="nocell")
        self.assertEqual(items, {"nocell/gds": ("FAIL", items["nocell/gds"][1])})
        self.assertIn("no cell nocell", items["nocell/gds"][1])

    def test_garbled_leads_fail(self):
        edits = {
            "missing column": (lambda text: text.replace(",carried_by", "", 1), "lacks the column carried_by"),
            "word for a number": (lambda text: first_row(text, lambda fields: fields[:7] + ["thirteen"] + fields[8:]), "'thirteen'"),
            "unknown metal": (lambda text: text.replace("TopMetal1", "Metal9", 1), "unknown metal 'Metal9'"),
            "empty table": (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no rows"),
            "short row": (lambda text: first_row(text, lambda fields: fields[:-2]), "fields"),
            "empty file": (lambda text: "", "no header"),
        }
        for name, (edit, words) in edits.items():
            with self.subTest(case=name):
                folder = self.case()
                path = folder / "leads.csv"
                path.write_text(edit(path.read_text()))
                self.assertFails(folder, "leads", words)

    def test_garbled_cell_metal_fails(self):
        folder = self.case()
        (folder / "cells.gds").write_bytes(random.Random(31).randbytes(4096))
        self.assertFails(folder, "cells", "cannot read")
        empty = db.Layout()
        empty.dbu = 0.001
        empty.create_cell("vco_cells")
        empty.write(str(folder / "cells.gds"))
        self.assertFails(folder, "cells", "holds no metal")

    def test_cell_metal_in_another_unit_fails(self):
        folder = self.case()
        cells = db.Layout()
        cells.read(str(folder / "cells.gds"))
        cells.dbu = 0.0005
        cells.write(str(folder / "cells.gds"))
        self.assertFails(folder, "cells", "database unit")

    # A strap of the block drawn inside a cell's outline, where the cell has no metal of its layer, is the block's
    # and must be recorded: the bank's outline holds no TopMetal2.
    def test_unrecorded_strap_over_a_cell_outline_fails(self):
        layout = db.Layout()
        layout.read(str(self.work / "gds" / f"{CELL}.gds"))
        bank = next(box for name, box in cells_of(self.work / "layout" / "vco_cells.csv") if name == "vco_bank")
        climb = next(row for row in self.rows if row.net == "e1p" and row.metal == "TopMetal2" and row.carried_by == "XLEP"
                     and row.origin == "block")
        # From the climb's top end, 10 um into the bank's outline along its lower edge
        x0, y0 = climb.box[2], max(climb.box[1], bank[1]) + 1.0
        stub = (x0 - 1.0, y0, x0 + 10.0, y0 + 2.0)
        self.assertTrue(bank[0] < stub[2] < bank[2] and bank[1] < stub[1] < bank[3], (stub, bank))
        folder = self.case()
        self.mutate(folder, "add", "134/0", *(f"{value:.3f}" for value in stub))
        self.assertFails(folder, "counted/e1p", "TopMetal2")

    def test_garbled_design_fails(self):
        edits = {
            "no limits": (lambda text: text.replace("[vco.layout.lead_limits_ph]", "[vco.layout.other]"),
                          "no [vco.layout.lead_limits_ph]"),
            "word for a limit": (lambda text: re.sub(r"^e1 = .*$", 'e1 = "ten"', text, count=1, flags=re.M), "e1 = 'ten'"),
            "not TOML": (lambda text: text + "\n[[[\n", "cannot read"),
        }
        for name, (edit, words) in edits.items():
            with self.subTest(case=name):
                folder = self.case()
                path = folder / "design.toml"
                path.write_text(edit(path.read_text()))
                self.assertFails(folder, "design", words)


if __name__ == "__main__":
    unittest.main()
