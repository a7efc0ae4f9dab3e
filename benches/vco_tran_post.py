import argparse
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import wrdata
from wrdata import InputError

TUNE_ENDS = {"vt0": "tran_vt0.dat", "vt2": "tran_vt2.dat"}
PORTS = ("out1p", "out1n", "out2p", "out2n")
CORE_VBC = ("vbc1", "vbc2")
BUFFER_VBC = ("vbc3", "vbc4")
CORE_VCE = ("vce1", "vce2")
BUFFER_VCE = ("vce3", "vce4")
STRESS = CORE_VBC + BUFFER_VBC + CORE_VCE + BUFFER_VCE
COLUMNS = ("time",) + PORTS + ("idd", "vox1", "vox2") + STRESS

# The deck's step limit gives thousands of rows; under a hundred is a broken run, not a dead oscillator.
LEAST_ROWS = 100

LEAST_PERIODS = 20
MOST_PERIODS = 40
POINTS_PER_PERIOD = 128
LOBE_BINS = 2
HYSTERESIS = 0.1  # of the amplitude
LOAD_OHM = 50.0
DEAD_AMPLITUDE_V = 1e-3
DEAD_POWER_DBM = -200.0
DEAD_DRIFT_PCT = 100.0


class ShortWindow(ValueError):
    pass


# READING

def read_table(path):
    return wrdata.read(path, COLUMNS, "time", LEAST_ROWS)


# CROSSINGS

def time_mean(time, values):
    # Steps are not uniform, so the mean is an integral over time, not over samples.
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time))
    return area / (time[-1] - time[0])


def second_half(time, *columns):
    keep = time >= 0.5 * (time[0] + time[-1])
    return (time[keep],) + tuple(column[keep] for column in columns)


def peak_between(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.max(values[inside]))


def rising_crossings(time, signal, hysteresis=0.0):
    below = signal < -hysteresis
    lows_before = np.cumsum(below)
    candidates = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))

    # Arm again only after the signal falls below -hysteresis, so ripple at a zero counts once.
    accepted = []
    lows_at_last = 0
    for i in candidates:
        if lows_before[i] > lows_at_last:
            accepted.append(i)
            lows_at_last = lows_before[i]
    index = np.array(accepted, dtype=int)

    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


@dataclass
class Window:
    crossings: np.ndarray

    @property
    def start(self):
        return self.crossings[0]

    @property
    def stop(self):
        return self.crossings[-1]

    @property
    def periods(self):
        return len(self.crossings) - 1

    @property
    def frequency(self):
        return self.periods / (self.stop - self.start)

    @property
    def drift_pct(self):
        half = self.periods // 2
        first = self.crossings[:half + 1]
        second = self.crossings[-(half + 1):]
        early = half / (first[-1] - first[0])
        late = half / (second[-1] - second[0])
        return abs(late - early) / self.frequency * 100


def last_periods(crossings, least, most):
    if len(crossings) < 2:
        raise ShortWindow("the record is shorter than one period")
    periods = len(crossings) - 1
    if periods < least:
        raise ShortWindow(f"{periods} whole periods in the window, at least {least} wanted")
    return crossings[-(min(periods, most) + 1):]


def measure_frequency(time, signal, least=LEAST_PERIODS, most=MOST_PERIODS):
    centred = signal - time_mean(time, signal)
    hysteresis = HYSTERESIS * 0.5 * (centred.max() - centred.min())
    crossings = last_periods(rising_crossings(time, centred, hysteresis), least, most)

    # Second pass over whole periods
    inside = (time >= crossings[0]) & (time <= crossings[-1])
    centred = signal - time_mean(time[inside], signal[inside])
    crossings = last_periods(rising_crossings(time, centred, hysteresis), least, most)
    return Window(crossings)


# SPECTRUM

def resample(time, signal, window, points_per_period=POINTS_PER_PERIOD):
    count = window.periods * points_per_period
    grid = window.start + (window.stop - window.start) * np.arange(count) / count
    return np.interp(grid, time, signal)


