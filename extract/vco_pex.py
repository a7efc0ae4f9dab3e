import argparse
import csv
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "extract"))
sys.path.insert(0, str(ROOT / "benches"))

import kpex_wiring  # noqa: E402
from kpex_wiring import InputError, read_text  # noqa: E402
import vco_lead_sensitivity as leads_table  # noqa: E402

EPSILON_0_AF_PER_UM = 8.8541878128
LINE_MODEL = "inductor2"
# The plain wire may read this factor above or below the hand calculation, so that a factor of 2 either way fails.
WIRE_FACTOR = 1.4
KIT_ITF = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"


# STACK
# In an ITF file a conductor sits at the base of the dielectric listed just above it; the list runs from the top.
def read_stack(path):
    layers = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = re.match(r"\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{(.*)\}", line)
        if not match:
            if re.match(r"\s*(DIELECTRIC|CONDUCTOR)\b", line):
                raise InputError(f"{path}:{number}: cannot read {line.strip()!r}")
            continue
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", match[3]))
        try:
            thickness = float(fields["THICKNESS"])
            permittivity = float(fields["ER"]) if match[1] == "DIELECTRIC" else None
        except (KeyError, ValueError):
            raise InputError(f"{path}:{number}: cannot read the thickness or ER of {match[2]}") from None
        if not thickness > 0 or permittivity is not None and not permittivity >= 1:
            raise InputError(f"{path}:{number}: {match[2]} has thickness {thickness} and ER {permittivity}")
        layers.append((match[1], match[2], thickness, permittivity))
    dielectrics, conductors, host = [], {}, None
    for kind, name, thickness, permittivity in layers:
        if kind == "DIELECTRIC":
            dielectrics.append([name, thickness, permittivity])
            host = len(dielectrics) - 1
        elif host is None:
            raise InputError(f"{path}: conductor {name} has no dielectric above it")
        else:
            conductors[name] = (host, thickness)
    if not conductors:
        raise InputError(f"{path} holds no conductor")
    return dielectrics, conductors


# Oxide between the top of the lower conductor and the base of the upper one, as its height and series permittivity
def gap(stack, lower, upper):
    dielectrics, conductors = stack
    for name in (lower, upper):
        if name not in conductors:
            raise InputError(f"the stack has no conductor {name}")
    (lower_host, lower_thickness), (upper_host, _) = conductors[lower], conductors[upper]
    if upper_host >= lower_host:
        raise InputError(f"{upper} does not lie above {lower} in the stack")
    slices = [(thickness, permittivity) for _, thickness, permittivity in dielectrics[upper_host + 1:lower_host + 1]]
    slices[-1] = (slices[-1][0] - lower_thickness, slices[-1][1])
    if slices[-1][0] <= 0:
        raise InputError(f"{lower} is thicker than the dielectric that holds it")
    height = sum(thickness for thickness, _ in slices)
    return height, height / sum(thickness / permittivity for thickness, permittivity in slices)


# PLAIN WIRE
def wire_geometry(path, net):
    text = "\n".join(line for line in read_text(path).splitlines() if line and not line.startswith("#"))
    boxes, metals = [], set()
    for row in csv.DictReader(text.splitlines()):
        if row.get("net") != net:
            continue
        try:
            x0, y0, x1, y1 = (float(row[key]) for key in ("x0_um", "y0_um", "x1_um", "y1_um"))
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{path}: cannot read the piece {','.join(str(value) for value in row.values())!r}") from None
        if not (x1 > x0 and y1 > y0):
            raise InputError(f"{path}: the piece of {net} at {x0}, {y0} is empty")
        boxes.append((x0, y0, x1, y1))
        metals.add(row["metal"])
    if not boxes:
        raise InputError(f"{path} has no piece of {net}")
    if len(metals) != 1:
        raise InputError(f"{net} runs on {', '.join(sorted(metals))}, so it is no plain wire")
    area, perimeter = union(boxes)
    return metals.pop(), area, perimeter


# Area and outline length of a union of rectangles, on the grid of their own edges
def union(boxes):
    xs = sorted({x for box in boxes for x in (box[0], box[2])})
    ys = sorted({y for box in boxes for y in (box[1], box[3])})
    covered = [[any(box[0] <= xs[i] and xs[i + 1] <= box[2] and box[1] <= ys[j] and ys[j + 1] <= box[3]
                    for box in boxes) for j in range(len(ys) - 1)] for i in range(len(xs) - 1)]

    def inside(i, j):
        return 0 <= i < len(xs) - 1 and 0 <= j < len(ys) - 1 and covered[i][j]

    area = perimeter = 0.0
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            if not covered[i][j]:
                continue
            width, height = xs[i + 1] - xs[i], ys[j + 1] - ys[j]
            area += width * height
            perimeter += width * ((not inside(i, j - 1)) + (not inside(i, j + 1)))
            perimeter += height * ((not inside(i - 1, j)) + (not inside(i + 1, j)))
    return area, perimeter


