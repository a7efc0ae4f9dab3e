"""Frequency and clamp shift from an inductor in series on each RF path of the VCO schematic.

Run after `make build`: python3 benches/vco_lead_sensitivity.py [--inductance 10p]. Each case puts the inductor on
both halves of the schematic in build/spice/vco.spice, runs `signoff sim` on the zin bench (and on tran for the
limiter case) at tt, and restores the schematic. With --counted layout/vco_leads.csv it gives every line the lead
that the layout counts for it instead, and runs tran at the three corners.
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


# The lead length that the layout counts for each line: its own leads and the block's pieces that it carries.
def counted_leads(text):
    leads = {}
    rows = [line for line in text.splitlines() if line and not line.startswith("#")]
    if not rows or not rows[0].startswith("net,"):
        raise InputError("the lead table has no header")
    header = rows[0].split(",")
    for line in rows[1:]:
        fields = dict(zip(header, line.split(",")))
        if len(fields) != len(header) or "carried_by" not in fields:
            raise InputError(f"lead table row '{line}' does not fit its header")
        if fields["carried_by"] == "-" or fields["origin"] not in ("block", "line"):
            continue
        try:
            leads[fields["carried_by"]] = leads.get(fields["carried_by"], 0.0) + float(fields["length_um"])
        except ValueError as error:
            raise InputError(f"lead table row '{line}': {error}") from error
    if not leads:
        raise InputError("the lead table counts no lead for any line")
    return leads


def with_leads(netlist, leads):
    for instance, length in leads.items():
        pattern = re.compile(rf"^({re.escape(instance)} .*\blead=)\S+", re.M)
        if not pattern.search(netlist):
            raise InputError(f"the schematic has no line {instance} with a lead=")
        netlist = pattern.sub(lambda match: f"{match.group(1)}{length:.3f}u", netlist)
    return netlist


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


def simulate(bench, names, corner="tt"):
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--schematic", "--corner", corner], capture_output=True, text=True)
    if result.returncode != 0:
        raise InputError(f"signoff sim {bench} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return figures(result.stdout, names)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--inductance", default="10p")
    parser.add_argument("--limiter", default="40p")
    parser.add_argument("--counted", type=Path, help="the layout's lead table: run the schematic with its counted leads")
    args = parser.parse_args()
    if not SCHEMATIC.is_file():
        print(f"{SCHEMATIC} is missing: run make build first")
        return 1
    original = SCHEMATIC.read_text()
    try:
        if args.counted:
            leads = counted_leads(args.counted.read_text())
            print("line      counted lead")
            for instance, length in sorted(leads.items()):
                print(f"{instance:<9} {length:.1f} um")
            names = ["fcenter_ghz", "tuning_pct", "pout_dbm"]
            for corner in ("tt", "slow_hot", "fast_cold"):
                SCHEMATIC.write_text(original)
                plain = simulate("tran", names, corner)
                SCHEMATIC.write_text(with_leads(original, leads))
                counted = simulate("tran", names, corner)
                print(f"{corner:<10} " + "  ".join(f"{name} {plain[name][0]:.2f} -> {counted[name][0]:.2f}" for name in names))
            return 0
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
