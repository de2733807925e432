"""Varactor channel loss study"""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from devtank import measure, raw, sim, spice, tank
from devtank.corners import ROOT, corner

CORNERS = ("tt", "ff_cold")
TUNES = (0.4, 0.7, 0.8, 0.9, 1.6)
SLOPES = ((0.7, 0.8), (0.8, 0.9))
BAND_WORDS = {0: "low", 1: "high"}
MODES = ("qs", "nqs")
SPLIT_MODES = ("tied", "split")
# Three segments are the most the kit allows, because L/4 of 0.5 um falls under its 0.15 um bins.
SEGMENTS = 3
VARACTORS = ("x2", "x4")
MOS = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_01v8\b(.*)$", re.I | re.M)
SWITCH = re.compile(r"^varactor_(trnqsmod|acnqsmod) = (\S+) (\S+)\s*$", re.M)
NQS_LINE = re.compile(r"^let nqs = 0$", re.M)
LOOP_START = re.compile(r"^let run = 0$", re.M)
LOOP_END = re.compile(r"^while run < 10$", re.M)
LENGTH_POINT = re.compile(r"^length_point = (.+)$", re.M)
LENGTHS = (0.5, 0.25, 0.15)
VARACTOR_WIDTH = 190.0
TUNE_TOLERANCE = 0.02
MAX_WORKERS = 2


class StudyError(RuntimeError):
    pass


def varactors(core):
    """Names of the core's varactors, the nfet_01v8 devices with drain and source on vtune."""
    found = sorted(match.group(1).lower() for match in MOS.finditer(core.read_text())
                   if match.group(2).lower() == match.group(4).lower() == "vtune")
    if tuple(found) != VARACTORS:
        raise StudyError(f"{core}: varactors are {', '.join(found) or 'none'}, but the decks alter "
                         f"{', '.join(VARACTORS)}")
    return found


def one_substitution(pattern, replacement, text, what):
    changed, count = pattern.subn(replacement, text)
    if count != 1:
        raise StudyError(f"the deck holds {count} lines of {what}, not one")
    return changed


def split_core(text, tied):
    """The core with each varactor finger cut along its length into quasi-static segments.

    The segments run in series from vtune to vtune, so the channel's own resistance feeds the
    inner ones. With tied, every segment has vtune on both ends, which keeps the segments'
    capacitance and removes that resistance."""
    def segments(match):
        name, drain, gate, source, body, rest = match.groups()
        if name.lower() not in VARACTORS:
            return match.group(0)
        values = dict(re.findall(r"(\w+)=(\S+)", rest))
        length = float(values.pop("l")) / SEGMENTS
        nodes = [drain] + [drain if tied else f"{name}_{index}" for index in range(1, SEGMENTS)] + [source]
        lines = []
        for index in range(SEGMENTS):
            # Keep the drain junction on the first segment and the source junction on the last
            junctions = dict(values)
            if index > 0:
                junctions.update(ad="0", pd="0")
            if index < SEGMENTS - 1:
                junctions.update({"as": "0", "ps": "0"})
            parameters = " ".join(f"{key}={value}" for key, value in junctions.items())
            lines.append(f"{name}_s{index} {nodes[index]} {gate} {nodes[index + 1]} {body} sky130_fd_pr__nfet_01v8 "
                         f"l={length:.6g} {parameters}")
        return "\n".join(lines)

    changed, count = MOS.subn(segments, text)
    if changed.count("_s0 ") != len(VARACTORS):
        raise StudyError(f"split {changed.count('_s0 ')} varactors, expected {len(VARACTORS)}")
    return changed


def points_deck(each, mode, band, core=None):
    """The tuning point deck of a corner, one channel model, one or both bands.

    A split mode takes its core from a file of its own and leaves the channel switch alone."""
    text = sim.deck(each, "nqs/points", extracted=True)
    if mode in SPLIT_MODES:
        original = next(path for path in sim.leaves(extracted=True) if "vco_core" in path.name)
        text = one_substitution(re.compile(rf"^\.include {re.escape(str(original))}$", re.M), f".include {core}",
                                text, "the core's include")
        text = one_substitution(NQS_LINE, "let nqs = -1", text, "'let nqs = 0'")
    else:
        text = one_substitution(NQS_LINE, f"let nqs = {MODES.index(mode)}", text, "'let nqs = 0'")
    start, stop = {"0": (0, 5), "1": (5, 10), "both": (0, 10)}[band]
    text = one_substitution(LOOP_START, f"let run = {start}", text, "'let run = 0'")
    return one_substitution(LOOP_END, f"while run < {stop}", text, "'while run < 10'")


