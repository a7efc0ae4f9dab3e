import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tfmsl import IND_MARKER, InputError, Report, labels, read_cell, read_layout  # noqa: E402

# Metal stack from Metal1 up: LEF name, drawing layer, typical thickness in um
METALS = [
    ("Metal1", (8, 0), 0.42),
    ("Metal2", (10, 0), 0.49),
    ("Metal3", (30, 0), 0.49),
    ("Metal4", (50, 0), 0.49),
    ("Metal5", (67, 0), 0.49),
    ("TopMetal1", (126, 0), 2.0),
    ("TopMetal2", (134, 0), 3.0),
]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]  # Via1 up to TopVia2
LEVEL = {name: level for level, (name, _, _) in enumerate(METALS)}
TOP_METAL2 = LEVEL["TopMetal2"]
TEXT_DATATYPE = 25

LEAD_COLUMNS = ("net", "metal", "x0_um", "y0_um", "x1_um", "y1_um", "width_um", "length_um", "origin",
                "carried_by", "inductance_ph")
ORIGINS = ("block", "pad", "line", "cell")

# carried_by of a piece of a bias net that no tank current runs through (VTUNE from the axis to its pin): it is
# recorded, so that the net's metal is accounted for, and left out of the uncounted sum.
BIAS = "bias"

DRAWN_COVER = 0.99
SLIVER = 0.01            # of the recorded length
LENGTH_MATCH = 0.01      # parallel straps
PARALLEL_GAP_UM = 10.0
COLLECTED = 1 / 3        # a cell strip collects its current along its length
TABLE_ROUNDING_PH = 0.01
PRINTED_UM = 0.0015      # the tables give three decimals


@dataclass
class Row:
    line: int
    net: str
    metal: str
    box: tuple
    width: float
    length: float
    origin: str
    carried_by: str
    inductance: float
    thickness: float = None  # of the metal, or of a whole via stack once stacked() has merged it

    def __post_init__(self):
        if self.thickness is None and self.metal in LEVEL:
            self.thickness = thickness(self.metal)

    # A pad's current crosses it along its short side; any other piece's runs along its long side.
    @property
    def along_x(self):
        wide = self.box[2] - self.box[0] >= self.box[3] - self.box[1]
        return not wide if self.origin == "pad" else wide

    def span(self, along):
        x0, y0, x1, y1 = self.box
        return (x0, x1) if along else (y0, y1)

    def name(self):
        return f"line {self.line} ({self.net} {self.metal} {self.length:.3f} um)"


# Partial self-inductance of a piece, pH: a uniform current sheet as long as the piece and as wide as its width and
# thickness together, in closed form, so that it holds for a pad wider than it is long as well as for a strip.
# Long and thin, it tends to Grover's rectangular bar ("Inductance Calculations"), 2e-7 l (ln(2l/(w+t)) + 1/2).
def bar_inductance_ph(length_um, width_um, thickness_um):
    a, b = length_um, width_um + thickness_um
    if not (math.isfinite(a) and math.isfinite(b) and a > 0 and b > 0):
        raise ValueError(f"a piece of {length_um} by {width_um} um and {thickness_um} um thick has no inductance")
    r = math.hypot(a, b)
    sheet = (a ** 3 + b ** 3 - (a * a + b * b) * r) / 6 + a * a * b * math.asinh(b / a) / 2 + a * b * b * math.asinh(a / b) / 2
    return 0.4 * sheet / (b * b)


def thickness(metal):
    return METALS[LEVEL[metal]][2]


# Listed misses: one a line, `#` starts a comment; only `lead NET` lines concern this check.
def read_listed(path):
    entries = set()
    for text in path.read_text().splitlines():
        entry = " ".join(text.split("#", 1)[0].split())
        if entry:
            entries.add(entry)
    return entries


# A net of one half is named by its key and the side's suffix; a net of both halves (shared) by its key alone.
def rf_nets(limits, shared=()):
    nets = {}
    for key in limits:
        if key in shared:
            nets[key] = key
            continue
        suffixes = ("P", "N") if key.isupper() else ("p", "n")
        for suffix in suffixes:
            nets[key + suffix] = key
    return nets


