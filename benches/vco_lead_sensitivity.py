"""Frequency and clamp shift from an inductor in series on each RF path of the VCO schematic.

Run after `make build`: python3 benches/vco_lead_sensitivity.py [--inductance 10p]. Each case puts the inductor on
both halves of the schematic in build/spice/vco.spice, runs `signoff sim` on the zin bench (and on tran for the
limiter case) at tt, and restores the schematic. With --counted layout/vco_leads.csv it gives every line the lead
that the layout counts for it instead, and runs tran at the three corners; --add CASE=L adds L on a path to that
run (repeatable), for the leads that the layout leaves uncounted. With --port L it puts L between each coupling MIM and
its port line and runs tran at the three corners for the port power; --tran CASE=L does the same for any one path and
prints both saturation figures too.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

SCHEMATIC = Path("build/spice/vco.spice")
CONFIG = "signoff/vco_schematic.toml"

# PATHS
# Each edit moves terminals of instances (their place among the line's words, the name being 0) onto a node of its
# own, and the inductor joins that node to the old one; edits of one instance on several terminals compose.
# On the collector paths the HBT keeps its node and the far side moves, because the tran bench reads Vbc there.
CASES = {
    "emitter": [("XQ1{S}", 3, "e1{s}")],
    "varactor": [("XCS{S}", 1, "e1{s}")],
    "base_emitter": [("XCBE{S}", 2, "e1{s}")],
    "base": [("XQ1{S}", 2, "b1{s}")],
    "collector": [("XQ3{S}", 3, "c1{s}")],
    "buffer_collector": [("XLC1{S}", 1, "c3{s}"), ("XCC{S}", 1, "c3{s}"), ("XLC2{S}", 1, "c3{s}"), ("XLC3{S}", 1, "c3{s}")],
}
LIMITER = [("XDLP b1p b1p b1n", "XDLP b1lp b1lp b1ln"), ("XDLN b1n b1n b1p", "XDLN b1ln b1ln b1lp")]
# Each coupling MIM's port end moves onto a new node, and the inductor joins it to the port line (d1p and so on).
PORTS = [(f"XCD{index}{side} o{index}{side.lower()} d{index}{side.lower()} ", f"d{index}{side.lower()}") for index in (1, 2) for side in ("P", "N")]


class InputError(Exception):
    pass


def with_inductor(netlist, case, inductance):
    added = []
    for lower, upper in (("p", "P"), ("n", "N")):
        for instance, place, node in CASES[case]:
            name, old = instance.format(S=upper), node.format(s=lower)
            new = f"{old}_{case}"
            pattern = re.compile(rf"^{re.escape(name)} .*$", re.M)
            found = pattern.search(netlist)
            words = found.group(0).split() if found else []
            if len(words) <= place or words[place] != old:
                raise InputError(f"the schematic has no {name} with {old} as terminal {place} for the {case} case")
            words[place] = new
            netlist = netlist[:found.start()] + " ".join(words) + netlist[found.end():]
        added.append(f"LS{case.upper()}{upper} {new} {old} {inductance}")
    return add_before_end(netlist, added)


def with_limiter_inductor(netlist, inductance):
    for line, moved in LIMITER:
        if line not in netlist:
            raise InputError(f"the schematic has no '{line}'")
        netlist = netlist.replace(line, moved)
    return add_before_end(netlist, [f"LSLIMP b1lp b1p {inductance}", f"LSLIMN b1ln b1n {inductance}"])


def with_port_inductor(netlist, inductance):
    added = []
    for line, port in PORTS:
        if line not in netlist:
            raise InputError(f"the schematic has no '{line.strip()}'")
        netlist = netlist.replace(line, line.replace(f" {port} ", f" {port}x "))
        added.append(f"LSPORT{port} {port}x {port} {inductance}")
    return add_before_end(netlist, added)


def with_path_inductor(netlist, case, inductance):
    if case == "port":
        return with_port_inductor(netlist, inductance)
    if case == "limiter":
        return with_limiter_inductor(netlist, inductance)
    return with_inductor(netlist, case, inductance)


# --add CASE=L pairs, each case once
def parse_added(pairs):
    added = []
    for pair in pairs:
        case, _, inductance = pair.partition("=")
        if case not in CASES and case not in ("port", "limiter"):
            raise InputError(f"--add {pair}: {case!r} is none of {', '.join([*CASES, 'port', 'limiter'])}")
        if not re.fullmatch(r"[0-9.]+(e-?[0-9]+)?[pn]?", inductance) or not re.search(r"[0-9]", inductance):
            raise InputError(f"--add {pair}: {inductance!r} is not an inductance such as 13.5p")
        if case in (done for done, _ in added):
            raise InputError(f"--add names {case} twice")
        added.append((case, inductance))
    return added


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
        # "-" is carried by nothing, "bias" by no tank current (VTUNE from the axis to its pin).
        if fields["carried_by"] in ("-", "bias") or fields["origin"] not in ("block", "line"):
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


# The rows that a run missed, from signoff sim's `row NAME, missed ...` lines
def missed_rows(text):
    return re.findall(r"^row (\w+), missed", text, re.M)


# signoff sim exits non-zero when a row misses; the figures of such a run still stand, and the missed rows are
# printed beside them. A run that printed no figures fails.
def simulate(bench, names, corner="tt", missed=None):
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--schematic", "--corner", corner], capture_output=True, text=True)
    rows = missed_rows(result.stdout)
    if result.returncode != 0 and not rows:
        raise InputError(f"signoff sim {bench} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    try:
        found = figures(result.stdout, names)
    except InputError as error:
        raise InputError(f"signoff sim {bench} at {corner}: {error}: {result.stdout[-400:]}{result.stderr[-400:]}") from None
    if missed is not None:
        missed.extend(rows)
    return found


def missing_note(plain, changed):
    new = [row for row in changed if row not in plain]
    return f"  (rows newly missed: {', '.join(new)})" if new else ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--inductance", default="10p")
    parser.add_argument("--limiter", default="40p")
    parser.add_argument("--counted", type=Path, help="the layout's lead table: run the schematic with its counted leads")
    parser.add_argument("--add", action="append", default=[], metavar="CASE=L",
                        help="with --counted: L in series on that path too (a case above, port or limiter), for a lead "
                             "that the layout leaves uncounted there; repeat for more paths")
    parser.add_argument("--port", help="run tran at three corners with this inductance between each coupling MIM and "
                                       "its port line, and print the port power")
    parser.add_argument("--tran", metavar="CASE=L", help="run tran at three corners with L on that path alone, and print "
                                                         "the port power and both saturation figures")
    args = parser.parse_args()
    if not SCHEMATIC.is_file():
        print(f"{SCHEMATIC} is missing: run make build first")
        return 1
    original = SCHEMATIC.read_text()
    try:
        added = parse_added(args.add)
        if added and not args.counted:
            raise InputError("--add goes with --counted")
        if args.tran:
            [(case, inductance)] = parse_added([args.tran])
            names = ["pout_dbm", "vbc_max_v", "buffer_vbc_max_v"]
            for corner in ("tt", "slow_hot", "fast_cold"):
                before, after = [], []
                SCHEMATIC.write_text(original)
                plain = simulate("tran", names, corner, before)
                changed = with_path_inductor(original, case, inductance)
                SCHEMATIC.write_text(changed)
                led = simulate("tran", names, corner, after)
                print(f"{corner:<10} {case} {inductance}: " + "  ".join(f"{name} {plain[name][0]:.3f} -> {led[name][0]:.3f}"
                                                                        for name in names) + missing_note(before, after))
            return 0
        if args.port:
            for corner in ("tt", "slow_hot", "fast_cold"):
                before, after = [], []
                SCHEMATIC.write_text(original)
                plain = simulate("tran", ["pout_dbm", "buffer_vbc_max_v"], corner, before)
                SCHEMATIC.write_text(with_port_inductor(original, args.port))
                led = simulate("tran", ["pout_dbm", "buffer_vbc_max_v"], corner, after)
                print(f"{corner:<10} port {args.port}: " + "  ".join(f"{name} {plain[name][0]:.3f} -> {led[name][0]:.3f}"
                                                                     for name in plain) + missing_note(before, after))
            return 0
        if args.counted:
            leads = counted_leads(args.counted.read_text())
            print("line      counted lead")
            for instance, length in sorted(leads.items()):
                print(f"{instance:<9} {length:.1f} um")
            names = ["fcenter_ghz", "tuning_pct", "pout_dbm", "vox_max_v", "vbc_max_v", "buffer_vbc_max_v"]
            for corner in ("tt", "slow_hot", "fast_cold"):
                before, after = [], []
                SCHEMATIC.write_text(original)
                plain = simulate("tran", names, corner, before)
                changed = with_leads(original, leads)
                for case, inductance in added:
                    changed = with_path_inductor(changed, case, inductance)
                SCHEMATIC.write_text(changed)
                counted = simulate("tran", names, corner, after)
                print(f"{corner:<10} " + "  ".join(f"{name} {plain[name][0]:.3f} -> {counted[name][0]:.3f}" for name in names)
                      + missing_note(before, after))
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
