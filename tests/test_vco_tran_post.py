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

import vco_tran_post as post  # noqa: E402

CASES = ROOT / "tests" / "cases" / "vco_tran"
SCRIPT = ROOT / "benches" / "vco_tran_post.py"
FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")

F_LOW = 36e9
F_HIGH = 41e9
UNIT_PORTS = {port: 0.5 for port in post.PORTS}


# WAVEFORMS

def dbm_of(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 50.0) / 1e-3)


def oscillation(frequency, span, amplitudes=None, h2_dbc=None, h3_dbc=None, phase=180.0, points=100, seed=1,
                chirp=0.0):
    """A started oscillator sampled at random steps of 0.3 to 1.7 times the mean step; chirp in Hz/s."""
    amplitudes = amplitudes or UNIT_PORTS
    rng = np.random.default_rng(seed)
    mean_step = 1.0 / (frequency * points)
    steps = mean_step * rng.uniform(0.3, 1.7, int(1.2 * span / mean_step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= span]

    angle = 2 * np.pi * (frequency * time + 0.5 * chirp * time ** 2)
    envelope = 1 - np.exp(-time / (span / 20))
    shifts = {"out1p": 0.0, "out1n": math.radians(phase), "out2p": 0.0, "out2n": math.radians(phase)}
    table = {"time": time}
    for port, shift in shifts.items():
        wave = np.cos(angle + shift)
        if h2_dbc is not None:
            wave += 10 ** (h2_dbc / 20) * np.cos(2 * (angle + shift))
        if h3_dbc is not None:
            wave += 10 ** (h3_dbc / 20) * np.cos(3 * (angle + shift))
        table[port] = amplitudes[port] * envelope * wave

    table["idd"] = 0.018 + 0.002 * np.cos(2 * angle)
    table["vox1"] = 1.0 + 0.6 * envelope * np.cos(angle)
    table["vox2"] = 1.0 - 0.6 * envelope * np.cos(angle)
    table["vbc1"] = -0.5 + 0.3 * envelope * np.cos(angle)
    table["vbc2"] = -0.5 - 0.3 * envelope * np.cos(angle)
    table["vbc3"] = -1.0 + 0.2 * envelope * np.cos(angle)
    table["vbc4"] = -1.0 - 0.2 * envelope * np.cos(angle)
    table["vce1"] = 1.0 - 0.5 * envelope * np.cos(angle)
    table["vce2"] = 1.0 + 0.5 * envelope * np.cos(angle)
    table["vce3"] = 2.0 - 0.8 * envelope * np.cos(angle)
    table["vce4"] = 2.0 + 0.8 * envelope * np.cos(angle)
    return table


def quiet(span, rows=5000, seed=2):
    rng = np.random.default_rng(seed)
    time = np.linspace(0.0, span, rows)
    table = {"time": time}
    for port in post.PORTS:
        table[port] = rng.uniform(-0.25e-3, 0.25e-3, rows)
    table["idd"] = np.full(rows, 0.004)
    table["vox1"] = np.full(rows, 1.0)
    table["vox2"] = np.full(rows, -1.2)
    table["vbc1"] = np.full(rows, -0.8)
    table["vbc2"] = np.full(rows, -0.7)
    table["vbc3"] = np.full(rows, -1.1)
    table["vbc4"] = np.full(rows, -1.0)
    table["vce1"] = np.full(rows, 0.9)
    table["vce2"] = np.full(rows, 1.0)
    table["vce3"] = np.full(rows, 2.1)
    table["vce4"] = np.full(rows, 2.0)
    return table


def write_table(path, table, order=None):
    names = list(order or table)
    columns = np.column_stack([table[name] for name in names])
    lines = [" " + " ".join(f"{name:<23}" for name in names)]
    lines += [" " + " ".join(f"{value: .15e}" for value in row) for row in columns]
    path.write_text("\n".join(lines) + "\n")


def difference(table):
    return table["out1p"] - table["out1n"]


def steady_window(table):
    return post.measure_frequency(*post.second_half(table["time"], difference(table)))


def planted(table, column, index, value):
    copy = dict(table)
    copy[column] = table[column].copy()
    copy[column][index] = value
    return copy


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


# FREQUENCY AND POWER

class Frequency(unittest.TestCase):
    def test_on_a_bin_and_half_a_bin_off(self):
        span = 64 / 38e9
        for cycles in (64.0, 64.5):
            with self.subTest(cycles=cycles):
                frequency = cycles / span
                table = oscillation(frequency, span)
                time, signal = post.second_half(table["time"], difference(table))
                window = post.measure_frequency(time, signal)
                self.assertAlmostEqual(window.frequency / frequency, 1.0, delta=1e-3)
                self.assertLess(window.drift_pct, 0.1)

                spectrum = post.hann_spectrum(table["time"], table["out1p"], window)
                self.assertAlmostEqual(spectrum.power_dbm(), dbm_of(0.5), delta=0.1)

    def test_uses_the_last_forty_periods(self):
        table = oscillation(38e9, 120 / 38e9)
        time, signal = post.second_half(table["time"], difference(table))
        window = post.measure_frequency(time, signal)
        self.assertEqual(window.periods, 40)
        self.assertGreater(window.stop, table["time"][-1] - 1 / 38e9)

    def test_drift_between_the_halves(self):
        # 40 periods, the late half 20 periods after the early one: drift = chirp * 20 / f^2
        chirp = 1e-3 * 38e9 ** 2 / 20
        table = oscillation(38e9, 80 / 38e9, chirp=chirp)
        time, signal = post.second_half(table["time"], difference(table))
        window = post.measure_frequency(time, signal)
        self.assertAlmostEqual(window.drift_pct, 0.1, delta=0.01)

    def test_window_shorter_than_one_period_fails(self):
        table = oscillation(38e9, 0.7 / 38e9)
        with self.assertRaisesRegex(ValueError, "shorter than one period"):
            post.measure_frequency(table["time"], difference(table))

    # A cosine rises through zero at three quarters of each period, so 15.5 periods hold 14 whole ones.
    def test_window_shorter_than_wanted_periods_fails(self):
        table = oscillation(38e9, 15.5 / 38e9)
        with self.assertRaisesRegex(ValueError, "14 whole periods"):
            post.measure_frequency(table["time"], difference(table))

    # A started oscillator with too few periods is a deck too short for its frequency, never a dead end.
    def test_few_periods_in_the_second_half_fails(self):
        for periods, message in ((41.5, "19 whole periods"), (38, "18 whole periods"), (1.5, "shorter than one")):
            with self.subTest(periods=periods):
                with self.assertRaisesRegex(ValueError, f"tune end vt0 swings .*{message}"):
                    post.measure_tune_end("vt0", oscillation(38e9, periods / 38e9))

    def test_twenty_periods_in_the_second_half_suffice(self):
        end = post.measure_tune_end("vt0", oscillation(38e9, 42 / 38e9))
        self.assertEqual(end.dead, "")
        self.assertAlmostEqual(end.frequency / 38e9, 1.0, delta=1e-3)

    def test_quiet_record_is_dead(self):
        end = post.measure_tune_end("vt2", quiet(80 / 38e9))
        self.assertIn("below 1 mV", end.dead)
        self.assertAlmostEqual(end.idd, 0.004)


# HARMONICS

class Harmonics(unittest.TestCase):
    def test_known_levels(self):
        table = oscillation(38e9, 80 / 38e9, h2_dbc=-25.0, h3_dbc=-40.0)
        end = post.measure_tune_end("vt0", table)
        for port in post.PORTS:
            with self.subTest(port=port):
                self.assertAlmostEqual(end.h2_dbc[port], -25.0, delta=0.2)
                self.assertAlmostEqual(end.h3_dbc[port], -40.0, delta=0.2)
                self.assertAlmostEqual(end.power_dbm[port], dbm_of(0.5), delta=0.1)

    def test_clean_sine_stays_a_number(self):
        end = post.measure_tune_end("vt0", oscillation(38e9, 80 / 38e9))
        self.assertLess(max(end.h2_dbc.values()), -80.0)
        self.assertTrue(all(math.isfinite(value) for value in end.h3_dbc.values()))


# SELECTIONS

class Selections(unittest.TestCase):
    def ends(self, low_amplitudes, high_amplitudes, low_h2=-40.0, high_h2=-40.0):
        return {
            "vt0": post.measure_tune_end("vt0", oscillation(F_LOW, 60 / F_LOW, low_amplitudes, h2_dbc=low_h2)),
            "vt2": post.measure_tune_end("vt2", oscillation(F_HIGH, 60 / F_HIGH, high_amplitudes, h2_dbc=high_h2)),
        }

    def test_least_power_in_both_orders(self):
        cases = (
            ("out1p", "vt0", dict(UNIT_PORTS, out1p=0.3), dict(UNIT_PORTS, out2n=0.4)),
            ("out2n", "vt2", dict(UNIT_PORTS, out1p=0.4), dict(UNIT_PORTS, out2n=0.3)),
        )
        for port, name, low, high in cases:
            with self.subTest(port=port, end=name):
                ends = self.ends(low, high)
                powers = {(p, end.name): end.power_dbm[p] for end in ends.values() for p in post.PORTS}
                self.assertEqual(post.least_of(powers)[0], (port, name))
                figures = dict(post.figures(ends))
                self.assertAlmostEqual(figures["pout_dbm"], dbm_of(0.3), delta=0.1)
                self.assertEqual(figures["pout_dbm"], figures[f"p_{port}_{name}_dbm"])

    def test_greatest_h2_in_both_orders(self):
        for low_h2, high_h2 in ((-22.0, -35.0), (-35.0, -22.0)):
            with self.subTest(vt0=low_h2, vt2=high_h2):
                figures = dict(post.figures(self.ends(UNIT_PORTS, UNIT_PORTS, low_h2, high_h2)))
                self.assertAlmostEqual(figures["h2_dbc"], -22.0, delta=0.2)

    def test_plain_selections(self):
        values = {"a": 3.0, "b": -1.0, "c": 7.5}
        self.assertEqual(post.least_of(values), ("b", -1.0))
        self.assertEqual(post.greatest_of(values), ("c", 7.5))
        with self.assertRaises(ValueError):
            post.least_of({})
        with self.assertRaises(ValueError):
            post.greatest_of({"a": 1.0, "b": math.nan})


# PHASE

class Phase(unittest.TestCase):
    def test_phase_of_out1n(self):
        for phase in (180.0, 170.0):
            with self.subTest(phase=phase):
                end = post.measure_tune_end("vt0", oscillation(38e9, 60 / 38e9, phase=phase))
                self.assertAlmostEqual(end.phase_deg, phase, delta=0.5)


# SATURATION AND STRESS

class Stress(unittest.TestCase):
    def setUp(self):
        self.tables = {"vt0": oscillation(F_LOW, 60 / F_LOW), "vt2": oscillation(F_HIGH, 60 / F_HIGH, seed=3)}

    def measure(self, tables):
        ends = {name: post.measure_tune_end(name, table) for name, table in tables.items()}
        return ends, dict(post.figures(ends))

    def test_plain_peaks(self):
        ends, figures = self.measure(self.tables)
        self.assertAlmostEqual(figures["vbc_max_v"], -0.2, delta=0.01)
        self.assertAlmostEqual(figures["vbc_startup_v"], -0.2, delta=0.01)
        self.assertAlmostEqual(figures["buffer_vbc_max_v"], -0.8, delta=0.01)
        self.assertAlmostEqual(figures["vce_peak_v"], 1.5, delta=0.01)
        self.assertAlmostEqual(figures["buffer_vce_peak_v"], 2.8, delta=0.01)

    def test_start_up_overshoot_is_not_the_steady_peak(self):
        table = dict(self.tables["vt0"])
        span = table["time"][-1]
        table["vbc1"] = table["vbc1"] + 0.5 * np.exp(-((table["time"] - span / 8) / (span / 40)) ** 2)
        ends, figures = self.measure(dict(self.tables, vt0=table))
        self.assertGreater(figures["vbc_startup_v"], 0.2)
        self.assertEqual(figures["vbc_startup_v"], np.max(table["vbc1"]))
        self.assertAlmostEqual(figures["vbc_max_v"], -0.2, delta=0.01)

    # Each column wins at each end in turn, so every selection is seen in both orders.
    def test_steady_window_edges_in_every_order(self):
        for column in post.CORE_VBC + post.BUFFER_VBC:
            core = column in post.CORE_VBC
            figure, other, baseline = ("vbc_max_v", "buffer_vbc_max_v", -0.8) if core else \
                ("buffer_vbc_max_v", "vbc_max_v", -0.2)
            for name in ("vt0", "vt2"):
                with self.subTest(column=column, end=name):
                    time = self.tables[name]["time"]
                    window = steady_window(self.tables[name])
                    first = int(np.searchsorted(time, window.start))
                    last = int(np.searchsorted(time, window.stop, side="right")) - 1
                    self.assertLess(time[first - 1], window.start)
                    self.assertGreater(time[last + 1], window.stop)
                    table = self.tables[name]
                    for index, value in ((first - 1, 0.7), (last + 1, 0.6), (first, 0.4)):
                        table = planted(table, column, index, value)
                    ends, figures = self.measure(dict(self.tables, **{name: table}))

                    self.assertEqual(post.steady_peak(ends, post.CORE_VBC + post.BUFFER_VBC), ((column, name), 0.4))
                    self.assertEqual(figures[figure], 0.4)
                    self.assertAlmostEqual(figures[other], baseline, delta=0.01)
                    if core:
                        self.assertEqual(figures["vbc_startup_v"], 0.7)

    def test_last_sample_inside_the_window_counts(self):
        table = self.tables["vt2"]
        window = steady_window(table)
        last = int(np.searchsorted(table["time"], window.stop, side="right")) - 1
        ends, figures = self.measure(dict(self.tables, vt2=planted(table, "vbc4", last, 0.25)))
        self.assertEqual(figures["buffer_vbc_max_v"], 0.25)

    def test_vce_peaks_in_every_order(self):
        for column in post.CORE_VCE + post.BUFFER_VCE:
            figure, other, baseline = ("vce_peak_v", "buffer_vce_peak_v", 2.8) if column in post.CORE_VCE else \
                ("buffer_vce_peak_v", "vce_peak_v", 1.5)
            for name in ("vt0", "vt2"):
                with self.subTest(column=column, end=name):
                    # Early in the start-up, well before the steady window
                    table = planted(self.tables[name], column, 40, 3.5)
                    ends, figures = self.measure(dict(self.tables, **{name: table}))
                    columns = post.CORE_VCE + post.BUFFER_VCE
                    self.assertEqual(post.record_peak(ends, columns), ((column, name), 3.5))
                    self.assertEqual(figures[figure], 3.5)
                    self.assertAlmostEqual(figures[other], baseline, delta=0.01)

    def test_dead_end_uses_the_second_half(self):
        table = quiet(80 / F_HIGH)
        half = int(np.searchsorted(table["time"], 0.5 * table["time"][-1]))
        for index, expected in ((half - 1, -0.7), (half, 0.3)):
            with self.subTest(index=index):
                end = post.measure_tune_end("vt2", planted(table, "vbc1", index, 0.3))
                self.assertIn("below 1 mV", end.dead)
                self.assertEqual(max(end.steady_peak[column] for column in post.CORE_VBC), expected)
                self.assertEqual(end.record_peak["vbc1"], 0.3)
                self.assertEqual(max(end.steady_peak[column] for column in post.BUFFER_VBC), -1.0)


# SCRIPT

class Script(unittest.TestCase):
    def setUp(self):
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def write_both(self, vt2_table=None):
        order = ["out2n", "vbc2", "vce3", "time", "out1p", "vbc4", "idd", "vox2", "vce1", "out1n", "vbc1", "vce4",
                 "out2p", "vbc3", "vox1", "vce2"]
        write_table(self.folder / "tran_vt0.dat", oscillation(F_LOW, 80 / F_LOW, points=64, h2_dbc=-35.0,
                                                              h3_dbc=-32.0), order)
        write_table(self.folder / "tran_vt2.dat", vt2_table or oscillation(F_HIGH, 80 / F_HIGH, points=64, seed=3))

    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_end_to_end(self):
        self.write_both()
        result = run_script(environment_folder=self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        figures = parse_figures(result.stdout)

        ports = {f"p_{port}_{name}_dbm" for port in post.PORTS for name in ("vt0", "vt2")}
        expected = {"f_lo_ghz", "f_hi_ghz", "tuning_pct", "fcenter_ghz", "drift_pct", "pout_dbm", "h2_dbc",
                    "h3_dbc", "phase_deg", "phase_vt2_deg", "idd_ma", "vox_max_v", "vbc_max_v", "vbc_startup_v",
                    "buffer_vbc_max_v", "vce_peak_v", "buffer_vce_peak_v"} | ports
        self.assertEqual(set(figures), expected)

        self.assertAlmostEqual(figures["f_lo_ghz"], 36.0, delta=0.036)
        self.assertAlmostEqual(figures["f_hi_ghz"], 41.0, delta=0.041)
        self.assertAlmostEqual(figures["tuning_pct"], 5 / 38.5 * 100, delta=0.05)
        self.assertAlmostEqual(figures["fcenter_ghz"], 38.5, delta=0.04)
        self.assertLess(figures["drift_pct"], 0.1)
        self.assertAlmostEqual(figures["pout_dbm"], dbm_of(0.5), delta=0.1)
        self.assertAlmostEqual(figures["h2_dbc"], -35.0, delta=0.2)
        self.assertAlmostEqual(figures["h3_dbc"], -32.0, delta=0.2)
        self.assertAlmostEqual(figures["phase_deg"], 180.0, delta=0.5)
        self.assertAlmostEqual(figures["phase_vt2_deg"], 180.0, delta=0.5)
        self.assertAlmostEqual(figures["idd_ma"], 18.0, delta=0.01)
        self.assertAlmostEqual(figures["vox_max_v"], 1.6, delta=0.01)
        self.assertAlmostEqual(figures["vbc_max_v"], -0.2, delta=0.01)
        self.assertAlmostEqual(figures["vbc_startup_v"], -0.2, delta=0.01)
        self.assertAlmostEqual(figures["buffer_vbc_max_v"], -0.8, delta=0.01)
        self.assertAlmostEqual(figures["vce_peak_v"], 1.5, delta=0.01)
        self.assertAlmostEqual(figures["buffer_vce_peak_v"], 2.8, delta=0.01)

    def test_folder_option(self):
        self.write_both()
        result = run_script(folder=self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("pout_dbm", parse_figures(result.stdout))

    def test_no_folder_fails(self):
        self.assertFails(run_script(), "SIGNOFF_DIR")

    def test_missing_file_fails(self):
        self.write_both()
        (self.folder / "tran_vt2.dat").unlink()
        self.assertFails(run_script(folder=self.folder), "missing")

    def test_garbled_file_fails(self):
        self.write_both()
        shutil.copy(CASES / "garbled.dat", self.folder / "tran_vt2.dat")
        self.assertFails(run_script(folder=self.folder), "tran_vt2.dat:4: cannot read 'overflow' in column out1n")

    def test_header_without_out2n_fails(self):
        self.write_both()
        shutil.copy(CASES / "no_out2n.dat", self.folder / "tran_vt0.dat")
        self.assertFails(run_script(folder=self.folder), "header lacks column out2n")

    def test_header_without_vbc3_fails(self):
        self.write_both()
        shutil.copy(CASES / "no_vbc3.dat", self.folder / "tran_vt2.dat")
        self.assertFails(run_script(folder=self.folder), "header lacks column vbc3 (")

    def test_garbled_vce4_fails(self):
        self.write_both()
        shutil.copy(CASES / "garbled_vce4.dat", self.folder / "tran_vt0.dat")
        self.assertFails(run_script(folder=self.folder),
                         "tran_vt0.dat:4: cannot read '2.375840000000000e+' in column vce4")

    def test_value_that_is_not_finite_fails(self):
        self.write_both()
        table = planted(oscillation(F_HIGH, 80 / F_HIGH, points=64, seed=3), "vbc3", 300, math.nan)
        write_table(self.folder / "tran_vt2.dat", table)
        self.assertFails(run_script(folder=self.folder), "tran_vt2.dat:302: a value that is not finite")

    def test_alive_but_short_record_fails(self):
        self.write_both(vt2_table=oscillation(F_HIGH, 38 / F_HIGH, points=64, seed=3))
        self.assertFails(run_script(folder=self.folder), "tune end vt2 swings")

    def test_decreasing_time_fails(self):
        self.write_both()
        shutil.copy(CASES / "decreasing.dat", self.folder / "tran_vt0.dat")
        self.assertFails(run_script(folder=self.folder), "does not increase")

    def test_too_few_rows_fails(self):
        self.write_both()
        short = {name: column[:50] for name, column in oscillation(F_LOW, 80 / F_LOW).items()}
        write_table(self.folder / "tran_vt0.dat", short)
        self.assertFails(run_script(folder=self.folder), "50 rows")

    def test_short_row_fails(self):
        self.write_both()
        path = self.folder / "tran_vt2.dat"
        lines = path.read_text().splitlines()
        lines[7] = lines[7].rsplit(maxsplit=1)[0]
        path.write_text("\n".join(lines) + "\n")
        self.assertFails(run_script(folder=self.folder), "tran_vt2.dat:8: 15 values under 16 column names")

    def test_dead_oscillator(self):
        self.write_both(vt2_table=quiet(80 / F_HIGH))
        result = run_script(folder=self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("tune end vt2 (tran_vt2.dat) is dead", result.stderr)
        figures = parse_figures(result.stdout)
        self.assertEqual(figures["pout_dbm"], -200.0)
        self.assertEqual(figures["tuning_pct"], 0.0)
        self.assertEqual(figures["fcenter_ghz"], 0.0)
        self.assertEqual(figures["f_hi_ghz"], 0.0)
        self.assertAlmostEqual(figures["f_lo_ghz"], 36.0, delta=0.036)
        self.assertEqual(figures["drift_pct"], 100.0)
        self.assertEqual(figures["h2_dbc"], 0.0)
        self.assertEqual(figures["phase_vt2_deg"], 0.0)
        self.assertAlmostEqual(figures["idd_ma"], 18.0, delta=0.01)
        self.assertAlmostEqual(figures["vox_max_v"], 1.6, delta=0.01)
        self.assertAlmostEqual(figures["vbc_max_v"], -0.2, delta=0.01)
        self.assertAlmostEqual(figures["buffer_vbc_max_v"], -0.8, delta=0.01)


if __name__ == "__main__":
    unittest.main()