# INPUT

def read_table(path, columns):
    if not path.is_file():
        raise InputError(f"missing {path}")
    lines = path.read_text(errors="replace").splitlines()
    numbered = [(number, line) for number, line in enumerate(lines, 1)
                if line.strip() and not line.startswith("#")]
    if not numbered:
        raise InputError(f"{path} has no header")
    reader = csv.reader([line for _, line in numbered])
    header = [word.strip() for word in next(reader)]
    missing = [column for column in columns if column not in header]
    if missing:
        raise InputError(f"{path} lacks the column {', '.join(missing)}")
    rows = []
    for (number, _), words in zip(numbered[1:], reader):
        if len(words) != len(header):
            raise InputError(f"{path} line {number} has {len(words)} fields, the header {len(header)}")
        rows.append((number, dict(zip(header, (word.strip() for word in words)))))
    if not rows:
        raise InputError(f"{path} has no rows")
    return rows


def number(path, line, record, column):
    text = record[column]
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path} line {line}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{path} line {line}: {column} {text!r} is not a finite number")
    return value


def corners(path, line, record):
    box = tuple(number(path, line, record, column) for column in ("x0_um", "y0_um", "x1_um", "y1_um"))
    if box[0] >= box[2] or box[1] >= box[3]:
        raise InputError(f"{path} line {line}: the box {box} is empty")
    return box


def read_leads(path):
    rows = []
    for line, record in read_table(path, LEAD_COLUMNS):
        for column in ("net", "carried_by"):
            if not record[column]:
                raise InputError(f"{path} line {line}: {column} is empty")
        if record["metal"] not in LEVEL:
            raise InputError(f"{path} line {line}: unknown metal {record['metal']!r}")
        if record["origin"] not in ORIGINS:
            raise InputError(f"{path} line {line}: origin {record['origin']!r} is none of {', '.join(ORIGINS)}")
        box = corners(path, line, record)
        row = Row(line, record["net"], record["metal"], box, number(path, line, record, "width_um"),
                  number(path, line, record, "length_um"), record["origin"], record["carried_by"],
                  number(path, line, record, "inductance_ph"))
        sides = sorted((box[2] - box[0], box[3] - box[1]))
        if record["origin"] == "pad":
            sides.reverse()
        if abs(sides[0] - row.width) > PRINTED_UM or abs(sides[1] - row.length) > PRINTED_UM:
            raise InputError(f"{path} line {line}: width {row.width} and length {row.length} um "
                             f"are not the sides of its box {box}" + (" (a pad's length is its short side)" if record["origin"] == "pad" else ""))
        rows.append(row)
    return rows


# The limits of the nets of one half, and those of nets of both halves (shared_lead_limits_ph, which may be absent):
# one table of limits by key, and the set of shared keys.
def read_limits(path):
    if not path.is_file():
        raise InputError(f"missing {path}")
    try:
        design = tomllib.loads(path.read_text(errors="replace"))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    layout = design
    for key in ("vco", "layout"):
        layout = layout.get(key) if isinstance(layout, dict) else None
    layout = layout if isinstance(layout, dict) else {}
    limits = layout.get("lead_limits_ph")
    if not isinstance(limits, dict) or not limits:
        raise InputError(f"{path} has no [vco.layout.lead_limits_ph] table")
    shared = layout.get("shared_lead_limits_ph", {})
    if not isinstance(shared, dict):
        raise InputError(f"{path}: shared_lead_limits_ph is not a table")
    for table, entries in (("lead_limits_ph", limits), ("shared_lead_limits_ph", shared)):
        for key, value in entries.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
                raise InputError(f"{path}: {table}.{key} = {value!r} is not a non-negative number")
    both = sorted(set(limits) & set(shared))
    if both:
        raise InputError(f"{path}: {', '.join(both)} in both lead_limits_ph and shared_lead_limits_ph")
    merged = {key: float(value) for key, value in limits.items()}
    merged.update({key: float(value) for key, value in shared.items()})
    return merged, set(shared)


