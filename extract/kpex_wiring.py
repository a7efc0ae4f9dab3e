import argparse
import csv
import math
import re
import sys
from pathlib import Path

HEADER = ["Device", "Net1", "Net2", "Capacitance [fF]", "Resistance [Ω]"]
SHARE = 0.5
SUBSTRATE = "VSUBS"
GROUND = "GND"
# The kit's inductor cell labels its two ports LA and LB on the IND text layer, so the LVS deck joins these
# names to the net's own label.
LINE_PORTS = {"LA", "LB"}
SCALES = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}
MIM_FF_PER_UM2 = 1.5
# An extracted MIM cap appears at its plate value or above (1.00 to 2.05 of it on the VCO), while the wiring
# between two plates' nets stays at 0.55 of the cap or less there.
MIM_SHARE = 0.8
LENGTHS = {"n": 1e-3, "u": 1.0}


class InputError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise InputError(f"missing {path}")
    return path.read_text(encoding="utf-8", errors="replace")


def micrometres(text):
    match = re.fullmatch(r"([0-9.e+-]+)([nu])", text.lower())
    try:
        value = float(match[1]) * LENGTHS[match[2]] if match else None
    except ValueError:
        return None
    return value if value is not None and math.isfinite(value) and value > 0 else None


def mim(words, path):
    sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
    width, length = (micrometres(sizes.get(key, "")) for key in ("w", "l"))
    if width is None or length is None:
        raise InputError(f"{path}: cannot read the size of {' '.join(words)!r}")
    return words[0], words[1], words[2], width * length * MIM_FF_PER_UM2


# The nets of the cell, and its MIM caps as (name, plate, plate, nominal fF)
def schematic_nets(path, cell):
    text = read_text(path).replace("\n+", " ")
    nets, mims, inside = set(), [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            nets.update(words[2:])
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword[0] in "xmqrcdl":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise InputError(f"{path}: cannot read {line.strip()!r}")
            nets.update(plain[:-1])
            if plain[-1] == "cap_cmim":
                mims.append(mim(words, path))
    if not nets:
        raise InputError(f"{path} has no subcircuit {cell} with nets")
    return nets, mims


def femtofarads(text, bare):
    match = re.fullmatch(r"([-+0-9.e]+)([afpnu]?)", text.strip().lower())
    if not match:
        return None
    try:
        value = float(match[1]) * (SCALES[match[2]] if match[2] else bare)
    except ValueError:
        return None
    return value if math.isfinite(value) and value >= 0 else None


def magic_total(path):
    total, found = 0.0, 0
    for line in read_text(path).splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        value = femtofarads(words[3], 1e15) if len(words) > 3 else None
        if value is None:
            raise InputError(f"{path}: cannot read capacitor line {line.strip()!r}")
        total += value
        found += 1
    if not found:
        raise InputError(f"{path} holds no capacitor")
    return total


def net_of(label, nets, path):
    if label.startswith("$"):
        return None
    names = {GROUND if name == SUBSTRATE else name for name in label.split(",")} - LINE_PORTS
    known = names & nets
    if names - nets:
        raise InputError(f"{path}: net {label!r} carries {', '.join(sorted(names - nets))}, which the schematic lacks")
    if len(known) != 1:
        raise InputError(f"{path}: net {label!r} joins {len(known)} schematic nets")
    return known.pop()


def read_table(path, nets):
    rows = list(csv.reader(read_text(path).splitlines(), delimiter=";"))
    if not rows or rows[0] != HEADER:
        raise InputError(f"{path} is not a kpex capacitance table (header {rows[0] if rows else 'missing'})")
    kept, dropped, unnamed = [], [], []
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(HEADER) or not row[0].startswith("C"):
            raise InputError(f"{path}:{number}: cannot read {';'.join(row)!r}")
        value = femtofarads(row[3], 1.0)
        if value is None:
            raise InputError(f"{path}:{number}: capacitance {row[3]!r} cannot be read")
        ends = [net_of(label, nets, path) for label in row[1:3]]
        if None in ends:
            unnamed.append(value)
        elif ends[0] == ends[1]:
            dropped.append(value)
        else:
            kept.append((ends[0], ends[1], value))
    if not kept:
        raise InputError(f"{path} holds no capacitor between two schematic nets")
    return kept, dropped, unnamed


# A run without --blackbox counts each MIM cap as wiring between its plates.
def check_mims(kept, mims, path):
    between = {}
    for first, second, value in kept:
        pair = frozenset((first, second))
        between[pair] = between.get(pair, 0.0) + value
    for name, plus, minus, nominal in mims:
        found = between.get(frozenset((plus, minus)), 0.0)
        if found >= nominal * MIM_SHARE:
            raise InputError(f"{path} holds {found:.1f} fF between {plus} and {minus}, the plates of {name} "
                             f"({nominal:.1f} fF): the MIM caps were extracted as wiring")


# kpex's capacitance table, on the schematic's nets, against Magic's wiring capacitance of the whole block.
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--csv", type=Path, required=True, help="the table that kpex --2.5D writes")
    parser.add_argument("--schematic", type=Path, default=Path("build/spice/vco.spice"))
    parser.add_argument("--cell", default="vco")
    parser.add_argument("--magic", type=Path, default=Path("build/magic/vco/vco.magic.spice"),
                        help="Magic's netlist of the whole block, lines included")
    parser.add_argument("--nets", action="store_true", help="print each net's sum")
    args = parser.parse_args()

    try:
        nets, mims = schematic_nets(args.schematic, args.cell)
        kept, dropped, unnamed = read_table(args.csv, nets)
        check_mims(kept, mims, args.csv)
        whole = magic_total(args.magic)
    except InputError as error:
        print(f"FAIL  input  {error}")
        return 1

    total = sum(value for _, _, value in kept)
    print(f"{len(kept)} capacitors on schematic nets, {total:.1f} fF; {len(dropped)} between parts of one net "
          f"dropped ({sum(dropped):.1f} fF); {len(unnamed)} on unnamed nets left out ({sum(unnamed):.1f} fF)")
    if args.nets:
        sums = {}
        for first, second, value in kept:
            for net in (first, second):
                sums[net] = sums.get(net, 0.0) + value
        for net, value in sorted(sums.items(), key=lambda item: (-item[1], item[0])):
            print(f"  {net:<8} {value:9.2f} fF")
    share = total / whole
    ok = share >= SHARE
    print(f"{'PASS' if ok else 'FAIL'}  wiring  {total:.1f} fF as separate capacitors, {share * 100:.1f} % of "
          f"Magic's {whole:.1f} fF (at least {SHARE * 100:g} %)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
