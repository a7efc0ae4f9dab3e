import argparse
import re
import sys
from pathlib import Path

LIMIT_PCT = 5.0
ENDS = (("0.0", "f_lo_ghz"), ("2.0", "f_hi_ghz"))
FIGURE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


class InputError(Exception):
    pass


def figures(path):
    if not path.is_file():
        raise InputError(f"missing {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise InputError(f"{path}: cannot read {line.strip()!r}") from None
    return found


def figure(found, name, path):
    if name not in found:
        raise InputError(f"{path} has no {name}")
    value = found[name]
    if not value > 0:
        raise InputError(f"{path}: {name} = {value} is no oscillation frequency")
    return value


def agreement_pct(zero, running):
    return (running / zero - 1) * 100


# The small-signal X1 + X2 zero of the zin bench against the transient's running frequency, at one corner.
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=Path("build/signoff/vco-schematic/spec"),
                        help="signoff's spec folder of a run of signoff/vco_schematic.toml")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    passed = failed = 0
    try:
        tran_log = args.runs / "tran" / args.corner / "post.log"
        tran = figures(tran_log)
        for vtune, name in ENDS:
            zin_log = args.runs / "zin" / f"{args.corner}_vtune_{vtune}" / "post.log"
            zero = figure(figures(zin_log), "f_zero_ghz", zin_log)
            running = figure(tran, name, tran_log)
            error = agreement_pct(zero, running)
            ok = abs(error) <= LIMIT_PCT
            print(f"{'PASS' if ok else 'FAIL'}  {args.corner}/vtune_{vtune}  transient {running:.3f} GHz against "
                  f"the X1 + X2 zero {zero:.3f} GHz ({error:+.2f} %, limit {LIMIT_PCT:g} %)")
            passed += ok
            failed += not ok
    except InputError as error:
        print(f"FAIL  {args.corner}/input  {error}")
        failed += 1
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
