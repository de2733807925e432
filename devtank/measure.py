"""VCO waveform measurements"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from devtank import devices as core, raw

WINDOW = 10e-9
MIN_CROSSINGS = 5
MIN_AMPLITUDE = 0.02
HYSTERESIS = 0.1
TUNING_STEP = 0.1
TUNING_CENTIVOLTS = range(40, 161, 10)
BAND_SETTLE = 50e-9
STARTUP_LENGTH = 100e-9
STARTUP_MIN_AMPLITUDE = 0.2
STARTUP_SETTLED = 0.02
STARTUP_FRACTION = 0.9
SPECTRUM_OVERSAMPLING = 64
TUNE_VECTORS = ("time", "tp", "tn", "outp", "outn", "vtune", "band", "en", "idd", "gp", "gn", "vvar")
GROUND = "vss"


class MeasureError(RuntimeError):
    pass


# Worst-case picks

def lowest(values):
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return min(values)


def highest(values):
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return max(values)


def largest_magnitude(values):
    return highest(abs(value) for value in values)


def band_overlap(low_band, high_band):
    """Top of the low band above the bottom of the high band."""
    return highest(low_band) - lowest(high_band)


def steepest_slope(vtunes, frequencies, step=TUNING_STEP):
    """Largest |df/dv| between neighbouring tuning points, which must be one step apart."""
    pairs = sorted(zip(vtunes, frequencies))
    slopes = []
    for (v0, f0), (v1, f1) in zip(pairs, pairs[1:]):
        if abs((v1 - v0) - step) > 1e-6:
            raise ValueError(f"tuning points {v0:.2f} V and {v1:.2f} V are not {step:g} V apart")
        slopes.append(abs(f1 - f0) / (v1 - v0))
    return highest(slopes)


def relative_error_pct(value, reference):
    return abs(value - reference) / abs(reference) * 100


# Waveform primitives

def time_mean(time, values):
    """Mean over time, so that the solver's uneven steps carry no weight."""
    if len(time) < 2 or time[-1] <= time[0]:
        return float(np.mean(values))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))


def rising_crossings(time, signal):
    """Interpolated times of rising zero crossings, and the first sample index after each.

    A crossing counts only once the signal has gone below -10% of its largest magnitude since
    the last one, so that solver ripple near zero is not read as extra cycles.
    """
    span = float(np.max(np.abs(signal))) if len(signal) else 0.0
    if span == 0.0:
        return np.empty(0), np.empty(0, dtype=int)
    candidates = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    below = np.flatnonzero(signal < -HYSTERESIS * span)
    accepted = []
    last = -1
    for index in candidates:
        position = np.searchsorted(below, last, side="right")
        if position < len(below) and below[position] <= index:
            accepted.append(index)
            last = index
    index = np.array(accepted, dtype=int)
    before, after = signal[index], signal[index + 1]
    times = time[index] - before * (time[index + 1] - time[index]) / (after - before)
    return times, index + 1


def _vertex(time, signal, index):
    """Peak value of the parabola through a sample and its neighbours."""
    if index <= 0 or index >= len(signal) - 1:
        return signal[index]
    y0, y1, y2 = signal[index - 1:index + 2]
    if not (y1 - y0) * (y1 - y2) > 0:
        return signal[index]
    h1, h2 = time[index] - time[index - 1], time[index + 1] - time[index]
    slope = ((y1 - y0) * h2 * h2 + (y2 - y1) * h1 * h1) / (h1 * h2 * (h1 + h2))
    curvature = ((y2 - y1) - slope * h2) / (h2 * h2)
    if curvature == 0:
        return y1
    return y1 - slope * slope / (4 * curvature)


@dataclass
class Cycles:
    crossings: np.ndarray
    middles: np.ndarray
    amplitudes: np.ndarray
    amplitude: float

    @property
    def frequency(self):
        if len(self.crossings) < 2:
            return None
        return (len(self.crossings) - 1) / (self.crossings[-1] - self.crossings[0])


