"""The matching line L_M between the VCO's core collector and its buffer emitter, on the schematic.

Run after `make build`: python3 benches/vco_matching_line.py --width 5 --outer 25 [--lead 20]. The line goes on both
halves of build/spice/vco.spice as a square one-turn inductor2 loop from the core collector (c1p, c1n) to the buffer
emitter, which moves onto a node of its own (e3p, e3n). signoff sim runs tran, zin and op at the three corners on the
edited schematic, and the schematic is restored. --plain runs the schematic as built.
"""
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from vco_lead_sensitivity import SCHEMATIC, InputError, simulate

SPIRELAY = Path("target/release/spirelay")
LIMITS = [Path("signoff/vco.limits.toml"), Path("signoff/vco.common.toml")]
CORNERS = ("tt", "slow_hot", "fast_cold")
BENCHES = ("tran", "zin", "op")
SCALES = {"g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}

# FIGURES
# Shown per corner with every value that its bench prints (Vtune 0 and 2.0 V where there are two)
SHOWN = [
    ("f_lo", "tran", "f_lo_ghz", "{:.2f} GHz"),
    ("f_hi", "tran", "f_hi_ghz", "{:.2f} GHz"),
    ("tuning", "tran", "tuning_pct", "{:.2f} %"),
    ("least Pout", "tran", "pout_dbm", "{:.2f} dBm"),
    ("core Vbc", "tran", "vbc_max_v", "{:.3f} V"),
    ("buffer Vbc", "tran", "buffer_vbc_max_v", "{:.3f} V"),
    ("vox", "tran", "vox_max_v", "{:.3f} V"),
    ("idd", "tran", "idd_ma", "{:.1f} mA"),
    ("start-up", "zin", "startup_ratio", "{:.2f}"),
    ("vce", "op", "vce_max_v", "{:.3f} V"),
    ("vox off", "op", "vox_off_v", "{:.3f} V"),
]


# NUMBERS
def number(text):
    found = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[gkmunpf]?)", text.strip().lower())
    if not found:
        raise InputError(f"{text!r} is not a number such as 5u")
    return float(found.group(1)) * SCALES[found.group(2)]


# The shortest form to six significant digits, as spirelay writes an instance's parameters.
def si(value):
    if value == 0:
        return "0"
    for suffix, scale in sorted(SCALES.items(), key=lambda item: -item[1]):
        if abs(value) >= scale * 0.9999995:
            break
    else:
        suffix, scale = "f", 1e-15
    return f"{value / scale:.6f}".rstrip("0").rstrip(".") + suffix


# LINE
# One [[tfmsl]] loop as the VCO describes its lines; `spirelay size` refuses what the cell's rules refuse.
DESCRIPTION = """[[tfmsl]]
name = "vco_lm"
shape = "loop"
width_um = {width}
outer_width_um = {outer}
outer_depth_um = {outer}
gap_um = {gap}
lead_um = {lead}
plane_margin_um = 40.0
design_frequency_ghz = {frequency}
"""
SIZED = ("length_um", "l_nh", "c_ff", "r_ohm")