# GEOMETRY

def to_box(layout, box):
    return db.Box(*(round(value / layout.dbu) for value in box))


def describe(layout, box):
    box = box.to_dtype(layout.dbu)
    return (f"{box.width():.3f} x {box.height():.3f} um at "
            f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})")


class Block:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.marker = self.region(IND_MARKER)
        self.metals = [self.region(layer) for _, layer, _ in METALS]
        # The line's TopMetal2 is a device, not wiring, so it joins nothing.
        self.metals[TOP_METAL2] = (self.metals[TOP_METAL2] - self.marker).merged()
        self.cuts = [self.region(layer) for layer in CUTS]
        self.texts = {}
        for level, (_, (layer, _), _) in enumerate(METALS):
            for string, point in labels(layout, cell, (layer, TEXT_DATATYPE)):
                self.texts.setdefault(string, []).append((level, point))

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def anchors(self, net):
        found = []
        for level, point in self.texts.get(net, []):
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not self.metals[level].interacting(spot).is_empty():
                found.append((level, spot))
        return found

    # Metal joined to the net's labels through the via cuts
    def trace(self, net):
        traced = [db.Region() for _ in self.metals]
        for level, spot in self.anchors(net):
            traced[level] += self.metals[level].interacting(spot)
        counts = [region.merged().count() for region in traced]
        grown = True
        while grown:
            grown = False
            for level, cut in enumerate(self.cuts):
                below, above = level, level + 1
                for source, target in ((below, above), (above, below)):
                    if traced[source].is_empty():
                        continue
                    joints = cut.overlapping(traced[source])
                    traced[target] = (traced[target] + self.metals[target].overlapping(joints)).merged()
                    if traced[target].count() != counts[target]:
                        counts[target] = traced[target].count()
                        grown = True
        return traced


# ITEMS

def check_nets(report, name, block, rows, nets):
    problems = []
    for net in nets:
        missing = []
        if not any(row.net == net for row in rows):
            missing.append("no rows in the lead table")
        if net not in block.texts:
            missing.append("no label on a metal")
        elif not block.anchors(net):
            missing.append("its label lies on no metal of the label's layer")
        if missing:
            problems.append(f"{net}: {' and '.join(missing)}")
    if problems:
        report.item(False, name, "nets", "; ".join(problems))
    else:
        report.item(True, name, "nets", f"{len(nets)} RF nets have lead rows and a label on their metal")


def check_drawn(report, name, layout, block, rows):
    covers = []
    for row in rows:
        box = to_box(layout, row.box)
        drawn = (db.Region(box) & block.metals[LEVEL[row.metal]]).area()
        covers.append((drawn / box.area(), row))
    bare = [(cover, row) for cover, row in covers if cover < DRAWN_COVER]
    if bare:
        report.item(False, name, "drawn", "; ".join(f"{row.name()} is {cover * 100:.1f} % on {row.metal}"
                                                    for cover, row in bare))
    else:
        cover, row = min(covers, key=lambda pair: (pair[0], pair[1].line))
        report.item(True, name, "drawn", f"{len(rows)} recorded pieces lie on their metal, "
                                         f"the least covered {cover * 100:.2f} % ({row.name()})")


# A leftover that continues a recorded piece past one of its ends, within its width, for less than 1 % of its
# length is taken as the piece's own end.
def sliver_of(layout, leftover, rows):
    box = leftover.bbox()
    for row in rows:
        piece = to_box(layout, row.box)
        if row.along_x:
            within = box.bottom >= piece.bottom and box.top <= piece.top
            past = box.left == piece.right or box.right == piece.left
            along = box.width()
        else:
            within = box.left >= piece.left and box.right <= piece.right
            past = box.bottom == piece.top or box.top == piece.bottom
            along = box.height()
        # A sliver of exactly 1 % is too long, whatever the rounding of the database unit.
        short = along * layout.dbu < SLIVER * row.length - 1e-6
        if within and past and short and leftover.area() == box.area():
            return row
    return None


