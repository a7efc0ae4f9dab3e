import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

TOP_METAL2 = (134, 0)
TOP_METAL2_TEXT = (134, 25)
IND_MARKER = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
METAL1 = (8, 0)
METAL1_SLIT = (8, 24)
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)

PLANE_MARGIN = 2.0  # um around the line that must sit over Metal1
SLIT_WIDTH = 2.8  # Slt.a, um
TOLERANCE = 0.01
LENGTHS = ("w", "s", "d", "len", "lead")  # read in metres, kept in um
LEAD_LABELS = {"LA": "A", "LB": "B"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


class InputError(Exception):
    pass


class Report:
    def __init__(self):
        self.passed = 0
        self.failed = 0

    def item(self, ok, cell, item, detail):
        print(f"{'PASS' if ok else 'FAIL'}  {cell}/{item}  {detail}")
        if ok:
            self.passed += 1
        else:
            self.failed += 1


# Command line of the one-item checks: a GDS folder and the cells to check in it.
def check_cells(check):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()
    report = Report()
    for name in args.cells:
        check(args.gds, name, report)
    print(f"{report.passed} passed, {report.failed} failed")
    return 1 if report.failed else 0


# SPICE INPUT

def spice_value(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise InputError(f"cannot parse number {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def read_instance(path):
    if not path.is_file():
        raise InputError(f"missing {path}")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    found = []
    for line in lines:
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        if not tokens[0].lower().startswith("x"):
            continue
        positional = [token for token in tokens if "=" not in token]
        if positional[-1].lower() == "inductor2":
            found.append(tokens)
    if len(found) != 1:
        raise InputError(f"{path} has {len(found)} inductor2 instance lines, expected one")

    params = {}
    for token in found[0]:
        if "=" in token:
            key, value = token.split("=", 1)
            try:
                params[key.lower()] = spice_value(value)
            except InputError as error:
                raise InputError(f"{path}: {key}={value}: {error}") from None
    return {key: value * 1e6 if key in LENGTHS else value for key, value in params.items()}


# GDS INPUT

def read_layout(path):
    if not path.is_file():
        raise InputError(f"missing {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    return layout


def read_cell(path, name):
    layout = read_layout(path)
    if not layout.has_cell(name):
        raise InputError(f"{path} has no cell {name}")
    return layout, layout.cell(name)


def shapes(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def labels(layout, cell, layer):
    found = []
    it = cell.begin_shapes_rec(layout.layer(*layer))
    while not it.at_end():
        if it.shape().is_text():
            text = it.shape().text.transformed(it.trans())
            found.append((text.string, db.Point(text.x, text.y)))
        it.next()
    return found


def compare(drawn, model):
    if model <= 0:
        return False, "model value is not positive"
    error = (drawn - model) / model
    return abs(error) <= TOLERANCE, f"{error * 100:+.2f} %"


# LINE STRIPS

# The simple decomposition cuts the line along x only, at every corner's y, so metal that lies side by side
# stays in one slice and a slice no wider than it is tall takes its current in through its top or bottom.
def strips(line):
    boxes = sorted((trapezoid.bbox() for polygon in line.each()
                    for trapezoid in polygon.decompose_trapezoids(db.Polygon.TD_simple)),
                   key=lambda box: (box.left, box.right, box.bottom))

    # rejoin stacked slices
    joined = []
    for box in boxes:
        if joined and (joined[-1].left, joined[-1].right, joined[-1].top) == (box.left, box.right, box.bottom):
            joined[-1] = db.Box(box.left, joined[-1].bottom, box.right, box.top)
        else:
            joined.append(box)

    found = []
    for box in joined:
        stacked = any(other != box and (other.bottom == box.top or other.top == box.bottom)
                      and min(other.right, box.right) > max(other.left, box.left) for other in joined)
        if box.width() > box.height():
            axes = ("x",)
        elif box.height() > box.width() or stacked:
            axes = ("y",)
        else:
            axes = ("x", "y")  # a lone square has no long axis, so a slit under it must be square
        found.append((box, axes))
    return found


def slit_fault(layout, slit, strip, axis, limit):
    along, across = (slit.width(), slit.height()) if axis == "x" else (slit.height(), slit.width())
    centre = slit.center().to_dtype(layout.dbu)
    name = (f"slit {slit.width() * layout.dbu:.2f} x {slit.height() * layout.dbu:.2f} um "
            f"at ({centre.x:.2f}, {centre.y:.2f})")
    strip_name = f"the strip {strip.to_dtype(layout.dbu)} running along {axis}"
    if across > along:
        return (f"{name} crosses {strip_name}: "
                f"{across * layout.dbu:.2f} um across it, {along * layout.dbu:.2f} um along")
    if across > limit:
        return f"{name} opens {across * layout.dbu:.2f} um across {strip_name}, wider than a {SLIT_WIDTH:g} um slit"
    return None


# A slit under a strip must run along it and span no more than one slit width (Slt.a) across it, or it
# cuts the return current. Slits are merged first, so overlapping or abutting slits count as one opening.
def slit_problems(layout, cell, line_strips):
    margin = round(PLANE_MARGIN / layout.dbu)
    limit = round(SLIT_WIDTH / layout.dbu)
    footprints = [(strip, axes, db.Region(strip.enlarged(margin, margin))) for strip, axes in line_strips]
    problems = []
    under = 0
    for slit in shapes(layout, cell, METAL1_SLIT).each():
        region = db.Region(slit)
        below = [(strip, axes) for strip, axes, footprint in footprints
                 if not region.overlapping(footprint).is_empty()]
        faults = [slit_fault(layout, slit.bbox(), strip, axis, limit) for strip, axes in below for axis in axes]
        faults = [fault for fault in faults if fault]
        if faults:
            problems.append(faults[0])
        elif below:
            under += 1
    return problems, under


# GUARD RING

# The ring is the ptap (Activ on pSD) that is not wholly inside the inner region; taps inside it are left alone.
def guard_ring(layout, cell, inner, inner_name):
    if inner.is_empty():
        return False, f"nothing to ring, {inner_name} has no shapes"
    activ = shapes(layout, cell, ACTIV)
    implant = shapes(layout, cell, PSD)
    missing = [layer for layer, region in (("Activ", activ), ("pSD", implant)) if region.is_empty()]
    if missing:
        return False, f"no {' and no '.join(missing)} in the cell, so no ptap ring"
    ring = (activ & implant).merged().not_inside(inner)
    if ring.is_empty():
        return False, f"no Activ on pSD around {inner_name}"
    problems = []

    # ptap closed around the inner region
    if ring.count() != 1:
        problems.append(f"ptap ring is {ring.count()} pieces, so it does not close around {inner_name}")
    else:
        polygon = next(ring.each())
        if polygon.holes() == 0:
            problems.append(f"ptap ring is open: one piece with no hole, so it does not close around {inner_name}")
        elif polygon.holes() > 1:
            problems.append(f"ptap ring has {polygon.holes()} holes, not one")
        else:
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
            outside = inner - hole
            if not outside.is_empty():
                problems.append(f"{outside.area() * layout.dbu ** 2:.2f} um2 of {inner_name} "
                                f"lies outside the ring's hole, bounded by {outside.bbox().to_dtype(layout.dbu)}")

    # Metal1 closed over it
    metal = shapes(layout, cell, METAL1)
    bare = (activ.overlapping(ring) - metal).merged()
    if not bare.is_empty():
        first = next(bare.each()).bbox()
        centre = first.center().to_dtype(layout.dbu)
        problems.append(f"ring Metal1 is open: {bare.area() * layout.dbu ** 2:.2f} um2 of ring Activ is not "
                        f"under Metal1, the first gap {first.width() * layout.dbu:.2f} x "
                        f"{first.height() * layout.dbu:.2f} um at ({centre.x:.2f}, {centre.y:.2f})")
    contacts = (shapes(layout, cell, CONT) & ring & metal).count()
    if contacts == 0:
        problems.append("no contacts join the ring Activ to its Metal1")

    if problems:
        return False, "; ".join(problems)
    return True, f"ptap ring closed around {inner_name}, Metal1 closed over it, {contacts} contacts"


# ITEMS

def check_plane(layout, cell, report, name):
    marker = shapes(layout, cell, IND_MARKER)
    line = shapes(layout, cell, TOP_METAL2).interacting(marker)
    if (line & marker).is_empty():
        report.item(False, name, "plane", "no TopMetal2 inside an IND marker")
        return
    problems = []
    grown = line.sized(round(PLANE_MARGIN / layout.dbu))
    uncovered = grown - shapes(layout, cell, METAL1)
    area = uncovered.area() * layout.dbu ** 2
    if area > 0:
        problems.append(f"{area:.2f} um2 of the line and its leads grown by {PLANE_MARGIN:g} um is not over Metal1")
    crossing, under = slit_problems(layout, cell, strips(line))
    problems += crossing
    if problems:
        report.item(False, name, "plane", "; ".join(problems))
    else:
        report.item(True, name, "plane", f"line and leads grown by {PLANE_MARGIN:g} um lie over Metal1, "
                                         f"{under} slits under them run along the strips")


def check_ring(layout, cell, report, name):
    marker = shapes(layout, cell, IND_MARKER)
    if marker.is_empty():
        report.item(False, name, "ring", "no IND marker to put the ring around")
        return
    inner = (marker + shapes(layout, cell, TOP_METAL2).interacting(marker)).merged()
    ok, detail = guard_ring(layout, cell, inner, "the IND marker and line TopMetal2")
    report.item(ok, name, "ring", detail)


def check_length(layout, cell, report, name, params):
    w, s, d = params["w"], params["s"], params["d"]
    marker = shapes(layout, cell, IND_MARKER)
    drawn = (shapes(layout, cell, TOP_METAL2) & marker).area() * layout.dbu ** 2 / w
    model = 4 * d + 4 * w - s
    ok, error = compare(drawn, model)
    detail = f"drawn {drawn:.2f} um, 4d+4w-s {model:.2f} um ({error})"

    # The kit deck takes d from the pin side alone, so a long loop would pass LVS with the wrong length.
    for polygon in marker.each():
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != box.height():
            ok = False
            detail = (f"IND marker {box.width() * layout.dbu:.2f} x {box.height() * layout.dbu:.2f} um "
                      f"is not square, the kit deck reads d from the pin side only; {detail}")
    if marker.count() != 1:
        ok = False
        detail = f"{marker.count()} IND markers on a loop cell; {detail}"
    report.item(ok, name, "length", detail)


def line_metal(layout, cell):
    marker = shapes(layout, cell, IND_MARKER)
    metal = shapes(layout, cell, TOP_METAL2).interacting(marker)
    return metal & marker, (metal - marker).merged()


def check_leads(layout, cell, report, name, params, extracted):
    if "lead" not in extracted:
        report.item(False, name, "leads", "extracted inductor2 instance has no lead=")
        return
    _, leads = line_metal(layout, cell)
    drawn = leads.area() * layout.dbu ** 2 / params["w"]
    model = extracted["lead"]
    if model == 0:
        ok, error = drawn == 0, "no lead expected"
    else:
        ok, error = compare(drawn, model)
    report.item(ok, name, "leads", f"drawn {drawn:.2f} um, lead= {model:.2f} um ({error})")


def ind_pins(layout, cell):
    pins = {}
    pin_shapes = shapes(layout, cell, IND_PIN)
    for string, point in labels(layout, cell, IND_TEXT):
        if string in LEAD_LABELS:
            for polygon in pin_shapes.each():
                if polygon.inside(point):
                    pins[string] = db.Region(polygon)
    return pins


def check_straight(layout, cell, report, name, params):
    problems = []
    inside, leads = line_metal(layout, cell)
    pins = ind_pins(layout, cell)
    for pin in LEAD_LABELS:
        if pin not in pins:
            problems.append(f"no IND pin labelled {pin}")

    pieces = inside.count()
    if pieces != 1:
        problems.append(f"TopMetal2 under the marker is {pieces} pieces")
    else:
        for pin, shape in pins.items():
            if inside.interacting(shape).is_empty():
                problems.append(f"TopMetal2 under the marker misses pin {pin}")

    # lead labels
    texts = labels(layout, cell, TOP_METAL2_TEXT)
    served = []
    for lead in leads.each():
        touched = [pin for pin, shape in pins.items() if not shape.interacting(db.Region(lead)).is_empty()]
        where = lead.bbox().center().to_dtype(layout.dbu)
        if len(touched) != 1:
            problems.append(f"lead at {where} touches {len(touched)} IND pins")
            continue
        wanted = LEAD_LABELS[touched[0]]
        served.append(touched[0])
        if not any(string == wanted and lead.inside(point) for string, point in texts):
            problems.append(f"lead at pin {touched[0]} has no TopMetal2 label {wanted}")
    for pin in pins:
        if served.count(pin) != 1:
            problems.append(f"pin {pin} has {served.count(pin)} leads")

    drawn = inside.area() * layout.dbu ** 2 / params["w"]
    ok, error = compare(drawn, params["len"])
    if not ok:
        problems.append(f"drawn {drawn:.2f} um against len {params['len']:.2f} um ({error})")
    if problems:
        report.item(False, name, "straight", "; ".join(problems))
    else:
        report.item(True, name, "straight",
                    f"one piece LA to LB, leads A and B labelled, drawn {drawn:.2f} um ({error})")


# CELL

def check_cell(args, name, report):
    inputs = {}
    readers = {
        "gds": lambda: read_cell(args.gds / f"{name}.gds", name),
        "schematic": lambda: read_instance(args.schematic / f"{name}.spice"),
        "extracted": lambda: read_instance(args.extracted / f"{name}.spice"),
    }
    for item, reader in readers.items():
        try:
            inputs[item] = reader()
        except (InputError, OSError) as error:
            report.item(False, name, item, str(error))
    if len(inputs) != len(readers):
        return

    layout, cell = inputs["gds"]
    params = inputs["schematic"]
    if "len" in params:
        needed = ["w", "len"]
    elif params.get("nr_r", 1) == 1:
        needed = ["w", "s", "d"]
    else:
        report.item(False, name, "shape", f"nr_r={params['nr_r']:g} is neither a one-turn loop nor a straight line")
        return
    missing = [key for key in needed if key not in params or params[key] <= 0]
    if missing:
        report.item(False, name, "schematic", "inductor2 instance lacks a positive " + ", ".join(missing))
        return

    check_plane(layout, cell, report, name)
    check_ring(layout, cell, report, name)
    if "len" in params:
        check_straight(layout, cell, report, name, params)
    else:
        check_length(layout, cell, report, name, params)
    check_leads(layout, cell, report, name, params, inputs["extracted"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--schematic", type=Path, required=True)
    parser.add_argument("--extracted", type=Path, required=True)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()

    report = Report()
    for name in args.cells:
        check_cell(args, name, report)
    print(f"{report.passed} passed, {report.failed} failed")
    return 1 if report.failed else 0


if __name__ == "__main__":
    sys.exit(main())