# Sakurai and Tamaru's single line over a plane, C/eps = 1.15 w/h + 2.80 (t/h)^0.222 per length, with its edge
# term spread over the whole outline so that the ends of a short run count too.
def hand_femtofarads(area, perimeter, height, thickness, permittivity):
    per_area = 1.15 / height
    per_edge = 1.40 * (thickness / height) ** 0.222
    return EPSILON_0_AF_PER_UM * permittivity * (per_area * area + per_edge * perimeter) * 1e-3


def check_wire(net, extracted, hand):
    ratio = extracted / hand
    ok = 1 / WIRE_FACTOR <= ratio <= WIRE_FACTOR
    return ok, (f"{net}: {extracted:.2f} fF extracted against {hand:.2f} fF by plate and fringe, {ratio:.2f} of it "
                f"(within {1 / WIRE_FACTOR:.2f} to {WIRE_FACTOR:.2f})")


# NETLIST
def pairs(kept):
    merged = {}
    for first, second, value in kept:
        key = tuple(sorted((first, second)))
        merged[key] = merged.get(key, 0.0) + value
    return merged


def schematic_body(path, cell):
    lines, inside, header = [], False, None
    for line in read_text(path).replace("\n+", " ").splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside, header = True, line
        elif inside and words and words[0].lower().startswith(".ends"):
            return header, lines
        elif inside and line.strip():
            lines.append(line)
    raise InputError(f"{path} has no complete subcircuit {cell}")


def counted(path, body):
    try:
        lengths = leads_table.counted_leads(read_text(path))
    except leads_table.InputError as error:
        raise InputError(f"{path}: {error}") from None
    lines = {line.split()[0] for line in body if LINE_MODEL in line.split()}
    if set(lengths) - lines:
        raise InputError(f"{path} counts leads for {', '.join(sorted(set(lengths) - lines))}, which are no lines "
                         f"of the schematic")
    if lines - set(lengths):
        raise InputError(f"{path} counts no lead for {', '.join(sorted(lines - set(lengths)))}")
    return lengths


def netlist(cell, header, body, lengths, merged, sources):
    try:
        text = leads_table.with_leads("\n".join(body), lengths)
    except leads_table.InputError as error:
        raise InputError(str(error)) from None
    capacitors = [f"CW{number} {first} {second} {value:.4f}f"
                  for number, ((first, second), value) in enumerate(sorted(merged.items()), 1) if value > 0]
    return "\n".join([
        f"* Generated by extract/vco_pex.py from {', '.join(str(source) for source in sources)}; never edit this file.",
        header,
        "* The layout's devices are the schematic's, as signoff's LVS matches them; each line carries the lead= "
        "that the layout counts.",
        text,
        "* WIRING",
        *capacitors,
        f".ends {cell}",
        "",
    ])


def main():
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_ITF
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", type=Path, default=Path("build/spice/vco.spice"))
    parser.add_argument("--cell", default="vco")
    parser.add_argument("--table", type=Path, required=True, help="the table that kpex --2.5D writes")
    parser.add_argument("--leads", type=Path, default=Path("build/layout/vco_leads.csv"))
    parser.add_argument("--itf", type=Path, default=kit, help="the kit's typical stack")
    parser.add_argument("--wire", default="OUT1P", help="a net that is one plain wire over the plane")
    parser.add_argument("--plane", default="Metal1")
    parser.add_argument("--out", type=Path, default=Path("build/pex/vco.spice"))
    args = parser.parse_args()

    try:
        nets, mims = kpex_wiring.schematic_nets(args.schematic, args.cell)
        kept, dropped, unnamed = kpex_wiring.read_table(args.table, nets)
        kpex_wiring.check_mims(kept, mims, args.table)
        header, body = schematic_body(args.schematic, args.cell)
        lengths = counted(args.leads, body)
        metal, area, perimeter = wire_geometry(args.leads, args.wire)
        stack = read_stack(args.itf)
        height, permittivity = gap(stack, args.plane, metal)
        thickness = stack[1][metal][1]
    except (InputError, kpex_wiring.InputError) as error:
        print(f"FAIL  pex/input  {error}")
        return 1
    merged = pairs(kept)

    # PLAIN WIRE AGAINST THE HAND CALCULATION
    extracted = sum(value for key, value in merged.items() if args.wire in key)
    hand = hand_femtofarads(area, perimeter, height, thickness, permittivity)
    ok, detail = check_wire(args.wire, extracted, hand)
    print(f"{'PASS' if ok else 'FAIL'}  pex/wire  {detail}; {metal} {area:.1f} um2 with {perimeter:.1f} um of edge, "
          f"{height:.2f} um over {args.plane} at er {permittivity:.2f}")
    if not ok:
        return 1

    try:
        text = netlist(args.cell, header, body, lengths, merged, [args.schematic, args.table, args.leads])
    except InputError as error:
        print(f"FAIL  pex/netlist  {error}")
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text, encoding="utf-8")
    total = sum(merged.values())
    print(f"PASS  pex/netlist  {args.out}: {len(lengths)} lines with their counted leads, {len(merged)} capacitors "
          f"({total:.1f} fF); {len(dropped)} within one net dropped ({sum(dropped):.1f} fF), {len(unnamed)} on unnamed "
          f"nets left out ({sum(unnamed):.1f} fF)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