# The cells' own metal, level by level, from the GDS that the build writes of the placed cells alone, in the block's
# coordinates: the block's metal is what is left, over a cell's outline too.
def cell_metal(path):
    cells = read_layout(path)
    tops = cells.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} holds {len(tops)} top cells, not one")
    regions = []
    for _, (layer, datatype), _ in METALS:
        index = cells.find_layer(layer, datatype)
        regions.append(db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index)).merged())
    if all(region.is_empty() for region in regions):
        raise InputError(f"{path} holds no metal")
    return cells.dbu, regions


def check_counted(report, name, layout, block, rows, nets, cells):
    um2 = layout.dbu ** 2
    for net in nets:
        if not block.anchors(net):
            report.item(False, name, f"counted/{net}", "no label on metal to trace the net from")
            continue
        # Via cuts only join the metals, so their own area is never leftover.
        traced = block.trace(net)
        drawn = recorded = left = 0.0
        problems, notes = [], []
        for level, metal in enumerate(traced):
            metal_name = METALS[level][0]
            outside = (metal - cells[level] - block.marker).merged()
            pieces = [row for row in rows if row.net == net and row.metal == metal_name]
            written = db.Region()
            for row in pieces:
                written.insert(to_box(layout, row.box))
            written.merge()
            leftover = (outside - written).merged()
            drawn += outside.area() * um2
            recorded += (outside & written).area() * um2
            left += leftover.area() * um2
            for polygon in leftover.each():
                row = sliver_of(layout, polygon, pieces)
                if row:
                    notes.append(f"{metal_name} sliver {describe(layout, polygon.bbox())} past {row.name()}, "
                                 f"under {SLIVER * 100:g} % of its length")
                else:
                    problems.append(f"{metal_name} {describe(layout, polygon.bbox())}")
        for note in notes:
            print(f"NOTE  {name}/counted/{net}  {note}")
        detail = f"drawn {drawn:.2f} um2 of the block's own, recorded {recorded:.2f} um2, leftover {left:.2f} um2"
        if problems:
            report.item(False, name, f"counted/{net}",
                        f"{detail}; metal that no row records: " + "; ".join(problems))
        else:
            report.item(True, name, f"counted/{net}", detail)


# A cell strip is never grouped with a strap of the block, because only the strip collects its current along it.
def parallel(first, second):
    if first.metal != second.metal or first.along_x != second.along_x or \
            (first.origin == "cell") != (second.origin == "cell"):
        return False
    if abs(first.length - second.length) > LENGTH_MATCH * max(first.length, second.length):
        return False
    along = first.along_x
    (a0, a1), (b0, b1) = first.span(along), second.span(along)
    if min(a1, b1) <= max(a0, b0):
        return False
    (c0, c1), (d0, d1) = first.span(not along), second.span(not along)
    return max(c0, d0) - min(c1, d1) <= PARALLEL_GAP_UM