def sized(text):
    """The closed-form values of the one cell that `spirelay size` printed, and its w, s, d and nr_r for the LVS deck."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) != 2 or lines[0][0] != "cell" or lines[0][-1] != "lvs":
        raise InputError(f"spirelay size printed no single cell: {text[-300:]}")
    header, words = lines
    row = dict(zip(header[:-1], words))
    try:
        values = {name: float(row[name]) for name in SIZED}
    except (KeyError, ValueError) as error:
        raise InputError(f"spirelay size: no number for {error}") from None
    values["lvs"] = " ".join(words[len(header) - 1:])
    if not values["lvs"].startswith("w="):
        raise InputError(f"spirelay size printed no w, s, d and nr_r: {text[-300:]}")
    return values


# Gap and frequency as the schematic's XLC1P has them
def closed_form(netlist, width, outer, lead):
    values = template(netlist, "P")
    text = DESCRIPTION.format(width=width, outer=outer, lead=lead, gap=f"{number(values['s']) * 1e6:g}",
                              frequency=f"{number(values['freq']) * 1e-9:g}")
    folder = Path("build/matching_line")
    folder.mkdir(parents=True, exist_ok=True)
    description = folder / "vco_lm.toml"
    description.write_text(text)
    result = subprocess.run([str(SPIRELAY), "size", str(description)], capture_output=True, text=True)
    if result.returncode != 0:
        raise InputError(f"spirelay refuses the loop: {result.stderr.strip()[-300:]}")
    return sized(result.stdout)


def parameters(line):
    words = line.split()[5:]
    if not all("=" in word for word in words):
        raise InputError(f"'{line}' has a parameter without a value")
    return dict(word.split("=", 1) for word in words)


def template(netlist, upper):
    found = re.search(rf"^XLC1{upper} \S+ \S+ \S+ inductor2 .*$", netlist, re.M)
    values = parameters(found.group(0)) if found else {}
    if not {"w", "s", "d", "lead", "freq"} <= values.keys():
        raise InputError(f"the schematic has no inductor2 line XLC1{upper} with w, s, d, lead and freq to copy")
    return values


def with_matching_line(netlist, width, outer, lead):
    if not (width > 0 and lead > 0 and outer > 2 * width):
        raise InputError(f"no loop has width {width}, outer side {outer} and lead {lead} um")
    for side, upper in (("p", "P"), ("n", "N")):
        buffer = re.search(rf"^XQ3{upper} .*$", netlist, re.M)
        words = buffer.group(0).split() if buffer else []
        if len(words) < 4 or words[3] != f"c1{side}":
            raise InputError(f"the schematic has no XQ3{upper} with its emitter on c1{side}")
        values = template(netlist, upper)
        values.update(w=si(width * 1e-6), d=si((outer - 2 * width) * 1e-6), lead=si(2 * lead * 1e-6))
        line = " ".join([f"XLM{upper} c1{side} e3{side} GND inductor2"] + [f"{key}={value}" for key, value in values.items()])
        words[3] = f"e3{side}"
        netlist = netlist[:buffer.start()] + " ".join(words) + "\n" + line + netlist[buffer.end():]
    return netlist


# ROWS
def rows(texts):
    found = []
    for text in texts:
        try:
            found.extend(tomllib.loads(text).get("spec", []))
        except tomllib.TOMLDecodeError as error:
            raise InputError(f"limits: {error}") from None
    if not found:
        raise InputError("the limits hold no row")
    return found


def misses(row_list, values, corner):
    """Each row that the corner's values miss, as (name, worst value, limit text); a row's figure that was not printed fails."""
    missed = []
    for row in row_list:
        bench, _, figure = row["figure"].partition(".")
        if bench not in BENCHES or corner not in row.get("corners", CORNERS):
            continue
        if not values.get(figure):
            raise InputError(f"row {row['name']}: no {row['figure']} at {corner}")
        if "min" in row and min(values[figure]) < row["min"]:
            missed.append((row["name"], min(values[figure]), f"at least {row['min']:g}"))
        if "max" in row and max(values[figure]) > row["max"]:
            missed.append((row["name"], max(values[figure]), f"at most {row['max']:g}"))
    return missed


def stretch(row_list):
    return {row["name"] for row in row_list if row.get("stretch")}


# RUN
def run_corner(corner, row_list):
    values, reported = {}, []
    for bench in BENCHES:
        names = {row["figure"].partition(".")[2] for row in row_list if row["figure"].startswith(f"{bench}.")}
        names |= {name for _, owner, name, _ in SHOWN if owner == bench}
        values.update(simulate(bench, sorted(names), corner, reported))
    missed = misses(row_list, values, corner)
    # signoff judges the same rows; a run where the two disagree fails rather than print either
    if sorted({name for name, _, _ in missed}) != sorted(set(reported)):
        raise InputError(f"at {corner} signoff missed {sorted(set(reported))} where the limits give {sorted(name for name, _, _ in missed)}")
    return values, missed


def report(corner, values, missed, stretched):
    shown = "  ".join(f"{label} {'/'.join(form.format(value) for value in values[name])}" for label, _, name, form in SHOWN)
    print(f"{corner:<10} {shown}")
    for name, value, limit in missed:
        print(f"{'':<10} missed {name}{' (stretch)' if name in stretched else ''}: {value:.4g} ({limit})")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--width", type=float, help="strip width, um")
    parser.add_argument("--outer", type=float, help="outer side of the square loop, um")
    parser.add_argument("--lead", type=float, default=20.0, help="each lead outside the marker, um")
    parser.add_argument("--plain", action="store_true", help="run the schematic as built, without L_M")
    args = parser.parse_args()
    if not SCHEMATIC.is_file():
        print(f"{SCHEMATIC} is missing: run make build first")
        return 1
    original = SCHEMATIC.read_text()
    try:
        row_list = rows([path.read_text() for path in LIMITS])
        if args.plain and (args.width is not None or args.outer is not None):
            raise InputError("--plain takes no line")
        if args.plain:
            print("L_M as a wire (the schematic as built)")
        elif args.width is None or args.outer is None:
            raise InputError("give --width and --outer, or --plain")
        else:
            line = closed_form(original, args.width, args.outer, args.lead)
            edited = with_matching_line(original, args.width, args.outer, args.lead)
            instance = re.search(r"^XLMP .*$", edited, re.M).group(0)
            if f" {line['lvs']} " not in instance:
                raise InputError(f"'{instance}' does not hold the loop's {line['lvs']} from spirelay size")
            print(f"L_M: loop at {args.width:g} um, outer side {args.outer:g} um, leads {args.lead:g} um; {line['length_um']:g} um "
                  f"of line, {1e3 * line['l_nh']:.1f} pH, {line['c_ff']:.1f} fF, {line['r_ohm']:.2f} ohm (spirelay size)")
            print(instance)
            SCHEMATIC.write_text(edited)
        every_row_holds = True
        for corner in CORNERS:
            values, missed = run_corner(corner, row_list)
            report(corner, values, missed, stretch(row_list))
            every_row_holds &= all(name in stretch(row_list) for name, _, _ in missed)
        print("every row of tran, zin and op holds at three corners, stretch rows aside" if every_row_holds else "rows missed")
    except InputError as error:
        print(f"vco_matching_line: {error}")
        return 1
    finally:
        SCHEMATIC.write_text(original)
    return 0


if __name__ == "__main__":
    sys.exit(main())
