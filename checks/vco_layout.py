import argparse
import csv
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rppd_bias import GATPOLY, NSD, NWELL, POLYRES  # noqa: E402
from vco_leads import read_listed  # noqa: E402
from tfmsl import (ACTIV, CONT, IND_MARKER, METAL1, PLANE_MARGIN, PSD, TOP_METAL2, InputError,  # noqa: E402
                   Report, guard_ring, labels, read_cell, shapes, slit_problems, strips)

# Metals and vias from Metal1 up to TopMetal2; each metal carries its labels on datatype 25.
STACK = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
         (125, 0), (126, 0), (133, 0), (134, 0)]
METALS = STACK[::2]
GROUND = "GND"
CORNERS = ("x0_um", "y0_um", "x1_um", "y1_um")


# TABLES

def read_table(path, columns):
    if not path.is_file():
        raise InputError(f"missing {path}")
    numbered = [(number, row) for number, row in
                enumerate(csv.reader(path.read_text(errors="replace").splitlines()), 1)
                if row and not row[0].startswith("#")]
    if not numbered:
        raise InputError(f"{path} is empty")
    header = numbered[0][1]
    missing = [column for column in columns if column not in header]
    if missing:
        raise InputError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(header):
            raise InputError(f"{path} line {number} has {len(fields)} fields, the header {len(header)}")
        row = dict(zip(header, fields))
        box = []
        for column in CORNERS:
            try:
                box.append(float(row[column]))
            except ValueError:
                raise InputError(f"{path} line {number}: {column} {row[column]!r} is not a number") from None
        if box[0] >= box[2] or box[1] >= box[3]:
            raise InputError(f"{path} line {number}: box {box} is empty")
        row["box"] = db.DBox(*box)
        rows.append(row)
    if not rows:
        raise InputError(f"{path} has no rows")
    return rows


def read_cells(path):
    return read_table(path, ("cell",) + CORNERS)


# Each line's own two leads, and the TopMetal2 pieces of the block that its lead= carries on from them
def read_leads(path):
    rows = read_table(path, ("net", "metal", "origin", "carried_by") + CORNERS)
    lines = {}
    for row in rows:
        if row["origin"] == "line":
            lines.setdefault(row["carried_by"], []).append(row)
    if not lines:
        raise InputError(f"{path} has no line leads (origin=line)")
    carried = {}
    for row in rows:
        if row["origin"] == "block" and row["metal"] == "TopMetal2" and row["carried_by"] in lines:
            carried.setdefault(row["carried_by"], []).append(row)
    return lines, carried



def box_region(layout, box):
    return db.Region(box.to_itype(layout.dbu))


# PLANE

# The line's strips are cut along x only, so a lead that leaves a side arm along x would share a slice with
# the arm. Leads are therefore strips of their own, running away from the marker side they stand on.
def lead_strips(layout, rows, marker):
    found = []
    for row in rows:
        lead = row["box"].to_itype(layout.dbu)
        beside = lead.right <= marker.left or lead.left >= marker.right
        axes = ("x",) if beside else ("y",)
        found.append((lead, axes))
    return found