def switch_states(log, parameter, expected, where):
    """Check that every run reports the channel model the deck asked for, on both varactors."""
    states = [(float(first), float(second)) for name, first, second in SWITCH.findall(log) if name == parameter]
    wanted = [(value, value) for value in expected]
    if states != wanted:
        raise StudyError(f"{where}: {parameter} reads {states}, expected {wanted}")


def drift_pct(wave):
    """Change of the tank amplitude from the first to the second half of the measured window."""
    time_axis = wave["time"]
    window = measure.last_window(time_axis)
    found = measure.cycles(time_axis[window], (wave["tp"] - wave["tn"])[window])
    half = len(found.amplitudes) // 2
    if half < 2:
        return None
    early, late = np.mean(found.amplitudes[:half]), np.mean(found.amplitudes[half:])
    return (late - early) / early * 100


def tuning_points(path, expected):
    """Tuning points of a points run in the deck's order, keyed by band and vtune, each with its
    drift and the offset of its mean vtune.

    The points are keyed by their place in the run, not by their measured vtune, because a
    channel that rectifies moves the pin's mean by several mV behind the 18 ns of its bypass."""
    plots = raw.read(path)
    if len(plots) != len(expected):
        raise StudyError(f"{path}: {len(plots)} plots, expected {len(expected)}")
    found = {}
    for number, (plot, (band, vtune)) in enumerate(zip(plots, expected), 1):
        where = f"{path} plot {number}"
        wave = measure.vectors(plot, measure.TUNE_VECTORS, where)
        point = measure.measure_point(wave, where)
        offset = measure.time_mean(wave["time"], wave["vtune"]) - vtune
        if point.band != band or abs(offset) > TUNE_TOLERANCE:
            raise StudyError(f"{where}: band {point.band} at {vtune + offset:.4f} V, expected band {band} at "
                             f"{vtune:.2f} V")
        found[(band, vtune)] = (point, drift_pct(wave), offset)
    return found


def admittances(path, keys):
    """Tank admittance against frequency, keyed by mode, band and vtune, in the deck's run order."""
    plots = raw.read(path)
    order = [(mode, band, vtune) for mode in MODES for band in (0, 1) for vtune in TUNES]
    if len(plots) != len(order):
        raise StudyError(f"{path}: {len(plots)} plots, expected {len(order)}")
    found = {}
    for key, plot in zip(order, plots):
        if key[1:] in keys:
            found[key] = (np.real(plot["frequency"]), 1 / np.asarray(plot["z"]))
    return found


def channel_resistance(table, band, vtune, frequency):
    """Differential parallel resistance that the relaxed channel adds at a frequency."""
    conductances = []
    for mode in MODES:
        frequencies, admittance = table[(mode, band, vtune)]
        conductances.append(np.interp(frequency, frequencies, admittance.real))
    added = conductances[1] - conductances[0]
    return 1 / added if added > 0 else float("inf")


def estimate_resistance(kit, design, vtune, frequency):
    """Channel and gate part of the small-signal estimate, without the gate feeds."""
    total = tank.varactor_loss(kit, design, vtune, 2 * np.pi * frequency)
    added = 1 / total - 1 / tank.varactor_feed_loss(kit, design, vtune)
    return 1 / added


def length_points(log, where):
    """Capacitance and series resistance of each device length, keyed by channel model and bias."""
    found = {}
    for line in LENGTH_POINT.findall(log):
        values = [float(value) for value in line.split()]
        if len(values) != 4 + 2 * len(LENGTHS):
            raise StudyError(f"{where}: unreadable line 'length_point = {line}'")
        mode, switch, vtune, gate = values[:4]
        if switch != mode:
            raise StudyError(f"{where}: acnqsmod reads {switch:g}, expected {mode:g}")
        pairs = list(zip(values[4::2], values[5::2]))
        found[(MODES[int(mode)], round(vtune, 2), round(gate, 2))] = dict(zip(LENGTHS, pairs))
    if len(found) != 14:
        raise StudyError(f"{where}: {len(found)} bias points, expected 14")
    return found


