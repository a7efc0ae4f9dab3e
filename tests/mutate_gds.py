import argparse
import re

import klayout.db as db

IND_MARKER = (27, 0)
ACTIV = (1, 0)
PSD = (14, 0)


def layer_pair(text):
    match = re.fullmatch(r"(\d+)/(\d+)", text)
    if not match:
        raise argparse.ArgumentTypeError(f"layer {text!r} is not LAYER/DATATYPE, such as 8/24")
    return int(match[1]), int(match[2])


def marker_box(layout, cell):
    marker = db.Region(cell.begin_shapes_rec(layout.layer(*IND_MARKER)))
    if marker.is_empty():
        raise SystemExit("no IND marker in the cell")
    return marker.bbox()


def replace_polygons(cell, index, region):
    shapes = cell.shapes(index)
    for shape in [shape for shape in shapes.each() if not shape.is_text()]:
        shapes.erase(shape)
    shapes.insert(region)


# Vertices above the marker's middle move up, so edges that cross the middle grow longer.
def stretch(layout, cell, depth):
    box = marker_box(layout, cell)
    cut = box.center().y
    shift = round(depth / layout.dbu)

    def move(point):
        return db.Point(point.x, point.y + shift) if point.y > cut else point

    for index in layout.layer_indexes():
        polygons = []
        texts = []
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                if text.y > cut:
                    text = text.moved(0, shift)
                texts.append(text)
            elif shape.polygon is not None:
                polygon = shape.polygon
                stretched = db.Polygon([move(point) for point in polygon.each_point_hull()])
                for hole in range(polygon.holes()):
                    stretched.insert_hole([move(point) for point in polygon.each_point_hole(hole)])
                polygons.append(stretched)
        cell.shapes(index).clear()
        for polygon in polygons:
            cell.shapes(index).insert(polygon)
        for text in texts:
            cell.shapes(index).insert(text)


def strip(layout, cell, layer):
    index = layout.layer(*layer)
    kept = db.Region(cell.shapes(index)) - db.Region(cell.shapes(layout.layer(*IND_MARKER)))
    replace_polygons(cell, index, kept)


# Slot across the marker's middle, at right angles to its long side
def cut(layout, cell, layer, width):
    box = marker_box(layout, cell)
    half = round(width / layout.dbu / 2)
    centre = box.center()
    if box.width() >= box.height():
        slot = db.Box(centre.x - half, box.bottom, centre.x + half, box.top)
    else:
        slot = db.Box(box.left, centre.y - half, box.right, centre.y + half)
    index = layout.layer(*layer)
    kept = db.Region(cell.shapes(index)) - db.Region(slot)
    replace_polygons(cell, index, kept)


# Corners are in um, from the layout origin or, with --from marker, from the IND marker's lower-left corner.
def placed_box(layout, cell, corners, origin):
    x0, y0, x1, y1 = (round(value / layout.dbu) for value in corners)
    if x0 >= x1 or y0 >= y1:
        raise SystemExit(f"box {corners} is empty, give X0 Y0 X1 Y1 with X0 < X1 and Y0 < Y1")
    box = db.Box(x0, y0, x1, y1)
    if origin == "marker":
        box = box.moved(marker_box(layout, cell).p1 - db.Point(0, 0))
    return box


def add(layout, cell, layer, box):
    cell.shapes(layout.layer(*layer)).insert(box)


def erase(layout, cell, layers, box):
    for layer in layers:
        index = layout.layer(*layer)
        kept = db.Region() if box is None else db.Region(cell.shapes(index)) - db.Region(box)
        replace_polygons(cell, index, kept)


def ptap(layout, cell):
    activ = db.Region(cell.shapes(layout.layer(*ACTIV)))
    implant = db.Region(cell.shapes(layout.layer(*PSD)))
    return (activ & implant).merged()


# Gap through the middle of one side of the outermost ptap ring, 1 um past both of its edges
def cut_ring(layout, cell, layers, side, width):
    rings = [polygon for polygon in ptap(layout, cell).each() if polygon.holes() == 1]
    outermost = [ring for ring in rings if all(other.bbox().inside(ring.bbox()) for other in rings)]
    if len(outermost) != 1:
        raise SystemExit(f"found {len(rings)} closed ptap rings and {len(outermost)} around all others, need one")
    outer = outermost[0].bbox()
    hole = db.Polygon(list(outermost[0].each_point_hole(0))).bbox()
    half = round(width / layout.dbu / 2)
    beyond = round(1.0 / layout.dbu)
    middle = outer.center()
    gaps = {
        "left": db.Box(outer.left - beyond, middle.y - half, hole.left + beyond, middle.y + half),
        "right": db.Box(hole.right - beyond, middle.y - half, outer.right + beyond, middle.y + half),
        "bottom": db.Box(middle.x - half, outer.bottom - beyond, middle.x + half, hole.bottom + beyond),
        "top": db.Box(middle.x - half, hole.top - beyond, middle.x + half, outer.top + beyond),
    }
    erase(layout, cell, layers, gaps[side])