def check_plane(layout, cell, report, lines):
    top = cell.name
    markers = shapes(layout, cell, IND_MARKER)
    if markers.is_empty():
        report.item(False, top, "plane", "no IND marker in the block")
        return
    line_metal = shapes(layout, cell, TOP_METAL2)
    metal1 = shapes(layout, cell, METAL1)
    claimed = db.Region()
    touch = 1  # dbu, so that a lead abutting the marker counts as touching it

    for name, rows in sorted(lines.items()):
        problems = []
        leads = db.Region()
        for row in rows:
            lead = box_region(layout, row["box"])
            if row["metal"] != "TopMetal2":
                problems.append(f"lead {row['net']} is on {row['metal']}, not TopMetal2")
            elif not (lead - line_metal).is_empty():
                problems.append(f"lead {row['net']} at {row['box']} is not drawn on TopMetal2")
            leads += lead
        if len(rows) != 2:
            problems.append(f"{len(rows)} leads in the table, a line has two")
        marker = markers.interacting(leads.sized(touch))
        if marker.count() != 1:
            report.item(False, f"{top}/{name}", "plane", "; ".join(
                problems + [f"the leads touch {marker.count()} IND markers, a line has one"]))
            continue
        claimed += marker
        inside = line_metal & marker
        if inside.is_empty():
            report.item(False, f"{top}/{name}", "plane", "; ".join(problems + ["no TopMetal2 inside its IND marker"]))
            continue

        line = (inside + leads).merged()
        uncovered = line.sized(round(PLANE_MARGIN / layout.dbu)) - metal1
        if not uncovered.is_empty():
            problems.append(f"{uncovered.area() * layout.dbu ** 2:.2f} um2 of {name} and its leads grown by "
                            f"{PLANE_MARGIN:g} um is not over Metal1, bounded by "
                            f"{uncovered.bbox().to_dtype(layout.dbu)}")
        crossing, under = slit_problems(layout, cell, strips(inside) + lead_strips(layout, rows, marker.bbox()))
        problems += crossing
        if problems:
            report.item(False, f"{top}/{name}", "plane", "; ".join(problems))
        else:
            report.item(True, f"{top}/{name}", "plane", f"line and its two leads grown by {PLANE_MARGIN:g} um lie over "
                                                      f"Metal1, {under} slits under them run along the strips")

    for polygon in (markers - claimed).each():
        report.item(False, top, "plane", f"IND marker {polygon.bbox().to_dtype(layout.dbu)} has no line leads "
                                           f"in the table")


# A piece that carries a line's lead= on is simulated as more of that line, so it must run over the plane too, with
# no slit across it. The margin stops at the block's Metal1 edge, where the chip's own line and plane go on.
def check_carried(layout, cell, report, carried, listed):
    top = cell.name
    metal1 = shapes(layout, cell, METAL1)
    outline = db.Region(metal1.bbox())
    for name, rows in sorted(carried.items()):
        problems = []
        pieces = []
        for row in rows:
            piece = row["box"].to_itype(layout.dbu)
            uncovered = (db.Region(piece).sized(round(PLANE_MARGIN / layout.dbu)) & outline) - metal1
            if not uncovered.is_empty():
                problems.append(f"{uncovered.area() * layout.dbu ** 2:.2f} um2 of {row['net']} at "
                                f"{row['box']} grown by {PLANE_MARGIN:g} um is not over Metal1")
            pieces.append((piece, ("x",) if piece.width() >= piece.height() else ("y",)))
        crossing, under = slit_problems(layout, cell, pieces)
        problems += crossing
        detail = f"{len(rows)} TopMetal2 pieces carried by its lead="
        if not problems:
            report.item(True, f"{top}/{name}", "carried", f"{detail} lie over Metal1, {under} slits under them run along")
        elif f"carried {name}" in listed:
            print(f"MISS  {top}/{name}/carried  {detail}: " + "; ".join(problems) + ", a listed miss")
            report.missed += 1
        else:
            report.item(False, f"{top}/{name}", "carried", f"{detail}: " + "; ".join(problems))


# RING

def check_ring(layout, cell, report, outlines):
    top = cell.name
    inner = (shapes(layout, cell, IND_MARKER)
             + db.Region([row["box"].to_itype(layout.dbu) for row in outlines])).merged()
    ok, detail = guard_ring(layout, cell, inner, f"the {len(outlines)} cell outlines and the IND markers")
    report.item(ok, top, "ring", detail)


# RPPD TIES