@dataclass
class Spectrum:
    bins: np.ndarray
    scale: float
    fundamental: int

    def peak(self, harmonic=1):
        centre = harmonic * self.fundamental
        low = max(centre - LOBE_BINS, 1)
        return low + int(np.argmax(np.abs(self.bins[low:centre + LOBE_BINS + 1])))

    def mean_square(self, harmonic=1):
        peak = self.peak(harmonic)
        lobe = self.bins[max(peak - LOBE_BINS, 1):peak + LOBE_BINS + 1]
        return self.scale * np.sum(np.abs(lobe) ** 2)

    def power_dbm(self, harmonic=1):
        return dbm(self.mean_square(harmonic) / LOAD_OHM)

    def phasor(self, harmonic=1):
        return self.bins[self.peak(harmonic)]


def hann_spectrum(time, signal, window, points_per_period=POINTS_PER_PERIOD):
    samples = resample(time, signal, window, points_per_period)
    count = len(samples)
    if 3 * window.periods + 2 * LOBE_BINS >= count // 2:
        raise ValueError(f"{points_per_period} points a period leave the third harmonic above Nyquist")

    # Periodic Hann: the window spans whole periods, so each harmonic sits on a bin.
    taper = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    bins = np.fft.rfft(samples * taper)
    scale = 2.0 / (count * np.sum(taper ** 2))
    return Spectrum(bins, scale, window.periods)


def dbm(watts):
    if watts <= 0:
        return DEAD_POWER_DBM
    return max(10 * math.log10(watts / 1e-3), DEAD_POWER_DBM)


def phase_deg(reference, signal):
    return math.degrees(np.angle(signal.phasor() / reference.phasor())) % 360.0


# SELECTIONS

def least_of(values):
    return select(values, min)


def greatest_of(values):
    return select(values, max)


def select(values, choose):
    if not values:
        raise ValueError("nothing to choose from")
    for key, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{key} is {value}")
    key = choose(values, key=values.get)
    return key, values[key]


# LIVENESS

def steady_window(label, time, difference):
    """The frequency window of a started record, or None with the reason why the record is dead."""
    late_time, late_difference = second_half(time, difference)
    amplitude = 0.5 * (late_difference.max() - late_difference.min())
    if amplitude < DEAD_AMPLITUDE_V:
        return None, f"differential amplitude {amplitude * 1e3:.3g} mV, below {DEAD_AMPLITUDE_V * 1e3:g} mV"

    # A swing this large with too few periods is a deck too short for its frequency, not a dead oscillator.
    try:
        return measure_frequency(late_time, late_difference), ""
    except ShortWindow as error:
        raise ShortWindow(f"{label} swings {amplitude * 1e3:.3g} mV, but the second half of its record "
                          f"is too short for the window: {error}") from None


# TUNE END

@dataclass
class TuneEnd:
    name: str
    dead: str = ""
    frequency: float = 0.0
    drift_pct: float = DEAD_DRIFT_PCT
    power_dbm: dict = field(default_factory=dict)
    h2_dbc: dict = field(default_factory=dict)
    h3_dbc: dict = field(default_factory=dict)
    phase_deg: float = 0.0
    idd: float = 0.0
    vox_max: float = 0.0
    steady_peak: dict = field(default_factory=dict)  # over the frequency window
    record_peak: dict = field(default_factory=dict)  # over the whole record


def measure_tune_end(name, table):
    time = table["time"]
    result = TuneEnd(name)
    result.vox_max = float(max(np.max(np.abs(table["vox1"])), np.max(np.abs(table["vox2"]))))
    result.record_peak = {column: float(np.max(table[column])) for column in STRESS}

    # Liveness
    window, result.dead = steady_window(f"tune end {name}", time, table["out1p"] - table["out1n"])
    late_time, late_idd = second_half(time, table["idd"])

    # Saturation
    start, stop = (window.start, window.stop) if window else (late_time[0], late_time[-1])
    result.steady_peak = {column: peak_between(time, table[column], start, stop) for column in CORE_VBC + BUFFER_VBC}

    # Dead end
    if window is None:
        result.power_dbm = {port: DEAD_POWER_DBM for port in PORTS}
        result.h2_dbc = {port: 0.0 for port in PORTS}
        result.h3_dbc = {port: 0.0 for port in PORTS}
        result.idd = float(time_mean(late_time, late_idd))
        return result

    # Frequency
    result.frequency = window.frequency
    result.drift_pct = window.drift_pct

    # Ports
    spectra = {port: hann_spectrum(time, table[port], window) for port in PORTS}
    for port, spectrum in spectra.items():
        fundamental = spectrum.power_dbm(1)
        result.power_dbm[port] = fundamental
        result.h2_dbc[port] = spectrum.power_dbm(2) - fundamental
        result.h3_dbc[port] = spectrum.power_dbm(3) - fundamental
    result.phase_deg = phase_deg(spectra["out1p"], spectra["out1n"])

    # Supply
    result.idd = float(np.mean(resample(time, table["idd"], window)))
    return result


