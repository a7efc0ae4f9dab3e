"""The VCO block built once for a test class: the kit's device cells, then `spirelay build`, into a folder."""
import csv
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPIRELAY = ROOT / "target" / "release" / "spirelay"
DESIGN = ROOT / "designs" / "vco38.toml"


def run(command, **options):
    result = subprocess.run([str(word) for word in command], cwd=ROOT, capture_output=True, text=True, **options)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(map(str, command))} failed:\n{result.stdout}{result.stderr}")


# Device cells into work/pcells, then the block's GDS, lead table and cell outlines under work
def build(work):
    devices = work / "pcells"
    (work / "tmp").mkdir()
    environment = dict(os.environ, TMPDIR=str(work / "tmp"),
                       KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/klayout")
    run([SPIRELAY, "pcells", DESIGN, "--out", devices / "list.txt"])
    run(["klayout", "-zz", "-r", "pcells/devices.py", "-rd", f"list={devices / 'list.txt'}", "-rd", f"out={devices}"],
        env=environment)
    run([SPIRELAY, "build", DESIGN, "--out", work, "--devices", devices])


# The rows of a generated table, its comment lines left out
def read_rows(path):
    return list(csv.DictReader(line for line in path.read_text().splitlines() if line and not line.startswith("#")))


def corners(row):
    return tuple(float(row[key]) for key in ("x0_um", "y0_um", "x1_um", "y1_um"))