def shorter_channel(table, kit, design, plain, bands):
    """Width, quality and tuning range of each shorter channel that keeps the capacitance swing.

    The swing runs from the top of the gate swing at 0.4 V to its bottom at 1.6 V. A shorter
    channel needs more width for the same swing, and the overlap and fringe of that width add to
    the tank as fixed capacitance behind the coupling capacitors. Each range is given as it is,
    and with the fixed MIM cut by the capacitance added at 0.4 V, as far as the MIM allows."""
    top, bottom = table[("qs", 0.4, 2.13)], table[("qs", 1.6, 0.93)]
    middle = table[("nqs", 0.8, 1.53)]
    coupling = tank.coupling_capacitance(kit, design)
    padding = kit.mim(design.padding) if design.padding[0] else 0.0
    rows = []
    for length in LENGTHS:
        scale = (top[LENGTHS[0]][0] - bottom[LENGTHS[0]][0]) / (top[length][0] - bottom[length][0])
        added = scale * bottom[length][0] - bottom[LENGTHS[0]][0]
        capacitance, resistance = scale * middle[length][0], middle[length][1] / scale
        quality = 1 / (2 * np.pi * 2.5e9 * resistance * capacitance)

        # Add the fixed part to each half behind its coupling capacitors
        differential = {}
        for vtune in (0.4, 1.6):
            device = table[("qs", vtune, 1.53)][LENGTHS[0]][0]
            before = coupling * device / (coupling + device)
            after = coupling * (device + added) / (coupling + device + added)
            differential[vtune] = (after - before) / 2
        trim = min(differential[0.4], padding)

        ranges = []
        for band in bands:
            edges = {}
            for cut in (0.0, trim):
                for vtune in (0.4, 1.6):
                    frequency = plain[(band, vtune)][0].frequency
                    inductance = tank.inductor_parts(design, frequency)[1]
                    total = 1 / ((2 * np.pi * frequency) ** 2 * inductance)
                    edges[(cut, vtune)] = frequency * np.sqrt(total / (total + differential[vtune] - cut))
            before = plain[(band, 1.6)][0].frequency - plain[(band, 0.4)][0].frequency
            ranges.append((band, before, edges[(0.0, 1.6)] - edges[(0.0, 0.4)], edges[(trim, 1.6)] - edges[(trim, 0.4)]))
        rows.append((length, scale * VARACTOR_WIDTH * LENGTHS[0] / length, added, differential[0.4], padding - trim,
                     resistance, quality, ranges))
    return rows


def run_jobs(jobs, workers):
    """Run the decks two at a time, each in a folder of its own, and report each as it ends."""
    started = time.monotonic()

    def one(job):
        name, text, folder, bench = job
        begun = time.monotonic()
        print(f"nqs: {name} started", flush=True)
        log = spice.run(text, folder, bench, timeout=3600)
        seconds = time.monotonic() - begun
        print(f"nqs: {name} done in {seconds:.0f} s ({time.monotonic() - started:.0f} s so far)", flush=True)
        return log, seconds

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    return {job[0]: result for job, result in zip(jobs, results)}


def kvco(points, band, low, high):
    return (points[(band, high)][0].frequency - points[(band, low)][0].frequency) / (high - low) / 1e6


