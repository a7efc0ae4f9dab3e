import argparse
import math
import re
import sys
from pathlib import Path

MODEL = "sg13_lv_nmos"
LINE_PORTS = {"LA", "LB"}
SCALES = {"": 1.0, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
TOLERANCE = 1e-6


class InputError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise InputError(f"missing {path}")
    return path.read_text(encoding="utf-8", errors="replace").replace("\n+", " ")


def micrometres(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(m|u|n|p)?", text.lower())
    try:
        value = float(match[1]) * SCALES[match[2] or "u"] if match else None
    except ValueError:
        return None
    return value if value is not None and math.isfinite(value) and value > 0 else None


def parameters(words):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}


# The line ports' labels join the net's own name in the LVS deck's netlist (LA|e1p).
def net_name(label):
    names = [name for name in label.split("|") if name not in LINE_PORTS]
    return names[0] if len(names) == 1 else label


def cell_lines(text, cell, path):
    lines, inside, found = [], False, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = found = True
        elif keyword.startswith(".ends"):
            inside = False
        elif inside:
            lines.append(words)
    if not found:
        raise InputError(f"{path} has no subcircuit {cell}")
    return lines


# The varactor fingers that the schematic asks on each gate: (drain and source, bulk, width, length) and the count
def schematic_fingers(path, cell, gates):
    wanted = {gate: None for gate in gates}
    for words in cell_lines(read_text(path), cell, path):
        if MODEL not in words or len(words) < 6 or words[2] not in wanted:
            continue
        if words.index(MODEL) != 5:
            raise InputError(f"{path}: cannot read {' '.join(words)!r}")
        values = parameters(words[6:])
        width, length = micrometres(values.get("w", "")), micrometres(values.get("l", ""))
        try:
            copies, fingers = int(values.get("m", "1")), int(values.get("ng", "1"))
        except ValueError:
            copies = fingers = 0
        if width is None or length is None or copies < 1 or fingers < 1:
            raise InputError(f"{path}: cannot read the size of {words[0]}")
        if wanted[words[2]] is not None:
            raise InputError(f"{path}: more than one {MODEL} instance on gate {words[2]}")
        wanted[words[2]] = (words[0], frozenset((words[1], words[3])), words[4], width / fingers, length,
                            copies * fingers)
    for gate, found in wanted.items():
        if found is None:
            raise InputError(f"{path} has no {MODEL} on gate {gate}")
    return wanted


# Each device of the layout on each gate: (name, drain and source, bulk, width, length, multiplier)
def layout_devices(path, cell, gates):
    devices = {gate: [] for gate in gates}
    for words in cell_lines(read_text(path), cell, path):
        if not words[0].upper().startswith("M"):
            continue
        if len(words) < 6 or words[5] != MODEL and MODEL in words:
            raise InputError(f"{path}: cannot read {' '.join(words)!r}")
        if words[5] != MODEL or net_name(words[2]) not in devices:
            continue
        values = parameters(words[6:])
        width, length = micrometres(values.get("w", "")), micrometres(values.get("l", ""))
        try:
            copies = int(float(values.get("m", "1")) * int(values.get("nf", "1")))
        except ValueError:
            copies = 0
        if width is None or length is None or copies < 1:
            raise InputError(f"{path}: cannot read the size of {words[0]}")
        ends = frozenset(net_name(word) for word in (words[1], words[3]))
        devices[net_name(words[2])].append((words[0], ends, net_name(words[4]), width, length, copies))
    return devices


def close(first, second):
    return abs(first - second) <= TOLERANCE * max(abs(first), abs(second))


def check_gate(gate, wanted, found):
    instance, ends, bulk, width, length, count = wanted
    problems = []
    merged = [device for device in found if device[5] > 1 or device[3] > width * (1 + TOLERANCE)]
    for name, _, _, device_width, _, copies in merged:
        problems.append(f"{name} (W={device_width:g}u, m={copies}) merges {device_width * copies / width:g} fingers "
                        f"of {width:g}u")
    sized = [device for device in found if device not in merged]
    for name, device_ends, device_bulk, device_width, device_length, _ in sized:
        if not close(device_width, width) or not close(device_length, length):
            problems.append(f"{name} is W={device_width:g}u L={device_length:g}u against {width:g}u {length:g}u")
        elif device_ends != ends or device_bulk != bulk:
            problems.append(f"{name} joins {', '.join(sorted(device_ends))} and bulk {device_bulk} against "
                            f"{', '.join(sorted(ends))} and bulk {bulk}")
    if len(found) != count:
        problems.insert(0, f"{len(found)} devices against {count}")
    summary = f"{len(found)} fingers of W={width:g}u L={length:g}u, as {instance} asks"
    return not problems, "; ".join(problems) if problems else summary


# Every varactor finger of the unsimplified LVS netlist against the schematic's instance on the same gate.
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--layout", type=Path, required=True, help="the kit's LVS netlist, run with --no_simplify")
    parser.add_argument("--schematic", type=Path, required=True)
    parser.add_argument("--cell", default="vco")
    parser.add_argument("--gates", nargs="+", default=["g1p", "g1n"])
    args = parser.parse_args()

    try:
        wanted = schematic_fingers(args.schematic, args.cell, args.gates)
        found = layout_devices(args.layout, args.cell, args.gates)
    except InputError as error:
        print(f"FAIL  fingers/input  {error}")
        return 1
    failed = 0
    for gate in args.gates:
        ok, detail = check_gate(gate, wanted[gate], found[gate])
        failed += not ok
        print(f"{'PASS' if ok else 'FAIL'}  fingers/{gate}  {detail}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
