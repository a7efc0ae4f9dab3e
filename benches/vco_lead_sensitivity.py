"""Frequency and clamp shift from an inductor in series on each RF path of the VCO schematic.

Run after `make build`: python3 benches/vco_lead_sensitivity.py [--inductance 10p]. Each case puts the inductor on
both halves of the schematic in build/spice/vco.spice, runs `signoff sim` on the zin bench (and on tran for the
limiter case) at tt, and restores the schematic.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

SCHEMATIC = Path("build/spice/vco.spice")
CONFIG = "signoff/vco_schematic.toml"

# PATHS
# Each edit moves one terminal of an instance onto a new node, and the inductor joins the new node to the old.
CASES = {
    "emitter": ("XQ1{S} c1{s} b1{s} e1{s} ", "XQ1{S} c1{s} b1{s} e1x{s} ", "e1x{s} e1{s}"),
    "varactor": ("XCS{S} e1{s} g1{s}", "XCS{S} e1x{s} g1{s}", "e1x{s} e1{s}"),
    "base_emitter": ("XCBE{S} b1{s} e1{s}", "XCBE{S} b1{s} e1x{s}", "e1x{s} e1{s}"),
    "base": ("XQ1{S} c1{s} b1{s} e1{s} ", "XQ1{S} c1{s} b1x{s} e1{s} ", "b1x{s} b1{s}"),
    "collector": ("XQ1{S} c1{s} b1{s} e1{s} ", "XQ1{S} c1x{s} b1{s} e1{s} ", "c1x{s} c1{s}"),
    "buffer_collector": ("XQ3{S} c3{s} vb2 c1{s}", "XQ3{S} c3x{s} vb2 c1{s}", "c3x{s} c3{s}"),
}
LIMITER = [("XDLP b1p b1p b1n", "XDLP b1lp b1lp b1ln"), ("XDLN b1n b1n b1p", "XDLN b1ln b1ln b1lp")]


class InputError(Exception):
    pass


def with_inductor(netlist, case, inductance):
    old, new, nodes = CASES[case]
    added = []
    for lower, upper in (("p", "P"), ("n", "N")):
        line, moved = old.format(s=lower, S=upper), new.format(s=lower, S=upper)
        if line not in netlist:
            raise InputError(f"the schematic has no '{line.strip()}' for the {case} case")
        netlist = netlist.replace(line, moved)
        added.append(f"LS{case.upper()}{upper} {nodes.format(s=lower)} {inductance}")
    return add_before_end(netlist, added)


def with_limiter_inductor(netlist, inductance):
    for line, moved in LIMITER:
        if line not in netlist:
            raise InputError(f"the schematic has no '{line}'")
        netlist = netlist.replace(line, moved)
    return add_before_end(netlist, [f"LSLIMP b1lp b1p {inductance}", f"LSLIMN b1ln b1n {inductance}"])


def add_before_end(netlist, lines):
    if ".ends vco" not in netlist:
        raise InputError("the schematic has no '.ends vco'")
    return netlist.replace(".ends vco", "\n".join(lines) + "\n.ends vco")


def figures(text, names):
    found = {}
    for name in names:
        values = re.findall(rf"(?<![\w]){name}=([-+0-9.eE]+)", text)
        if not values:
            raise InputError(f"signoff sim printed no {name}")
        try:
            found[name] = [float(value) for value in values]
        except ValueError as error:
            raise InputError(f"{name}: {error}") from error
    return found


def simulate(bench, names):
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--schematic", "--corner", "tt"], capture_output=True, text=True)
    if result.returncode != 0:
        raise InputError(f"signoff sim {bench} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return figures(result.stdout, names)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--inductance", default="10p")
    parser.add_argument("--limiter", default="40p")
    args = parser.parse_args()
    if not SCHEMATIC.is_file():
        print(f"{SCHEMATIC} is missing: run make build first")
        return 1
    original = SCHEMATIC.read_text()
    try:
        base = simulate("zin", ["f_zero_ghz"])["f_zero_ghz"]
        print(f"case                 L       f_zero shift at Vtune 0 and 2 (zin, tt)")
        for case in CASES:
            SCHEMATIC.write_text(with_inductor(original, case, args.inductance))
            shifted = simulate("zin", ["f_zero_ghz"])["f_zero_ghz"]
            shifts = "  ".join(f"{100 * (new / old - 1):+.2f} %" for new, old in zip(shifted, base))
            print(f"{case:<20} {args.inductance:<7} {shifts}")
        SCHEMATIC.write_text(original)
        plain = simulate("tran", ["vbc_max_v"])["vbc_max_v"][0]
        SCHEMATIC.write_text(with_limiter_inductor(original, args.limiter))
        clamped = simulate("tran", ["vbc_max_v"])["vbc_max_v"][0]
        print(f"limiter              {args.limiter:<7} core Vbc {plain:.3f} V -> {clamped:.3f} V (tran, tt)")
    except InputError as error:
        print(f"vco_lead_sensitivity: {error}")
        return 1
    finally:
        SCHEMATIC.write_text(original)
    return 0


if __name__ == "__main__":
    sys.exit(main())