def cycles(time, signal):
    """Per-cycle half peak-to-peak between rising crossings.

    With no whole cycle the amplitude is half the peak-to-peak of the whole record.
    """
    crossings, starts = rising_crossings(time, signal)
    middles, amplitudes = [], []
    for begin, end, t0, t1 in zip(starts[:-1], starts[1:], crossings[:-1], crossings[1:]):
        top = _vertex(time, signal, begin + int(np.argmax(signal[begin:end])))
        bottom = _vertex(time, signal, begin + int(np.argmin(signal[begin:end])))
        middles.append((t0 + t1) / 2)
        amplitudes.append((top - bottom) / 2)
    if amplitudes:
        amplitude = float(np.mean(amplitudes))
    else:
        amplitude = float(np.max(signal) - np.min(signal)) / 2 if len(signal) else 0.0
    return Cycles(crossings, np.array(middles), np.array(amplitudes), amplitude)


def last_window(time, length=WINDOW):
    return time >= time[-1] - length


def rising_edge(time, signal, level):
    """Interpolated time of the first rising crossing of a level, or None."""
    index = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    if not len(index):
        return None
    i = index[0]
    return float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))


def level_edges(time, signal, level):
    """Interpolated times of every crossing of a level, in either direction."""
    above = signal >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    return time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def vectors(plot, names, where):
    found = {}
    for name in names:
        if name not in plot:
            raise MeasureError(f"{where}: no vector {name!r} (has {', '.join(plot.names)})")
        values = np.real(plot[name]).astype(float)
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{where}: vector {name!r} holds values that are not finite")
        found[name] = values
    if len(found["time"]) < 3 or np.any(np.diff(found["time"]) < 0):
        raise MeasureError(f"{where}: time is too short or runs backwards")
    return found


# Tune bench

@dataclass
class Point:
    band: int
    vtune: float
    frequency: float
    amplitude: float
    output_amplitude: float
    current: float
    gate_offset: float
    ripple: float

    @property
    def key(self):
        return self.band, int(round(self.vtune * 100))


@dataclass
class BandChange:
    band: int
    vtune: float
    frequency: float
    least_amplitude: float
    where: str

    @property
    def direction(self):
        return "up" if self.band == 1 else "down"


def tuning_point(mean):
    """The 0.1 V tuning point that a run's mean vtune belongs to.

    The pin's mean sits a few mV off its source, more where the varactor channel rectifies, so it is
    taken to the nearest 0.1 V point rather than rounded to 10 mV."""
    return round(mean, 1)


def measure_point(wave, where):
    time = wave["time"]
    if time[-1] - time[0] < WINDOW * (1 - 1e-6):
        raise MeasureError(f"{where}: spans {(time[-1] - time[0]) * 1e9:.2f} ns, less than the 10 ns window")
    level = wave["en"][-1]
    window = last_window(time)
    t = time[window]

    # Measure tank and output cycles
    tank = cycles(t, (wave["tp"] - wave["tn"])[window])
    output = cycles(t, (wave["outp"] - wave["outn"])[window])
    frequency = tank.frequency
    if len(tank.crossings) < MIN_CROSSINGS or tank.amplitude < MIN_AMPLITUDE:
        frequency = None

    # Average supply and gate bias over whole tank cycles
    # A partial cycle biases the mean of a 0.7 V gate swing by several mV, so the average
    # runs from the first to the last rising crossing where there are two.
    whole = slice(None)
    if len(tank.crossings) >= 2:
        whole = (t >= tank.crossings[0]) & (t <= tank.crossings[-1])
    current = abs(time_mean(t[whole], wave["idd"][window][whole]))
    offsets = [time_mean(t[whole], (wave[gate] - wave["vvar"])[window][whole]) for gate in ("gp", "gn")]
    band = int(time_mean(time, wave["band"]) > level / 2)
    vtune = tuning_point(time_mean(time, wave["vtune"]))
    ripple = float(np.ptp(wave["vtune"][window]))
    return Point(band, vtune, frequency, tank.amplitude, output.amplitude, current, largest_magnitude(offsets), ripple)


def measure_band_change(wave, where):
    time = wave["time"]
    half = wave["en"][-1] / 2
    edge = level_edges(time, wave["band"], half)[-1]
    band = int(wave["band"][-1] > half)
    vtune = tuning_point(time_mean(time, wave["vtune"]))
    start, stop = edge + BAND_SETTLE, edge + BAND_SETTLE + WINDOW
    if time[-1] < stop * (1 - 1e-9):
        return BandChange(band, vtune, None, None, f"{where}: run ends at {time[-1] * 1e9:.1f} ns, before "
                                                   f"{stop * 1e9:.1f} ns (band edge at {edge * 1e9:.1f} ns)")

    # Take the least tank cycle from the edge to the end of the run
    through = time >= edge
    passing = cycles(time[through], (wave["tp"] - wave["tn"])[through])
    least = float(np.min(passing.amplitudes)) if len(passing.amplitudes) else passing.amplitude

    window = (time >= start) & (time <= stop)
    tank = cycles(time[window], (wave["tp"] - wave["tn"])[window])
    if len(tank.crossings) < MIN_CROSSINGS or tank.amplitude < MIN_AMPLITUDE:
        return BandChange(band, vtune, None, least, f"{where}: no oscillation 50 ns after the band edge")
    return BandChange(band, vtune, tank.frequency, least, where)