def compare(points, names, keys, reference, test, figures, resistances=None):
    """Amplitude and frequency of one channel model against its reference, per point."""
    extra = f" {'r_est_kOhm':>10} {'r_ac_kOhm':>9}" if resistances else ""
    print(f"{'corner':<8} {'band':<4} {'vtune_V':>7} {'f_' + reference + '_GHz':>11} {'f_' + test + '_GHz':>11} "
          f"{'df_MHz':>7} {'amp_' + reference + '_V':>10} {'amp_' + test + '_V':>11} {'change_%':>8} "
          f"{'drift_%':>7} {'dvtune_mV':>9}{extra}")
    for name in names:
        kit, design = tank.Kit(name), tank.committed_design()
        for band, vtune in keys:
            plain, plain_drift, plain_offset = points[(name, reference)][(band, vtune)]
            lossy, lossy_drift, lossy_offset = points[(name, test)][(band, vtune)]
            label = f"{name}_{BAND_WORDS[band]}_v{round(vtune * 100):03d}_{test}"
            change = (lossy.amplitude - plain.amplitude) / plain.amplitude * 100
            figures[f"{label}_amp_change_pct"] = change
            if plain.frequency is None or lossy.frequency is None:
                print(f"{name:<8} {BAND_WORDS[band]:<4} {vtune:7.2f}  no oscillation "
                      f"(amplitude {plain.amplitude:.4f} V against {lossy.amplitude:.4f} V)")
                continue
            drifts = [abs(value) for value in (plain_drift, lossy_drift) if value is not None]
            drift = f"{max(drifts):7.2f}" if len(drifts) == 2 else f"{'-':>7}"
            offset = max(plain_offset, lossy_offset, key=abs)
            line = (f"{name:<8} {BAND_WORDS[band]:<4} {vtune:7.2f} {plain.frequency / 1e9:11.5f} "
                    f"{lossy.frequency / 1e9:11.5f} {(lossy.frequency - plain.frequency) / 1e6:7.2f} "
                    f"{plain.amplitude:10.4f} {lossy.amplitude:11.4f} {change:8.2f} {drift} {offset * 1e3:9.1f}")
            figures[f"{label}_amp_{reference}_v"] = plain.amplitude
            figures[f"{label}_amp_v"] = lossy.amplitude
            figures[f"{label}_f_change_mhz"] = (lossy.frequency - plain.frequency) / 1e6
            if resistances:
                estimate = estimate_resistance(kit, design, vtune, plain.frequency)
                simulated = channel_resistance(resistances[name], band, vtune, plain.frequency)
                line += f" {estimate / 1e3:10.2f} {simulated / 1e3:9.2f}"
                figures[f"{label}_r_estimate_kohm"] = estimate / 1e3
                figures[f"{label}_r_ac_kohm"] = simulated / 1e3
            print(line)