# Parallel straps of a net: joined pairwise, so the groups do not depend on the rows' order
def groups(rows):
    parent = list(range(len(rows)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(rows)):
        for second in range(first + 1, len(rows)):
            if parallel(rows[first], rows[second]):
                parent[root(second)] = root(first)
    found = {}
    for index, row in enumerate(rows):
        found.setdefault(root(index), []).append(row)
    return sorted(found.values(), key=lambda group: min(row.line for row in group))


def group_inductance(group):
    share = COLLECTED if group[0].origin == "cell" else 1.0
    if len(group) == 1:
        row = group[0]
        if row.thickness == thickness(row.metal):
            return row.inductance * share
        return bar_inductance_ph(row.length, row.width, row.thickness) * share
    along = group[0].along_x
    low = min(row.span(not along)[0] for row in group)
    high = max(row.span(not along)[1] for row in group)
    length = max(row.length for row in group)
    return bar_inductance_ph(length, high - low, group[0].thickness) * share


# The metals of a via stack share one footprint and carry its current together: one bar of their summed thickness.
def stacked(rows):
    merged = {}
    for row in rows:
        key = (row.net, row.box, row.origin, row.carried_by)
        if key in merged:
            first = merged[key]
            merged[key] = replace(first, thickness=first.thickness + row.thickness, line=min(first.line, row.line))
        else:
            merged[key] = row
    return sorted(merged.values(), key=lambda row: row.line)


def uncounted_ph(rows):
    return sum(group_inductance(group) for group in groups(stacked([row for row in rows if row.carried_by == "-"])))


def row_inductance_ph(row):
    return bar_inductance_ph(row.length, row.width, thickness(row.metal))


def check_limits(report, name, rows, nets, limits, listed=()):
    wrong = [row for row in rows if abs(row_inductance_ph(row) - row.inductance) > TABLE_ROUNDING_PH]
    for net, key in nets.items():
        own = [row for row in rows if row.net == net]
        mismatch = [row for row in wrong if row.net == net]
        figure = uncounted_ph(own)
        detail = f"{figure:.2f} pH uncounted, limit {limits[key]:g} pH ({key})"
        if mismatch:
            report.item(False, name, f"limit/{net}", detail + "; inductance_ph disagrees with the sheet formula on " +
                        ", ".join(f"{row.name()}: {row.inductance:.2f} against {row_inductance_ph(row):.2f}"
                                  for row in mismatch))
        else:
            if figure > limits[key] and f"lead {net}" in listed:
                print(f"MISS  {name}/limit/{net}  {detail}, a listed miss")
                report.missed += 1
            else:
                report.item(figure <= limits[key], name, f"limit/{net}", detail)


def print_counted_leads(name, rows):
    lines = sorted({row.carried_by for row in rows if row.carried_by not in ("-", BIAS)})
    for line in lines:
        own = [row for row in rows if row.carried_by == line and row.origin in ("block", "line")]
        print(f"INFO  {name}/lead/{line}  {sum(row.length for row in own):.3f} um counted lead in {len(own)} pieces")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--leads", type=Path, required=True)
    parser.add_argument("--cell-metal", type=Path, required=True, help="GDS of the placed cells alone")
    parser.add_argument("--design", type=Path, required=True)
    parser.add_argument("--listed", type=Path, help="own expectations that stay in as listed misses; a line `lead NET`")
    args = parser.parse_args()
    name = args.cell

    report = Report()
    report.missed = 0
    inputs = {}
    readers = {
        "gds": lambda: read_cell(args.gds, name),
        "leads": lambda: read_leads(args.leads),
        "cells": lambda: cell_metal(args.cell_metal),
        "design": lambda: read_limits(args.design),
    }
    if args.listed:
        readers["listed"] = lambda: read_listed(args.listed)
    for item, reader in readers.items():
        try:
            inputs[item] = reader()
        except (InputError, OSError, UnicodeDecodeError) as error:
            report.item(False, name, item, str(error))
    if len(inputs) == len(readers):
        layout, cell = inputs["gds"]
        rows = inputs["leads"]
        limits, shared = inputs["design"]
        nets = rf_nets(limits, shared)
        block = Block(layout, cell)
        check_nets(report, name, block, rows, nets)
        check_drawn(report, name, layout, block, rows)
        dbu, cells = inputs["cells"]
        if abs(dbu - layout.dbu) > 1e-12:
            report.item(False, name, "cells", f"{args.cell_metal} has a database unit of {dbu} um, the block {layout.dbu} um")
        else:
            check_counted(report, name, layout, block, rows, nets, cells)
        check_limits(report, name, rows, nets, limits, inputs.get("listed", ()))
        print_counted_leads(name, rows)

    print(f"{report.passed} passed, {report.failed} failed, {report.missed} listed misses, which do not fail the run")
    return 1 if report.failed else 0


if __name__ == "__main__":
    sys.exit(main())
