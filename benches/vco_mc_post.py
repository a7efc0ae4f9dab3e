import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import vco_tran_post as tran
import wrdata
from wrdata import InputError

RECORD = "mc.dat"
COLUMNS = ("time",) + tran.PORTS

# A dead sample leaves every port on the power floor, where the difference would read 0 dB and pass.
DEAD_IMBALANCE_DB = -tran.DEAD_POWER_DBM


@dataclass
class Sample:
    dead: str
    frequency: float
    power_dbm: dict


# MEASUREMENT

def read_table(path):
    return wrdata.read(path, COLUMNS, "time", tran.LEAST_ROWS)


def measure(table):
    time = table["time"]
    window, dead = tran.steady_window(RECORD, time, table["out1p"] - table["out1n"])
    if window is None:
        return Sample(dead, 0.0, {port: tran.DEAD_POWER_DBM for port in tran.PORTS})

    powers = {port: tran.hann_spectrum(time, table[port], window).power_dbm() for port in tran.PORTS}
    return Sample("", window.frequency, powers)


def imbalance_db(sample):
    if sample.dead:
        return DEAD_IMBALANCE_DB
    return tran.greatest_of(sample.power_dbm)[1] - tran.least_of(sample.power_dbm)[1]


def figures(sample):
    rows = [("imbalance_db", imbalance_db(sample)),
            ("f_mc_ghz", sample.frequency / 1e9),
            ("pout_mc_dbm", tran.least_of(sample.power_dbm)[1])]
    rows += [(f"p_{port}_dbm", value) for port, value in sample.power_dbm.items()]
    return rows


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(description="Port balance, frequency and port power of one mismatch sample.")
    parser.add_argument("--folder", type=Path, help=f"run folder holding {RECORD} (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    # Inputs
    try:
        table = read_table(tran.run_folder(arguments.folder) / RECORD)
    except InputError as error:
        print(f"vco_mc_post: {error}", file=sys.stderr)
        return 1

    # Measurements
    try:
        sample = measure(table)
        lines = [f"{name} = {tran.format_number(value)}" for name, value in figures(sample)]
    except ValueError as error:
        print(f"vco_mc_post: measurement failed: {error}", file=sys.stderr)
        return 1

    if sample.dead:
        print(f"vco_mc_post: the sample ({RECORD}) is dead: {sample.dead}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