def probed_nets(devices):
    """The tune bench's vector of each net that a core device's stress reads."""
    nets = sorted({net for device in devices for pair in device.pairs().values() for net in pair} - {GROUND})
    hidden = [net for net in nets if "." in net]
    if hidden:
        raise MeasureError(f"core devices hang on {', '.join(hidden)}, inside a block, which the tune bench "
                           f"can't probe; bring each up to a vco_core net")
    return {net: f"core_{net}" for net in nets}


def device_stress(wave, devices, names):
    """Largest voltage across each terminal pair of each device over one run, keyed by
    (group, device, pair)."""
    ground = np.zeros_like(wave["time"])
    found = {}
    for device in devices:
        for pair, (first, second) in device.pairs().items():
            difference = (ground if first == GROUND else wave[names[first]]) - \
                (ground if second == GROUND else wave[names[second]])
            found[(device.group, device.name, pair)] = float(np.max(np.abs(difference)))
    return found


def classify(plots, path, devices=None):
    """Tuning points, enable-edge runs and band-change runs, told apart by their content, and
    the stress of every core device in each run."""
    devices = core.mos_devices() if devices is None else devices
    names = probed_nets(devices)
    points, enables, changes, stress = [], [], [], []
    for number, plot in enumerate(plots, 1):
        where = f"{path} plot {number}"
        wave = vectors(plot, (*TUNE_VECTORS, *names.values()), where)
        stress.append(device_stress(wave, devices, names))
        en = wave["en"]
        if en[-1] <= 0:
            raise MeasureError(f"{where}: en ends low ({en[-1]:g} V), so the band level is unknown")
        half = en[-1] / 2
        if en[0] < half:
            enables.append(number)
        elif np.any(wave["band"] > half) and np.any(wave["band"] < half):
            changes.append(measure_band_change(wave, where))
        else:
            points.append(measure_point(wave, where))

    # Check the set of tuning points
    expected = {(band, centivolts) for band in (0, 1) for centivolts in TUNING_CENTIVOLTS}
    keys = [point.key for point in points]
    faults = []
    missing = sorted(expected - set(keys))
    if missing:
        faults.append("missing " + ", ".join(f"band {b} at {c / 100:.2f} V" for b, c in missing))
    repeated = sorted({key for key in keys if keys.count(key) > 1})
    if repeated:
        faults.append("repeated " + ", ".join(f"band {b} at {c / 100:.2f} V" for b, c in repeated))
    unexpected = sorted(set(keys) - expected)
    if unexpected:
        faults.append("unexpected " + ", ".join(f"band {b} at {c / 100:.2f} V" for b, c in unexpected))
    if faults:
        raise MeasureError(f"{path}: tuning points: {'; '.join(faults)}")
    points.sort(key=lambda point: point.key)
    return points, enables, changes, stress