# Every shape on the layer that holds the point goes, as if it had never been drawn.
def drop(layout, cell, layer, at):
    point = db.DPoint(*at).to_itype(layout.dbu)
    shapes = cell.shapes(layout.layer(*layer))
    doomed = [shape for shape in shapes.each() if not shape.is_text() and shape.polygon.inside(point)]
    if not doomed:
        raise SystemExit(f"no shape on {layer[0]}/{layer[1]} holds ({at[0]}, {at[1]})")
    for shape in doomed:
        shapes.erase(shape)


# Moat around the ptap that holds the point: the layers are cut in a band from gap to gap + width off the
# ptap on both of its sides, and the cleared layers go over the ptap and the band.
def moat(layout, cell, layers, cleared, at, gap, width):
    point = db.DPoint(*at).to_itype(layout.dbu)
    held = [polygon for polygon in ptap(layout, cell).each() if polygon.inside(point)]
    if len(held) != 1:
        raise SystemExit(f"no ptap holds ({at[0]}, {at[1]})")
    tap = db.Region(held[0])
    near = tap.sized(round(gap / layout.dbu))
    far = tap.sized(round((gap + width) / layout.dbu))
    for layer in layers:
        index = layout.layer(*layer)
        replace_polygons(cell, index, db.Region(cell.shapes(index)) - (far - near))
    for layer in cleared:
        index = layout.layer(*layer)
        replace_polygons(cell, index, db.Region(cell.shapes(index)) - far)


def unlabel(layout, cell, layer, string):
    shapes = cell.shapes(layout.layer(*layer))
    doomed = [shape for shape in shapes.each() if shape.is_text() and shape.text.string == string]
    if not doomed:
        raise SystemExit(f"no text {string} on {layer[0]}/{layer[1]}")
    for shape in doomed:
        shapes.erase(shape)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    operations = parser.add_subparsers(dest="operation", required=True)
    operations.add_parser("stretch").add_argument("depth", type=float)
    operations.add_parser("strip").add_argument("layer", type=layer_pair)
    slot = operations.add_parser("cut")
    slot.add_argument("layer", type=layer_pair)
    slot.add_argument("width", type=float)
    label = operations.add_parser("unlabel")
    label.add_argument("layer", type=layer_pair)
    label.add_argument("string")
    rectangle = operations.add_parser("add", help="draw a rectangle on one layer")
    rectangle.add_argument("layer", type=layer_pair)
    for corner in ("x0", "y0", "x1", "y1"):
        rectangle.add_argument(corner, type=float)
    rectangle.add_argument("--from", dest="origin", choices=("origin", "marker"), default="origin")
    hole = operations.add_parser("erase", help="cut a box out of layers, or clear them")
    hole.add_argument("layers", type=layer_pair, nargs="+")
    area = hole.add_mutually_exclusive_group(required=True)
    area.add_argument("--box", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    area.add_argument("--all", action="store_true")
    hole.add_argument("--from", dest="origin", choices=("origin", "marker"), default="origin")
    gap = operations.add_parser("cut-ring", help="cut a gap through one side of the ptap ring")
    gap.add_argument("layers", type=layer_pair, nargs="+")
    gap.add_argument("--side", choices=("left", "right", "bottom", "top"), required=True)
    gap.add_argument("--width", type=float, required=True)
    removed = operations.add_parser("drop", help="remove every shape on a layer that holds a point")
    removed.add_argument("layer", type=layer_pair)
    removed.add_argument("--at", type=float, nargs=2, metavar=("X", "Y"), required=True)
    trench = operations.add_parser("moat", help="cut layers in a band around the ptap that holds a point")
    trench.add_argument("layers", type=layer_pair, nargs="+")
    trench.add_argument("--at", type=float, nargs=2, metavar=("X", "Y"), required=True)
    trench.add_argument("--gap", type=float, required=True)
    trench.add_argument("--width", type=float, required=True)
    trench.add_argument("--clear", type=layer_pair, nargs="*", default=[])
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.source)
    cell = layout.top_cell()
    cell.flatten(True)

    if args.operation == "stretch":
        stretch(layout, cell, args.depth)
    elif args.operation == "strip":
        strip(layout, cell, args.layer)
    elif args.operation == "cut":
        cut(layout, cell, args.layer, args.width)
    elif args.operation == "unlabel":
        unlabel(layout, cell, args.layer, args.string)
    elif args.operation == "add":
        corners = (args.x0, args.y0, args.x1, args.y1)
        add(layout, cell, args.layer, placed_box(layout, cell, corners, args.origin))
    elif args.operation == "erase":
        erase(layout, cell, args.layers, None if args.all else placed_box(layout, cell, args.box, args.origin))
    elif args.operation == "drop":
        drop(layout, cell, args.layer, args.at)
    elif args.operation == "moat":
        moat(layout, cell, args.layers, args.clear, args.at, args.gap, args.width)
    else:
        cut_ring(layout, cell, args.layers, args.side, args.width)
    layout.write(args.target)


if __name__ == "__main__":
    main()