# FIGURES

def figures(ends):
    low, high = ends["vt0"], ends["vt2"]
    alive = not low.dead and not high.dead

    # Frequency
    rows = [("f_lo_ghz", low.frequency / 1e9), ("f_hi_ghz", high.frequency / 1e9)]
    if alive:
        centre = 0.5 * (low.frequency + high.frequency)
        rows.append(("tuning_pct", abs(high.frequency - low.frequency) / centre * 100))
        rows.append(("fcenter_ghz", centre / 1e9))
    else:
        rows += [("tuning_pct", 0.0), ("fcenter_ghz", 0.0)]
    rows.append(("drift_pct", greatest_of({end.name: end.drift_pct for end in ends.values()})[1]))

    # Power and harmonics
    powers = {(port, end.name): end.power_dbm[port] for end in ends.values() for port in PORTS}
    rows.append(("pout_dbm", least_of(powers)[1]))
    rows += [(f"p_{port}_{name}_dbm", value) for (port, name), value in powers.items()]

    for figure in ("h2_dbc", "h3_dbc"):
        levels = {(port, end.name): getattr(end, figure)[port] for end in ends.values() for port in PORTS}
        rows.append((figure, greatest_of(levels)[1]))

    # Phase, supply and stress
    rows.append(("phase_deg", low.phase_deg))
    rows.append(("phase_vt2_deg", high.phase_deg))
    rows.append(("idd_ma", greatest_of({end.name: end.idd for end in ends.values()})[1] * 1e3))
    rows.append(("vox_max_v", greatest_of({end.name: end.vox_max for end in ends.values()})[1]))
    rows.append(("vbc_max_v", steady_peak(ends, CORE_VBC)[1]))
    rows.append(("vbc_startup_v", record_peak(ends, CORE_VBC)[1]))
    rows.append(("buffer_vbc_max_v", steady_peak(ends, BUFFER_VBC)[1]))
    rows.append(("vce_peak_v", record_peak(ends, CORE_VCE)[1]))
    rows.append(("buffer_vce_peak_v", record_peak(ends, BUFFER_VCE)[1]))
    return rows


def steady_peak(ends, columns):
    return greatest_of({(column, end.name): end.steady_peak[column] for end in ends.values() for column in columns})


def record_peak(ends, columns):
    return greatest_of({(column, end.name): end.record_peak[column] for end in ends.values() for column in columns})


def format_number(value):
    if not math.isfinite(value):
        raise ValueError(f"figure is {value}")
    return f"{value + 0.0:.9g}"


# COMMAND

def run_folder(argument):
    if argument is not None:
        return argument
    named = os.environ.get("SIGNOFF_DIR")
    if not named:
        raise InputError("no run folder: set SIGNOFF_DIR or give --folder")
    return Path(named)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the VCO transient bench at both tune ends.")
    parser.add_argument("--folder", type=Path, help="run folder holding tran_vt0.dat and tran_vt2.dat "
                                                    "(default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    # Inputs
    try:
        folder = run_folder(arguments.folder)
        tables = {name: read_table(folder / file) for name, file in TUNE_ENDS.items()}
    except InputError as error:
        print(f"vco_tran_post: {error}", file=sys.stderr)
        return 1

    # Measurements
    try:
        ends = {name: measure_tune_end(name, table) for name, table in tables.items()}
        lines = [f"{name} = {format_number(value)}" for name, value in figures(ends)]
    except ValueError as error:
        print(f"vco_tran_post: measurement failed: {error}", file=sys.stderr)
        return 1

    for end in ends.values():
        if end.dead:
            print(f"vco_tran_post: tune end {end.name} ({TUNE_ENDS[end.name]}) is dead: {end.dead}",
                  file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