def tune_figures(points, changes, stress):
    """Figures of the tune bench, and a reason for each one that can't be made."""
    figures, problems = {}, {}
    bands = {band: [point for point in points if point.band == band] for band in (0, 1)}
    dead = {band: [point for point in bands[band] if point.frequency is None] for band in (0, 1)}

    def dead_reason(*which):
        listed = [f"band {point.band} at {point.vtune:.2f} V" for band in which for point in dead[band]]
        return "no oscillation at " + ", ".join(listed)

    def frequencies(band):
        return [point.frequency / 1e9 for point in bands[band]]

    # Pick the frequency figures
    if dead[0]:
        problems["f_low_ghz"] = dead_reason(0)
    else:
        figures["f_low_ghz"] = lowest(frequencies(0))
    if dead[1]:
        problems["f_high_ghz"] = dead_reason(1)
    else:
        figures["f_high_ghz"] = highest(frequencies(1))
    if dead[0] or dead[1]:
        problems["overlap_mhz"] = dead_reason(0, 1)
        problems["kvco_mhz_v"] = dead_reason(0, 1)
    else:
        figures["overlap_mhz"] = band_overlap(frequencies(0), frequencies(1)) * 1e3
        figures["kvco_mhz_v"] = highest(
            steepest_slope([point.vtune for point in bands[band]], frequencies(band)) * 1e3 for band in (0, 1))

    # Pick the amplitude, stress and current figures
    figures["amp_min_v"] = lowest(point.amplitude for point in points)
    figures["amp_max_v"] = highest(point.amplitude for point in points)
    figures["stress_max_v"] = highest(value for run in stress for value in run.values())
    for group in sorted({key[0] for run in stress for key in run}):
        figures[f"stress_{group}_v"] = highest(value for run in stress for key, value in run.items() if key[0] == group)
    figures["out_amp_min_v"] = lowest(point.output_amplitude for point in points)
    figures["idd_ma"] = highest(point.current for point in points) * 1e3

    # Compare each band change with its settled point, in both directions
    errors, reasons = [], []
    settled = {point.key: point for point in points}
    for change in changes:
        reference = settled.get((change.band, int(round(change.vtune * 100))))
        if change.frequency is None:
            reasons.append(change.where)
        elif reference is None or reference.frequency is None:
            reasons.append(f"{change.where}: no settled point in band {change.band} at {change.vtune:.2f} V")
        else:
            errors.append(relative_error_pct(change.frequency, reference.frequency))
            figures[f"band_change_{change.direction}_pct"] = errors[-1]
        if change.least_amplitude is not None:
            figures[f"band_change_{change.direction}_amp_v"] = change.least_amplitude
    directions = sorted(change.direction for change in changes)
    if directions != ["down", "up"]:
        problems["band_change_error_pct"] = f"expected one band change each way, found {directions or 'none'}"
    elif reasons:
        problems["band_change_error_pct"] = "; ".join(reasons)
    else:
        figures["band_change_error_pct"] = highest(errors)

    figures["gate_offset_mv"] = largest_magnitude(point.gate_offset for point in points) * 1e3
    figures["vtune_ripple_mv"] = highest(point.ripple for point in points) * 1e3
    return figures, problems


def tune_table(points):
    lines = [f"{'band':>4}  {'vtune_V':>7}  {'f_GHz':>8}  {'tank_V':>7}  {'out_V':>7}  {'idd_mA':>7}"]
    for point in points:
        frequency = f"{point.frequency / 1e9:8.5f}" if point.frequency is not None else f"{'-':>8}"
        lines.append(f"{point.band:>4}  {point.vtune:7.2f}  {frequency}  {point.amplitude:7.4f}  "
                     f"{point.output_amplitude:7.4f}  {point.current * 1e3:7.3f}")
    return lines


def worst_stress(stress):
    """The device and terminal pair of the largest stress, as a line for the table."""
    value, (group, name, pair), number = max((value, key, number) for number, run in enumerate(stress, 1)
                                             for key, value in run.items())
    return f"largest stress {value:.4f} V: {name} ({group}) {pair}, plot {number}"


def tune(folder, schematic=core.CORE, paths=None):
    """Figures of a tune run, from folder/tune.raw or from the raw files of a run split over workers."""
    paths = [folder / "tune.raw"] if paths is None else paths
    plots = [plot for path in paths for plot in raw.read(path)]
    where = paths[0] if len(paths) == 1 else f"{folder} ({len(paths)} raw files)"
    points, _, changes, stress = classify(plots, where, core.mos_devices(path=schematic))
    figures, problems = tune_figures(points, changes, stress)
    return figures, problems, tune_table(points) + [worst_stress(stress)]


# Startup bench