def compare_kvco(points, names, bands, reference, test, figures):
    """Kvco of one channel model against its reference, between neighbouring points."""
    print(f"{'corner':<8} {'band':<4} {'from_V':>6} {'to_V':>5} {'kvco_' + reference:>10} {'kvco_' + test:>10}  (MHz/V)")
    for name in names:
        for band in bands:
            for low, high in SLOPES:
                runs = [points[(name, mode)] for mode in (reference, test)]
                if any(run[(band, vtune)][0].frequency is None for run in runs for vtune in (low, high)):
                    print(f"{name:<8} {BAND_WORDS[band]:<4} {low:6.2f} {high:5.2f}  no oscillation")
                    continue
                plain, lossy = (kvco(run, band, low, high) for run in runs)
                print(f"{name:<8} {BAND_WORDS[band]:<4} {low:6.2f} {high:5.2f} {plain:10.1f} {lossy:10.1f}")
                label = f"{name}_{BAND_WORDS[band]}_v{round(low * 100):03d}_v{round(high * 100):03d}"
                figures[f"{label}_kvco_{reference}_mhz_v"] = plain
                figures[f"{label}_kvco_{test}_mhz_v"] = lossy


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m devtank.nqs", description=__doc__)
    parser.add_argument("--corner", action="append", help="corner to run, repeatable (default: tt and ff_cold)")
    parser.add_argument("--band", choices=("0", "1", "both"), default="both")
    parser.add_argument("--no-split", action="store_true", help="skip the split-channel runs")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS, help="ngspice runs at a time, 1 or 2")
    options = parser.parse_args(argv)
    names = options.corner or list(CORNERS)
    if not 1 <= options.workers <= MAX_WORKERS:
        parser.error(f"--workers must be 1 or {MAX_WORKERS}")
    bands = (0, 1) if options.band == "both" else (int(options.band),)
    keys = [(band, vtune) for band in bands for vtune in TUNES]
    modes = MODES if options.no_split else MODES + SPLIT_MODES
    folder = ROOT / "build" / "nqs"

    # Check the varactor names and write the split cores
    try:
        core = next(path for path in sim.leaves(extracted=True) if "vco_core" in path.name)
        varactors(core)
        cores = {}
        for mode in SPLIT_MODES if not options.no_split else ():
            cores[mode] = folder / "cores" / f"vco_core_{mode}.spice"
            cores[mode].parent.mkdir(parents=True, exist_ok=True)
            cores[mode].write_text(split_core(core.read_text(), tied=mode == "tied"))

        # Build the decks, the short ones first
        corners = {name: corner(name) for name in names}
        jobs = []
        title, body = (ROOT / "benches" / "nqs" / "length.sp").read_text().split("\n", 1)
        for name, each in corners.items():
            jobs.append((f"{name} length", f"{title}\n{spice.header(each)}{body}", folder / name / "length", "length"))
            text = sim.deck(each, "nqs/admittance", extracted=True)
            jobs.append((f"{name} admittance", text, folder / name / "admittance", "admittance"))
        for name, each in corners.items():
            for mode in modes:
                text = points_deck(each, mode, options.band, cores.get(mode))
                jobs.append((f"{name} {mode}", text, folder / name / mode, "points"))
    except (OSError, KeyError, StudyError) as error:
        print(f"nqs: {error}", file=sys.stderr)
        return 1
    print(f"nqs: core from {core.relative_to(ROOT)}, varactors {', '.join(VARACTORS)}; corners {', '.join(names)}, "
          f"bands {', '.join(BAND_WORDS[band] for band in bands)}, channel models {', '.join(modes)}; "
          f"{len(jobs)} decks on {options.workers} worker{'s' if options.workers > 1 else ''} in "
          f"{folder.relative_to(ROOT)}", flush=True)

    # Run and check the channel model of every run
    started = time.monotonic()
    try:
        logs = run_jobs(jobs, options.workers)
        points, resistances, lengths = {}, {}, {}
        for name in names:
            for mode in modes:
                where = folder / name / mode
                expected = [MODES.index(mode)] * len(keys) if mode in MODES else []
                switch_states(logs[f"{name} {mode}"][0], "trnqsmod", expected, where)
                points[(name, mode)] = tuning_points(where / "points.raw", keys)
            where = folder / name / "admittance"
            switch_states(logs[f"{name} admittance"][0], "acnqsmod", [0] * 10 + [1] * 10, where)
            resistances[name] = admittances(where / "admittance.raw", keys)
            lengths[name] = length_points(logs[f"{name} length"][0], folder / name / "length")
    except (spice.SimulationError, measure.MeasureError, raw.RawError, StudyError, OSError, ValueError) as error:
        print(f"nqs: {error}", file=sys.stderr)
        return 1
    print(f"nqs: simulations done in {time.monotonic() - started:.0f} s", flush=True)

    # Tabulate each channel model against its quasi-static reference
    figures = {}
    compare(points, names, keys, "qs", "nqs", figures, resistances)
    compare_kvco(points, names, bands, "qs", "nqs", figures)
    if not options.no_split:
        compare(points, names, keys, "tied", "split", figures)
        compare_kvco(points, names, bands, "tied", "split", figures)

    # Tabulate shorter channels of the same capacitance swing
    print(f"{'corner':<8} {'l_um':>5} {'w_um':>6} {'added_fF':>8} {'diff_fF':>7} {'mim_left_fF':>11} "
          f"{'r_0v8_Ohm':>9} {'q_0v8':>6}  "
          + "  ".join(f"{BAND_WORDS[band] + '_range_MHz (as is, trimmed)':>32}" for band in bands))
    for name in names:
        kit, design = tank.Kit(name), tank.committed_design()
        for length, width, added, differential, left, resistance, quality, ranges in shorter_channel(
                lengths[name], kit, design, points[(name, "qs")], bands):
            spans = "  ".join(f"{before / 1e6:10.1f} > {plain / 1e6:7.1f}, {trimmed / 1e6:7.1f}"
                              for _, before, plain, trimmed in ranges)
            print(f"{name:<8} {length:5.2f} {width:6.0f} {added * 1e15:8.1f} {differential * 1e15:7.1f} "
                  f"{left * 1e15:11.1f} {resistance:9.2f} {quality:6.1f}  {spans}")
            label = f"{name}_l{round(length * 100):03d}"
            figures[f"{label}_width_um"] = width
            figures[f"{label}_q_0v8"] = quality
            figures[f"{label}_fixed_mim_left_ff"] = left * 1e15
            for band, before, plain, trimmed in ranges:
                figures[f"{label}_{BAND_WORDS[band]}_range_change_pct"] = (plain - before) / before * 100
                figures[f"{label}_{BAND_WORDS[band]}_range_trimmed_change_pct"] = (trimmed - before) / before * 100

    # Print the figures
    for mode in modes[1::2]:
        changes = [value for key, value in figures.items() if key.endswith(f"_{mode}_amp_change_pct")]
        figures[f"amp_change_worst_{mode}_pct"] = min(changes)
    figures["elapsed_s"] = time.monotonic() - started
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
