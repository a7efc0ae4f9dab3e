import argparse

import klayout.db as db

IND_MARKER = (27, 0)


def layer_pair(text):
    layer, datatype = text.split("/")
    return int(layer), int(datatype)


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
    else:
        unlabel(layout, cell, args.layer, args.string)
    layout.write(args.target)


if __name__ == "__main__":
    main()