def startup(folder):
    path = folder / "startup.raw"
    plots = raw.read(path)
    if len(plots) != 1:
        raise MeasureError(f"{path}: expected one plot, found {len(plots)}")
    wave = vectors(plots[0], ("time", "en", "outp", "outn"), f"{path} plot 1")
    time = wave["time"]
    output = wave["outp"] - wave["outn"]
    figures, problems = {}, {}

    # Measure the final and the previous amplitude
    final_window = last_window(time)
    previous_window = (time >= time[-1] - 2 * WINDOW) & ~final_window
    final = cycles(time[final_window], output[final_window]).amplitude
    previous = cycles(time[previous_window], output[previous_window]).amplitude
    figures["final_amp_v"] = final

    # Refuse a run that is short, dead or still moving
    refusals = []
    if time[-1] < STARTUP_LENGTH * (1 - 1e-9):
        refusals.append(f"run ends at {time[-1] * 1e9:.1f} ns, before 100 ns")
    if final < STARTUP_MIN_AMPLITUDE:
        refusals.append(f"final amplitude {final:.4f} V is under {STARTUP_MIN_AMPLITUDE} V")
    if previous <= 0 or relative_error_pct(final, previous) > STARTUP_SETTLED * 100:
        refusals.append(f"final amplitude {final:.4f} V is not within 2% of the 10 ns before ({previous:.4f} V)")
    edge = rising_edge(time, wave["en"], wave["en"][-1] / 2) if wave["en"][-1] > 0 else None
    if edge is None:
        refusals.append("en never rises across half its final value")
    if refusals:
        problems["t90_ns"] = "; ".join(refusals)
        return figures, problems, []

    # Find the first cycle at 90% after the enable edge
    after = time >= edge
    envelope = cycles(time[after], output[after])
    reached = np.flatnonzero(envelope.amplitudes >= STARTUP_FRACTION * final)
    if not len(reached):
        problems["t90_ns"] = "no cycle reaches 90% of the final amplitude"
    else:
        figures["t90_ns"] = (envelope.middles[reached[0]] - edge) * 1e9
    return figures, problems, []


# Spectrum bench

def third_harmonic(time, signal):
    """HD3 in dBc and the fundamental in Hz, or None where the signal does not oscillate.

    The last 10 ns are cut to the whole periods between the first and last rising crossing,
    resampled on a uniform grid by a cubic spline, and transformed. The grid spans exactly
    those periods, so the fundamental and third harmonic fall on bins and no window is needed.
    """
    window = last_window(time)
    t, d = time[window], signal[window]
    found = cycles(t, d)
    if len(found.crossings) < MIN_CROSSINGS or found.amplitude < MIN_AMPLITUDE:
        return None, None
    periods = len(found.crossings) - 1
    start, stop = found.crossings[0], found.crossings[-1]
    count = periods * SPECTRUM_OVERSAMPLING
    grid = start + (stop - start) * np.arange(count) / count
    increasing = np.concatenate(([True], np.diff(t) > 0))
    spectrum = np.abs(np.fft.rfft(CubicSpline(t[increasing], d[increasing])(grid)))
    return 20 * np.log10(spectrum[3 * periods] / spectrum[periods]), found.frequency


def spectrum(folder):
    path = folder / "spectrum.raw"
    plots = raw.read(path)
    if len(plots) != 2:
        raise MeasureError(f"{path}: expected one plot per band (2), found {len(plots)}")
    results = []
    for number, plot in enumerate(plots, 1):
        wave = vectors(plot, ("time", "tp", "tn"), f"{path} plot {number}")
        results.append(third_harmonic(wave["time"], wave["tp"] - wave["tn"]))
    figures, problems = {}, {}

    # Tell the bands apart by frequency because at one tuning voltage the high band is faster
    if any(frequency is None for _, frequency in results):
        reason = "a plot does not oscillate, so the bands can't be told apart"
        problems = {name: reason for name in ("hd3_dbc", "hd3_low_dbc", "hd3_high_dbc")}
        return figures, problems, []
    low, high = sorted(results, key=lambda result: result[1])
    figures["hd3_dbc"] = highest([low[0], high[0]])
    figures["hd3_low_dbc"] = low[0]
    figures["hd3_high_dbc"] = high[0]
    return figures, problems, []


# Command line

BENCHES = {"tune": tune, "startup": startup, "spectrum": spectrum}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m devtank.measure", description="Print VCO figures from a bench's raw file.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--table", action="store_true", help="also print one row per tuning point (tune)")
    parser.add_argument("--core", type=Path, default=core.CORE,
                        help="schematic whose vco_core devices the stress figures cover (tune)")
    options = parser.parse_args(argv)

    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{options.bench}: error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        if options.bench == "tune":
            figures, problems, table = tune(Path(folder), options.core)
        else:
            figures, problems, table = BENCHES[options.bench](Path(folder))
    except (raw.RawError, MeasureError, ValueError) as error:
        print(f"{options.bench}: error: {error}", file=sys.stderr)
        return 1

    # Print figures, then the table and the missing figures
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    if options.table:
        for line in table:
            print(line)
    for name, reason in problems.items():
        print(f"{options.bench}: {name} not printed: {reason}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