def extract_metal(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    stack = [l2n.make_polygon_layer(layout.layer(*layer), f"layer{number}") for number, layer in enumerate(STACK)]
    for number, layer in enumerate(stack):
        l2n.connect(layer)
        if number:
            l2n.connect(stack[number - 1], layer)
    l2n.extract_netlist()
    return l2n, stack


def ground_nets(layout, cell, l2n, stack):
    nets = set()
    for metal, layer in zip(METALS, stack[::2]):
        for string, point in labels(layout, cell, (metal[0], 25)):
            if string == GROUND:
                net = l2n.probe_net(layer, point)
                if net is not None:
                    nets.add(net.cluster_id)
    return nets


def check_rppd(layout, cell, report, outlines):
    top = cell.name
    bodies = shapes(layout, cell, POLYRES)
    if bodies.is_empty():
        report.item(False, top, "rppd", "no PolyRes, so no rppd body in the block")
        return
    l2n, stack = extract_metal(layout, cell)
    ground = ground_nets(layout, cell, l2n, stack)
    if not ground:
        report.item(False, top, "rppd", f"no {GROUND} label lies on the metal stack")
        return

    # bodies by the cells that hold them
    held = {}
    for body in bodies.each():
        holders = [row for row in outlines if body.bbox().inside(row["box"].to_itype(layout.dbu))]
        if not holders:
            report.item(False, top, "rppd", f"rppd body {body.bbox().to_dtype(layout.dbu)} lies in no cell outline")
            continue
        held.setdefault("+".join(row["cell"] for row in holders), (holders, []))[1].append(body)

    nwell = shapes(layout, cell, NWELL)
    taps = ((shapes(layout, cell, ACTIV) & shapes(layout, cell, PSD))
            - shapes(layout, cell, GATPOLY) - shapes(layout, cell, NSD))
    metal1 = shapes(layout, cell, METAL1)
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*CONT)))
    for name, (holders, found) in sorted(held.items(), key=lambda entry: entry[0]):
        problems = []
        count = len(found)
        if not (db.Region(found) & nwell).is_empty():
            problems.append("an rppd body lies over NWell, not over the substrate")
        area = db.Region([row["box"].to_itype(layout.dbu) for row in holders])
        tie = taps & area
        joins = contacts.inside(tie).inside(metal1)
        grounded = sum(1 for contact in joins.each()
                       if getattr(l2n.probe_net(stack[0], contact.bbox().center()), "cluster_id", None) in ground)
        if tie.is_empty():
            problems.append(f"no ptap tie (Activ on pSD) inside {name}")
        elif joins.is_empty():
            problems.append(f"no contact joins the ptap of {name} to Metal1")
        elif not grounded:
            problems.append(f"the Metal1 over the {joins.count()} tie contacts of {name} does not reach {GROUND}")
        if problems:
            report.item(False, f"{top}/{name}", "rppd", "; ".join(problems))
        else:
            report.item(True, f"{top}/{name}", "rppd", f"{count} rppd {'body' if count == 1 else 'bodies'} off NWell, {grounded} of "
                                                     f"{joins.count()} tie contacts on Metal1 reaching {GROUND}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--cells", type=Path, required=True)
    parser.add_argument("--leads", type=Path, required=True)
    parser.add_argument("--listed", type=Path, help="own expectations that stay in as listed misses; a line `carried LINE`")
    args = parser.parse_args()

    report = Report()
    report.missed = 0
    inputs = {}
    readers = {"gds": lambda: read_cell(args.gds, args.cell),
               "cells": lambda: read_cells(args.cells),
               "leads": lambda: read_leads(args.leads)}
    if args.listed:
        readers["listed"] = lambda: read_listed(args.listed)
    for item, reader in readers.items():
        try:
            inputs[item] = reader()
        except (InputError, OSError, UnicodeDecodeError) as error:
            report.item(False, args.cell, item, str(error))
    if len(inputs) == len(readers):
        layout, cell = inputs["gds"]
        cell.flatten(-1, True)
        lines, carried = inputs["leads"]
        check_plane(layout, cell, report, lines)
        check_carried(layout, cell, report, carried, inputs.get("listed", set()))
        check_ring(layout, cell, report, inputs["cells"])
        check_rppd(layout, cell, report, inputs["cells"])
    misses = f", {report.missed} listed misses, which do not fail the run" if report.missed else ""
    print(f"{report.passed} passed, {report.failed} failed{misses}")
    return 1 if report.failed else 0


if __name__ == "__main__":
    sys.exit(main())
