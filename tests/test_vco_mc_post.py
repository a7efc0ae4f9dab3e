import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import vco_mc_post as post  # noqa: E402

CASES = ROOT / "tests" / "cases" / "vco_mc"
SCRIPT = ROOT / "benches" / "vco_mc_post.py"
FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
PORTS = ("out1p", "out1n", "out2p", "out2n")

FREQUENCY = 35.4e9
SPAN = 70 / FREQUENCY
AMPLITUDE = 0.5


# WAVEFORMS

def dbm_of(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 50.0) / 1e-3)


def below(decibels):
    return AMPLITUDE * 10 ** (-decibels / 20)


def sample(amplitudes=None, span=SPAN, seed=1):
    """A started oscillator at random steps of 0.3 to 1.7 times the mean step, N ports in antiphase to P."""
    amplitudes = dict({port: AMPLITUDE for port in PORTS}, **(amplitudes or {}))
    rng = np.random.default_rng(seed)
    mean_step = 1.0 / (FREQUENCY * 80)
    steps = mean_step * rng.uniform(0.3, 1.7, int(1.2 * span / mean_step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= span]

    angle = 2 * np.pi * FREQUENCY * time
    envelope = 1 - np.exp(-time / (span / 20))
    table = {"time": time}
    for port in PORTS:
        shift = np.pi if port.endswith("n") else 0.0
        table[port] = amplitudes[port] * envelope * np.cos(angle + shift)
    return table


def quiet(rows=5000, seed=2):
    rng = np.random.default_rng(seed)
    table = {"time": np.linspace(0.0, SPAN, rows)}
    for port in PORTS:
        table[port] = rng.uniform(-0.25e-3, 0.25e-3, rows)
    return table


def write_table(path, table, order=None):
    names = list(order or table)
    columns = np.column_stack([table[name] for name in names])
    lines = [" " + " ".join(f"{name:<23}" for name in names)]
    lines += [" " + " ".join(f"{value: .15e}" for value in row) for row in columns]
    path.write_text("\n".join(lines) + "\n")


def run_script(folder=None, environment_folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if environment_folder is not None:
        environment["SIGNOFF_DIR"] = str(environment_folder)
    command = [sys.executable, str(SCRIPT)]
    if folder is not None:
        command += ["--folder", str(folder)]
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=120)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            raise AssertionError(f"not a figure line: {line!r}")
        figures[match[1]] = float(match[2])
    return figures


# IMBALANCE

class Imbalance(unittest.TestCase):
    def figures(self, amplitudes=None):
        return dict(post.figures(post.measure(sample(amplitudes))))

    def test_equal_ports(self):
        figures = self.figures()
        self.assertAlmostEqual(figures["imbalance_db"], 0.0, delta=1e-6)
        self.assertAlmostEqual(figures["f_mc_ghz"], FREQUENCY / 1e9, delta=FREQUENCY / 1e9 * 1e-3)
        self.assertAlmostEqual(figures["pout_mc_dbm"], dbm_of(AMPLITUDE), delta=0.1)

    # The low and the high port change places, across a branch and within one, so the pick is seen both ways.
    def test_just_over_and_under_one_decibel_in_both_orders(self):
        pairs = (("out1n", "out2p"), ("out2p", "out1n"), ("out1p", "out1n"), ("out1n", "out1p"))
        for difference in (0.98, 1.02):
            for low, high in pairs:
                with self.subTest(difference=difference, low=low, high=high):
                    others = [port for port in PORTS if port not in (low, high)]
                    amplitudes = {low: below(difference), high: AMPLITUDE, others[0]: below(0.3),
                                  others[1]: below(0.7)}
                    figures = self.figures(amplitudes)
                    self.assertAlmostEqual(figures["imbalance_db"], difference, delta=0.005)
                    self.assertEqual(figures["imbalance_db"] > 1.0, difference > 1.0)
                    self.assertEqual(figures["pout_mc_dbm"], figures[f"p_{low}_dbm"])
                    self.assertAlmostEqual(figures["pout_mc_dbm"], dbm_of(below(difference)), delta=0.1)

    def test_dead_sample_fails_every_figure(self):
        measured = post.measure(quiet())
        self.assertIn("below 1 mV", measured.dead)
        figures = dict(post.figures(measured))
        self.assertEqual(figures["imbalance_db"], 200.0)
        self.assertEqual(figures["pout_mc_dbm"], -200.0)
        self.assertEqual(figures["f_mc_ghz"], 0.0)

    def test_one_dead_branch_is_a_large_imbalance(self):
        table = sample()
        noise = quiet(rows=len(table["time"]))
        table["out2n"] = noise["out2n"]
        figures = dict(post.figures(post.measure(table)))
        self.assertGreater(figures["imbalance_db"], 40.0)
        self.assertEqual(figures["pout_mc_dbm"], figures["p_out2n_dbm"])

    def test_short_record_fails(self):
        with self.assertRaisesRegex(ValueError, "mc.dat swings .*18 whole periods"):
            post.measure(sample(span=38 / FREQUENCY))


# SCRIPT

class Script(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.record = self.folder / "mc.dat"

    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_end_to_end(self):
        write_table(self.record, sample({"out2n": below(0.4)}), ["out2n", "time", "out1p", "out2p", "out1n"])
        result = run_script(environment_folder=self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        figures = parse_figures(result.stdout)
        expected = {"imbalance_db", "f_mc_ghz", "pout_mc_dbm"} | {f"p_{port}_dbm" for port in PORTS}
        self.assertEqual(set(figures), expected)
        self.assertAlmostEqual(figures["imbalance_db"], 0.4, delta=0.005)
        self.assertAlmostEqual(figures["f_mc_ghz"], FREQUENCY / 1e9, delta=FREQUENCY / 1e9 * 1e-3)
        self.assertAlmostEqual(figures["pout_mc_dbm"], dbm_of(below(0.4)), delta=0.1)

    def test_folder_option(self):
        write_table(self.record, sample())
        result = run_script(folder=self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("imbalance_db", parse_figures(result.stdout))

    def test_dead_sample(self):
        write_table(self.record, quiet())
        result = run_script(folder=self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("the sample (mc.dat) is dead", result.stderr)
        figures = parse_figures(result.stdout)
        self.assertEqual(figures["imbalance_db"], 200.0)
        self.assertEqual(figures["pout_mc_dbm"], -200.0)
        self.assertEqual(figures["f_mc_ghz"], 0.0)

    def test_no_folder_fails(self):
        self.assertFails(run_script(), "SIGNOFF_DIR")

    def test_missing_file_fails(self):
        self.assertFails(run_script(folder=self.folder), "mc.dat: missing")

    def test_garbled_file_fails(self):
        shutil.copy(CASES / "garbled.dat", self.record)
        self.assertFails(run_script(folder=self.folder), "mc.dat:4: cannot read '1.2e-0x1' in column out2p")

    def test_header_without_out2p_fails(self):
        shutil.copy(CASES / "no_out2p.dat", self.record)
        self.assertFails(run_script(folder=self.folder), "header lacks column out2p")

    def test_too_few_rows_fails(self):
        write_table(self.record, {name: column[:50] for name, column in sample().items()})
        self.assertFails(run_script(folder=self.folder), "50 rows")

    def test_value_that_is_not_finite_fails(self):
        table = sample()
        table["out1n"][300] = math.inf
        write_table(self.record, table)
        self.assertFails(run_script(folder=self.folder), "mc.dat:302: a value that is not finite")

    def test_alive_but_short_record_fails(self):
        write_table(self.record, sample(span=38 / FREQUENCY))
        self.assertFails(run_script(folder=self.folder), "mc.dat swings")


if __name__ == "__main__":
    unittest.main()
