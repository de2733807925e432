"""devtank datasheet"""

import datetime
import json
import math
import re
import sys
import time
import tomllib

import numpy as np

from devtank import measure, model, raw, tank
from devtank import search as search_bench
from devtank.corners import ROOT

RUNS = ROOT / "build" / "signoff"
OUTPUT = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "plots"
CONFIGURATIONS = ("devtank", "vco_core")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
PORTS = ("vdd", "vss", "en", "band", "vtune", "iref", "outp", "outn")
VALUE_HEADER = "row,where,value,unit,netlist"
TUNE_HEADER = ["band", "vtune_V", "f_GHz", "tank_V", "out_V", "idd_mA"]
TUNE_ROWS = [(band, round(0.4 + 0.1 * step, 2)) for band in (0, 1) for step in range(13)]
BIAS_NAMES = ("tail_low_ma", "tail_high_ma", "tail_on_ns", "off_tail_ua", "off_buffer_ua", "off_supply_ua",
              "open_supply_ua")
COMPARED = [(band, vtune) for band in model.BANDS for vtune in model.COMPARED]
BENCH_KINDS = (("model_amp", "v"), ("tran_amp", "v"), ("model_f", "ghz"), ("tran_f", "ghz"),
               ("tran_out_amp", "v"), ("tran_out_cm", "v"))
EDGES = [(band, vtune) for band in model.BANDS for vtune in (0.4, 1.6)]
LOSS_POINTS = [(band, vtune) for band in model.BANDS for vtune in (0.4, 0.8, 1.0, 1.6)]
BAND_WORDS = {0: "low", 1: "high"}
SOURCES = {"vco_core": "extracted layout alone", "model.amp_error_pct": "model against the extracted core",
           "model.pn_1mhz_dbc": "model estimate", "bench": "whole VCO, extracted core",
           "search.failures": "logic in Icarus around the model's curves", "search.reset_unknown": "logic in Icarus",
           "search.margin_min_mhz": "logic bench, model's curves", "cosim.failures": "whole VCO, extracted core, RTL in d_cosim",
           "flow.violations": "stock OpenROAD flow", "flow.slack_slow_ns": "stock OpenROAD flow, slow Liberty",
           "flow.slack_fast_ns": "stock OpenROAD flow, fast Liberty", "flow.reset_unknown": "flow netlist in Icarus"}
SEARCH_NAMES = ("failures", "checks", "reset_unknown", "margin_min_mhz", "a_mid_min", "a_mid_max", "a_used",
                *(f"{kind}_{corner}{unit}" for corner in CORNERS for kind, unit in (("margin", "_mhz"), ("a_mid", ""))))
NQS_CORNERS = ("tt", "ff_cold")
NQS_TUNES = (0.4, 0.7, 0.8, 0.9, 1.6)
NQS_NAMES = tuple(f"{corner}_{word}_v{round(vtune * 100):03d}_{mode}_{name}" for corner in NQS_CORNERS
                  for word in ("low", "high") for vtune in NQS_TUNES for mode, names in
                  (("nqs", ("amp_qs_v", "amp_v", "amp_change_pct", "f_change_mhz")), ("split", ("amp_change_pct",)))
                  for name in names) + tuple(
    f"{corner}_{length}_{name}" for corner in NQS_CORNERS for length in ("l050", "l025")
    for name in ("width_um", "q_0v8", "low_range_trimmed_change_pct", "high_range_trimmed_change_pct"))
BAND_CHANGE_NAMES = ("band_change_up_pct", "band_change_down_pct", "band_change_up_amp_v", "band_change_down_amp_v")
NOISE_NAMES = ("pn_1mhz_dbc", "pn_worst_band", "pn_worst_vtune_v", "pn_worst_tank_dbc", "pn_worst_gate_dbc",
               "pn_worst_push_dbc", "pn_worst_kpush_mhz_ma", "kpush_max_mhz_ma", "kpush_model_max_mhz_ma",
               "tail_noise_low_1mhz_pa", "tail_noise_high_1mhz_pa")
TAIL_SOURCES = re.compile(r"^tail current noise, high band, at 1 MHz: \d+ pA/rtHz, largest sources:\n((?:  .*\n)+)", re.M)
COSIM_NAMES = ("failures", "measure_band", "measure_error", "select_band", "select_error", "count_low", "count_high",
               "count_low_difference", "count_high_difference", "measure_cycles", "select_cycles")
FLOW_NAMES = ("violations", "routing_violations", "antenna_nets", "slack_slow_ns", "slack_fast_ns", "setup_slow_ns",
              "hold_slow_ns", "setup_fast_ns", "hold_fast_ns", "gray_slack_slow_ns", "gray_slack_fast_ns", "area_um2",
              "cells", "reset_unknown", "flow_time_s")
SEARCH_COUNTS = re.compile(r"^info (\w+): counts (\d+) and (\d+), expected", re.M)
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# Mirror branches that stay on with en low (uA, design currents of circuits/bias.spice)
RTL = ROOT / "logic" / "band_search" / "band_search.sv"
WEIGHT = re.compile(r"localparam int A_NUM = (\d+);")
MIRROR = {"pfet diode": 20, "cascode gate stack": 20, "vvar stack": 10, "tail branch": 200, "buffer branch": 40}


class DatasheetError(RuntimeError):
    pass


# Readers

def rtl_weight():
    found = WEIGHT.search(need(RTL))
    if not found:
        raise DatasheetError(f"no A_NUM in {relative(RTL)}")
    return int(found.group(1))


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_values(text, where):
    """values.csv as {row: {corner: value}}."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != VALUE_HEADER:
        raise DatasheetError(f"{where}: first line is not {VALUE_HEADER}")
    found = {}
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != 5 or not fields[0] or not fields[1]:
            raise DatasheetError(f"{where}:{line_number}: garbled row {line!r}")
        found.setdefault(fields[0], {})[fields[1]] = number(fields[2], f"{where}:{line_number}")
    if not found:
        raise DatasheetError(f"{where}: no rows")
    return found


def read_printed(text, where, names=()):
    """Every "name = number" line of a log, where each of names must appear."""
    found = {name: number(value, f"{where}: {name}") for name, value in PRINTED.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{where}: no line for {', '.join(missing)}")
    return found


def read_tune_table(text, where):
    """The tune bench's 26 points as rows of band, vtune, f_GHz, tank_V, out_V and idd_mA."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines) if line.split() == TUNE_HEADER]
    if len(heads) != 1:
        raise DatasheetError(f"{where}: {len(heads)} tune tables, expected one")
    rows = []
    for line_number, line in enumerate(lines[heads[0] + 1:], heads[0] + 2):
        fields = line.split()
        if not fields or not fields[0].isdigit():
            break
        if len(fields) != len(TUNE_HEADER):
            raise DatasheetError(f"{where}:{line_number}: garbled tune row {line!r}")
        rows.append([math.nan if field == "-" else number(field, f"{where}:{line_number}") for field in fields])
    if [(int(row[0]), round(row[1], 2)) for row in rows] != TUNE_ROWS:
        raise DatasheetError(f"{where}: the tune table does not hold both bands from 0.4 to 1.6 V in 0.1 V steps")
    return np.array(rows)


def read_status(text, where):
    """Rows of a sign-off table.md, by their Row text."""
    lines = [line.strip().strip("|") for line in text.splitlines() if line.strip().startswith("|")]
    header = [cell.strip() for cell in lines[0].split("|")] if lines else []
    if not {"Row", "Worst", "Where", "Least", "Greatest", "Status"} <= set(header):
        raise DatasheetError(f"{where}: no sign-off table")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{where}: garbled row {line[:60]!r}")
        rows[cells[0]] = dict(zip(header, cells))
    return rows


# Inputs

def relative(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def require(path):
    if not path.is_file():
        raise DatasheetError(f"{relative(path)} is missing; the last sign-off run did not make it (make signoff)")
    return path


def need(path):
    return require(path).read_text(errors="replace")


def configuration(name):
    """Spec rows with their values and status, and the run's command, time and verdict."""
    top = tomllib.loads(need(ROOT / "signoff" / f"{name}.toml"))
    limits = tomllib.loads(need(ROOT / top["include"])) if "include" in top else {}
    report_path = RUNS / name / "report.json"
    report = json.loads(need(report_path))
    if "verdict" not in report or "figures" not in report:
        raise DatasheetError(f"{relative(report_path)}: no verdict or no figures")
    if "spec" in report.get("not_run", []):
        raise DatasheetError(f"{relative(report_path)}: the last run of {name} ({report['verdict']}) did not run "
                             f"its spec rows; run signoff run signoff/{name}.toml")
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    folder = RUNS / name / "spec"
    found = {"specs": limits.get("spec", []) + top.get("spec", []), "corners": limits.get("corner", []),
             "command": f"signoff run signoff/{name}.toml", "verdict": report["verdict"],
             "time": stamp.strftime("%Y-%m-%d %H:%M UTC"),
             "values": read_values(need(folder / "values.csv"), relative(folder / "values.csv")),
             "status": read_status(need(folder / "table.md"), relative(folder / "table.md"))}
    found["pending"] = read_pending(need(ROOT / "signoff" / "pending"), name)
    for spec in found["specs"]:
        if spec["about"] not in found["status"]:
            raise DatasheetError(f"{relative(folder)}: no table row for {spec['name']}")
        if spec["name"] not in found["values"] and spec["name"] not in found["pending"]:
            raise DatasheetError(f"{relative(folder)}: no values for {spec['name']}, which is not pending")
    return found


def read_pending(text, name):
    """Rows of a configuration on the pending list, with their reasons."""
    found = {}
    for line in text.splitlines():
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
            found[parts[2]] = reason.strip()
    return found


def nqs_study():
    """Figures of the last make nqs, by name."""
    path = ROOT / "build" / "nqs" / "study.log"
    if not path.is_file():
        raise DatasheetError(f"{relative(path)} is missing; run make nqs")
    found = read_printed(path.read_text(errors="replace"), relative(path), NQS_NAMES)
    return found, datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)


def tune_table(corner):
    folder = RUNS / "devtank" / "spec" / "tune" / corner
    for path in sorted(folder.glob("*.log")):
        text = path.read_text(errors="replace")
        if any(line.split() == TUNE_HEADER for line in text.splitlines()):
            return read_tune_table(text, relative(path))

    # Measure the run's raw file as the post does, because the post prints no table
    print(f"datasheet: no tune table in the logs of {relative(folder)}, measuring its tune.raw", flush=True)
    try:
        lines = measure.tune(require(folder / "tune.raw").parent)[2]
    except (measure.MeasureError, raw.RawError, ValueError) as error:
        raise DatasheetError(str(error)) from None
    return read_tune_table("\n".join(lines), relative(folder / "tune.raw"))


def gather():
    found = {name: configuration(name) for name in CONFIGURATIONS}
    spec = RUNS / "devtank" / "spec"
    names = [f"{kind}_{model.label(band, vtune)}_{unit}" for band, vtune in COMPARED for kind, unit in BENCH_KINDS]
    names += list(NOISE_NAMES)
    for bench, log, wanted in (("model", "command.log", names), ("bias", "run.log", BIAS_NAMES)):
        paths = {corner: spec / bench / corner / log for corner in CORNERS}
        found[bench] = {corner: read_printed(need(path), relative(path), wanted) for corner, path in paths.items()}
    found["tune"] = {corner: tune_table(corner) for corner in CORNERS}
    path = spec / "model" / "tt" / "command.log"
    sources = TAIL_SOURCES.search(need(path))
    if not sources:
        raise DatasheetError(f"{relative(path)}: no breakdown of the tail current noise in the high band")
    found["tail_sources"] = [line.split(None, 3) for line in sources.group(1).splitlines()]
    paths = {corner: spec / "tune" / corner / "post.log" for corner in CORNERS}
    found["band_change"] = {corner: read_printed(need(path), relative(path), BAND_CHANGE_NAMES)
                            for corner, path in paths.items()}
    path = spec / "search" / "tt" / "command.log"
    found["search"] = read_printed(need(path), relative(path), SEARCH_NAMES)
    paths = {corner: spec / "cosim" / corner / "post.log" for corner in CORNERS}
    found["cosim"] = {corner: read_printed(need(path), relative(path), COSIM_NAMES) for corner, path in paths.items()}
    path = spec / "flow" / "tt" / "command.log"
    found["flow"] = read_printed(need(path), relative(path), FLOW_NAMES)
    path = spec / "search" / "tt" / "search.log"
    counts = {corner: (int(low), int(high)) for corner, low, high in SEARCH_COUNTS.findall(need(path))}
    if set(counts) != set(CORNERS):
        raise DatasheetError(f"{relative(path)}: counts for {', '.join(sorted(counts)) or 'no corner'}, "
                             f"expected {', '.join(CORNERS)}")
    found["search_counts"] = counts
    found["nqs"], found["nqs_time"] = nqs_study()
    path = spec / "startup" / "tt" / "startup.raw"
    try:
        plot = raw.read(require(path))[0]
        found["startup"] = {name: np.real(plot[name]) for name in ("time", "en", "outp", "outn")}
    except (raw.RawError, KeyError) as error:
        raise DatasheetError(f"{relative(path)}: {error}") from None
    return found


# Model

def model_records():
    records = {}
    for corner in CORNERS:
        blocks, _, view, extracted = model.load_corner(corner)
        if not extracted:
            raise DatasheetError(f"the model of {corner} fell back to the {view}; run make extract")
        vco = model.Model(blocks, tank.committed_design(drawn=extracted))
        curves = {band: model.sweep(vco, band, step=model.FINE_STEP) for band in model.BANDS}
        points = {band: [vco.estimate(band, vtune)[0] for vtune in model.TUNING] for band in model.BANDS}
        records[corner] = {"model": vco, "curves": curves, "points": points}
        print(f"datasheet: model at {corner}, " + ", ".join(
            f"{BAND_WORDS[band]} band {curves[band][1][0] / 1e9:.4f} to {curves[band][1][-1] / 1e9:.4f} GHz, "
            f"Kvco {curves[band][3].max() / 1e6:.0f} MHz/V" for band in model.BANDS), flush=True)
    vco = records["tt"]["model"]
    noise = {edge: vco.estimate(*edge, offsets=model.OFFSETS)[1] for edge in EDGES}
    return records, noise


def varactor_loss(record):
    """Model at tt with and without the silicon varactor loss estimate."""
    vco, curves = record["model"], record["curves"]
    kit, design = tank.Kit("tt"), tank.committed_design()

    def resistance(vtune, frequency):
        return tank.varactor_loss(kit, design, vtune, 2 * np.pi * frequency)

    # The feed part of the loss is in the model already
    def extra(band, vtune, frequency):
        return 1 / resistance(vtune, frequency) - 1 / tank.varactor_feed_loss(kit, design, vtune)

    # Compare at single points
    points = []
    for band, vtune in LOSS_POINTS:
        plain, lossy = vco.operating(band, vtune), vco.operating(band, vtune, extra_loss=extra)
        points.append((band, vtune, resistance(vtune, plain.frequency), plain, lossy))
        print(f"datasheet: varactor loss, {BAND_WORDS[band]} band {vtune:.1f} V, {points[-1][2] / 1e3:.2f} kOhm, "
              f"amplitude {plain.amplitude:.3f} to {lossy.amplitude:.3f} V, margin {plain.margin:.2f} to "
              f"{lossy.margin:.2f}", flush=True)

    # Sweep the tuning range with the loss
    bands = {}
    for band in model.BANDS:
        vtunes, frequencies, amplitudes, kvco = curves[band]
        lossy = [vco.operating(band, vtune, extra_loss=extra) for vtune in vtunes]
        least = int(np.argmin([resistance(vtune, frequency) for vtune, frequency in zip(vtunes, frequencies)]))
        bands[band] = {"kvco": kvco.max(), "vtune": vtunes[least], "amplitude": amplitudes[least],
                       "lossy_kvco": np.diff([point.frequency for point in lossy]).max() / model.FINE_STEP,
                       "resistance": resistance(vtunes[least], frequencies[least]),
                       "lossy_amplitude": lossy[least].amplitude}
        print(f"datasheet: varactor loss, {BAND_WORDS[band]} band, least {bands[band]['resistance'] / 1e3:.2f} kOhm "
              f"at {vtunes[least]:.2f} V, amplitude {amplitudes[least]:.3f} to {lossy[least].amplitude:.3f} V, "
              f"Kvco peak {kvco.max() / 1e6:.0f} to {bands[band]['lossy_kvco'] / 1e6:.0f} MHz/V", flush=True)
    return points, bands


# Plots

def plots(found, records, noise):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    PLOTS.mkdir(parents=True, exist_ok=True)

    def save(figure, axes, name, **labels):
        axes.set(**labels)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(PLOTS / name, dpi=100)
        pyplot.close(figure)
        print(f"datasheet: wrote {relative(PLOTS / name)}", flush=True)

    # Tuning curves with the tune bench's points
    figure, axes = pyplot.subplots(figsize=(8, 5))
    for index, corner in enumerate(CORNERS):
        for band in model.BANDS:
            vtunes, frequencies = records[corner]["curves"][band][:2]
            axes.plot(vtunes, frequencies / 1e9, color=f"C{index}", label=None if band else corner)
        points = found["tune"][corner]
        axes.plot(points[:, 1], points[:, 2], "o", color=f"C{index}", markersize=3.5, markerfacecolor="none")
    for edge in (2.25, 2.65):
        axes.axhline(edge, color="0.5", linestyle="--", linewidth=0.8, label=None if edge > 2.5 else "2.25, 2.65 GHz")
    save(figure, axes, "tuning.png", xlabel="vtune (V)", ylabel="frequency (GHz)",
         title="Model at 10 mV steps (lines), tune bench on the extracted core (circles)")

    # Kvco and amplitude against tuning, with the tune bench's points
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(8, 6.5), sharex=True)
    for index, corner in enumerate(CORNERS):
        points = found["tune"][corner]
        for band in model.BANDS:
            vtunes, frequencies, amplitudes, kvco = records[corner]["curves"][band]
            style = {"color": f"C{index}", "linestyle": "-" if band else "--"}
            upper.plot(0.5 * (vtunes[1:] + vtunes[:-1]), kvco / 1e6, **style)
            lower.plot(vtunes, amplitudes, label=corner if band == 0 else None, **style)
            chosen = points[points[:, 0] == band]
            slopes = np.diff(chosen[:, 2]) / np.diff(chosen[:, 1]) * 1e3
            upper.plot(0.5 * (chosen[1:, 1] + chosen[:-1, 1]), slopes, "o", color=f"C{index}", markersize=3,
                       markerfacecolor="none")
            lower.plot(chosen[:, 1], chosen[:, 3], "o", color=f"C{index}", markersize=3, markerfacecolor="none")
    upper.axhline(600, color="0.5", linestyle="--", linewidth=0.8)
    upper.set(ylabel="Kvco (MHz/V)", title="Model at 10 mV steps (lines: high band solid, low band dashed), "
              "tune bench (circles)")
    lower.set(xlabel="vtune (V)", ylabel="tank amplitude (V)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    lower.legend(fontsize=8, ncol=5)
    figure.tight_layout()
    figure.savefig(PLOTS / "kvco_amplitude.png", dpi=100)
    pyplot.close(figure)
    print(f"datasheet: wrote {relative(PLOTS / 'kvco_amplitude.png')}", flush=True)

    # Start-up at tt
    wave = found["startup"]
    edge = measure.rising_edge(wave["time"], wave["en"], wave["en"][-1] / 2)
    if edge is None:
        raise DatasheetError("the start-up run at tt has no enable edge")
    figure, axes = pyplot.subplots(figsize=(8, 5))
    axes.plot(wave["time"] * 1e9, wave["outp"] - wave["outn"], linewidth=0.5, label="outp - outn")
    axes.plot(wave["time"] * 1e9, wave["en"], color="0.3", label="en")
    axes.axvline(edge * 1e9, color="C3", linestyle="--", linewidth=0.8, label=f"enable edge, {edge * 1e9:.1f} ns")
    save(figure, axes, "startup.png", xlabel="time (ns)", ylabel="voltage (V)",
         title="Start-up at tt, low band, vtune 0.4 V (startup bench, extracted core)")

    # Phase noise at the band edges
    figure, axes = pyplot.subplots(figsize=(8, 5))
    for band, vtune in EDGES:
        axes.semilogx(model.OFFSETS, noise[(band, vtune)], label=f"{BAND_WORDS[band]} band, vtune {vtune:.1f} V")
    axes.plot([model.OFFSET], [-110], "kx", label="stretch limit at 1 MHz")
    save(figure, axes, "phase_noise.png", xlabel="offset (Hz)", ylabel="phase noise (dBc/Hz)",
         title="Model estimate of the phase noise at tt")


# Document

def fmt(value, digits=4):
    return f"{value:.{digits}g}"


def span(values, digits=4):
    return f"{fmt(min(values), digits)} to {fmt(max(values), digits)}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]) + "\n"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def ports(bias):
    match = re.search(r"^\.subckt devtank_vco (.*)$", need(ROOT / "circuits" / "devtank_vco.spice"), re.M)
    if not match or tuple(match.group(1).split()) != PORTS:
        raise DatasheetError(f"circuits/devtank_vco.spice: the pins of devtank_vco are not {' '.join(PORTS)}")
    functions = {
        "vdd": ("supply", "Positive supply. The inductor centre tap is tied to vdd inside the IP."),
        "vss": ("supply", "Ground and substrate."),
        "en": ("input", "1.8 V CMOS. High enables the tail and the buffer. While en is low the bias mirror, the "
                        "filtered vbn, vvar and vmid stay on, and the supply draws "
                        f"{span([bias[corner]['off_supply_ua'] / 1e3 for corner in CORNERS], 3)} mA over the corners "
                        f"({fmt(bias['tt']['off_supply_ua'] / 1e3, 3)} mA at tt, bias bench)."),
        "band": ("input", "1.8 V CMOS. Low selects the low band, high the high band."),
        "vtune": ("input", "Tuning voltage from the loop filter. An 18 pF MIM bypass (ten 30 um plates) ties it "
                           "to vss inside the core."),
        "iref": ("input", "Reference current of 20 uA, sunk by the bias block. Turn it on with en low for at least 10 us "
                          "before en rises, so that the tail's bias filter settles while it is bypassed."),
        "outp": ("output", "Buffered clock to the divider. It drives 150 fF, the divider input included."),
        "outn": ("output", "Complement of outp, with the same load.")}
    return table(["Port", "Direction", "Function"], [[f"`{pin}`", *functions[pin]] for pin in PORTS])


def document(found, records, noise, loss, made):
    devtank, core, tune, bench, bias = (found[key] for key in ("devtank", "vco_core", "tune", "model", "bias"))
    values = devtank["values"]
    about = {spec["name"]: spec["about"] for spec in devtank["specs"]}

    def worst(row, unit):
        entry = devtank["status"][about[row]]
        return f"{fmt(number(entry['Worst'], row))}{'' if unit == '%' else ' '}{unit} ({entry['Where']})"

    # Specification rows
    rows = []
    for name in CONFIGURATIONS:
        for spec in found[name]["specs"]:
            entry = found[name]["status"][spec["about"]]
            kind = SOURCES.get(name, SOURCES.get(spec["figure"], SOURCES["bench"]))
            if spec["name"] in found[name]["pending"]:
                rows.append([f"{spec['about']} (`{spec['name']}`)", limit_text(spec), spec.get("unit", ""),
                             "not measured", "", "", "", name, f"pending: {found[name]['pending'][spec['name']]}"])
                continue
            least, greatest, most = (fmt(number(entry[key], spec["name"])) for key in ("Least", "Greatest", "Worst"))
            status = entry["Status"].replace(" (stretch)", "").split(" on the ")[0]
            rows.append([f"{spec['about']}{' (stretch)' if spec.get('stretch') else ''} (`{spec['name']}`)",
                         limit_text(spec), spec.get("unit", ""), f"{most} ({entry['Where']})", least, greatest, kind, name,
                         status])

    # Supply and output
    supply = []
    for corner in CORNERS:
        points = tune[corner]
        low, high = np.argmin(points[:, 4]), np.argmax(points[:, 4])
        common = [bench[corner][f"tran_out_cm_{model.label(*point)}_v"] for point in COMPARED]
        supply.append([corner, span(points[points[:, 0] == 0, 5]), span(points[points[:, 0] == 1, 5]),
                       f"{points[low, 4]:.3f} at {points[low, 2]:.3f}",
                       f"{points[high, 4]:.3f} at {points[high, 2]:.3f}", span(common, 3)])
    swing = [[BAND_WORDS[int(row[0])], f"{row[1]:.1f}", f"{row[2]:.3f}", f"{row[3]:.3f}", f"{row[4]:.3f}"]
             for row in tune["tt"] if round(row[1] * 10) % 3 == 1]
    off = [[corner, *(fmt(bias[corner][name], 3) for name in ("off_supply_ua", "off_tail_ua", "off_buffer_ua",
                                                              "open_supply_ua"))] for corner in CORNERS]
    mirror = sum(MIRROR.values())

    # Model per corner and band
    per_band, ratios, noisiest = [], [], []
    for corner in CORNERS:
        for band in model.BANDS:
            vtunes, frequencies, amplitudes, kvco = records[corner]["curves"][band]
            points = records[corner]["points"][band]
            coarse = np.diff(frequencies[::10]).max() / 0.1
            measured = tune[corner][tune[corner][:, 0] == band]
            ratios.append(kvco.max() / coarse)
            loudest = max(points, key=lambda point: point.phase_noise)
            noisiest.append((loudest.phase_noise, corner, band))
            per_band.append([corner, BAND_WORDS[band], f"{frequencies[0] / 1e9:.3f} to {frequencies[-1] / 1e9:.3f}",
                             f"{kvco.max() / 1e6:.0f}", f"{coarse / 1e6:.0f}",
                             f"{np.nanmax(np.diff(measured[:, 2])) / 0.1 * 1e3:.0f}", span(amplitudes, 3),
                             span([point.margin for point in points], 3), span([point.quality for point in points], 3),
                             span([point.noise_factor for point in points], 3),
                             f"{loudest.phase_noise:.1f} at {loudest.vtune:.1f} V"])
    spot = []
    for corner in CORNERS:
        for band, vtune in COMPARED:
            figure = {kind: bench[corner][f"{kind}_{model.label(band, vtune)}_{unit}"] for kind, unit in BENCH_KINDS}
            spot.append([corner, BAND_WORDS[band], f"{vtune:.1f}", f"{figure['model_f']:.4f}",
                         f"{figure['tran_f']:.4f}", f"{(figure['model_f'] - figure['tran_f']) * 1e3:+.1f}",
                         f"{figure['model_amp']:.3f}", f"{figure['tran_amp']:.3f}",
                         f"{(figure['model_amp'] / figure['tran_amp'] - 1) * 100:+.1f}"])

    # Varactor loss at tt
    points, bands = loss
    loss_rows = [[BAND_WORDS[band], f"{vtune:.1f}", f"{resistance / 1e3:.2f}", f"{plain.amplitude:.3f}",
                  f"{lossy.amplitude:.3f}", f"{(lossy.amplitude / plain.amplitude - 1) * 100:+.1f}",
                  f"{plain.margin:.2f}", f"{lossy.margin:.2f}"] for band, vtune, resistance, plain, lossy in points]
    drops = {vtune: [(1 - lossy.amplitude / plain.amplitude) * 100 for _, at, _, plain, lossy in points if at == vtune]
             for vtune in (0.4, 0.8)}
    resistances = [resistance / 1e3 for _, vtune, resistance, _, _ in points if vtune == 0.8]
    kvco_loss = " and ".join(f"from {bands[band]['kvco'] / 1e6:.0f} to {bands[band]['lossy_kvco'] / 1e6:.0f} MHz/V "
                             f"in the {BAND_WORDS[band]} band" for band in model.BANDS)
    least = " ".join(f"In the {BAND_WORDS[band]} band the loss is least at {bands[band]['vtune']:.2f} V "
                     f"({bands[band]['resistance'] / 1e3:.2f} kOhm), where the amplitude falls from "
                     f"{bands[band]['amplitude']:.3f} V to {bands[band]['lossy_amplitude']:.3f} V." for band in model.BANDS)
    # Band search margins on the model's curves and on the tune bench's transistors
    search, weight = found["search"], found["search"]["a_used"]
    weight_rtl = rtl_weight()
    if abs(weight - weight_rtl / 128) > 1e-4:
        raise DatasheetError(f"the search bench used a = {weight}, the RTL sets {weight_rtl}/128")
    change = found["band_change"]
    change_rows = [[corner, fmt(change[corner]["band_change_up_pct"], 3), fmt(change[corner]["band_change_up_amp_v"], 3),
                    fmt(change[corner]["band_change_down_pct"], 3), fmt(change[corner]["band_change_down_amp_v"], 3)]
                   for corner in CORNERS]
    dip = min((change[corner][f"band_change_{way}_amp_v"], corner, way) for corner in CORNERS for way in ("up", "down"))
    decision = []
    for corner in CORNERS:
        by_band = {band: tune[corner][tune[corner][:, 0] == band] for band in model.BANDS}
        curve = search_bench.Curve(corner, by_band[0][:, 1], by_band[0][:, 2] * 1e3, by_band[1][:, 2] * 1e3)
        transistors = search_bench.decision_margin(curve, weight)
        count_low, count_high = found["search_counts"][corner]
        decision.append([corner, count_low, count_high, count_high - count_low, f"{search[f'a_mid_{corner}']:.3f}",
                         f"{search[f'margin_{corner}_mhz']:.1f}", f"{transistors:.1f}"])
    noise_rows = [[corner, f"{BAND_WORDS[int(bench[corner]['pn_worst_band'])]}, {bench[corner]['pn_worst_vtune_v']:.1f} V",
                   f"{bench[corner]['pn_1mhz_dbc']:.1f}", f"{bench[corner]['pn_worst_tank_dbc']:.1f}",
                   f"{bench[corner]['pn_worst_gate_dbc']:.1f}", f"{bench[corner]['pn_worst_push_dbc']:.1f}",
                   f"{abs(bench[corner]['pn_worst_kpush_mhz_ma']):.1f}", f"{abs(bench[corner]['kpush_max_mhz_ma']):.1f}",
                   f"{abs(bench[corner]['kpush_model_max_mhz_ma']):.1f}", f"{bench[corner]['tail_noise_low_1mhz_pa']:.1f}",
                   f"{bench[corner]['tail_noise_high_1mhz_pa']:.1f}"] for corner in CORNERS]
    source_rows = [[f"`{name}`", value, share, label] for name, value, _, share, label in
                   ([entry[0], entry[1], entry[2], entry[3].split(None, 1)[0],
                     entry[3].split(None, 1)[1] if len(entry[3].split(None, 1)) > 1 else ""]
                    for entry in found["tail_sources"])]
    nqs = found["nqs"]
    nqs_rows = []
    for corner in NQS_CORNERS:
        for word in ("low", "high"):
            for vtune in NQS_TUNES:
                key = f"{corner}_{word}_v{round(vtune * 100):03d}"
                nqs_rows.append([corner, word, f"{vtune:.1f}", f"{nqs[key + '_nqs_amp_qs_v']:.3f}",
                                 f"{nqs[key + '_nqs_amp_v']:.3f}", f"{nqs[key + '_nqs_amp_change_pct']:+.1f}",
                                 f"{nqs[key + '_split_amp_change_pct']:+.1f}", f"{nqs[key + '_nqs_f_change_mhz']:+.0f}"])
    nqs_kvco = {(corner, word): max(nqs[f"{corner}_{word}_v{low}_v{high}_kvco_nqs_mhz_v"]
                                    for low, high in (("070", "080"), ("080", "090")))
                for corner in NQS_CORNERS for word in ("low", "high")}
    nqs_plain = {(corner, word): max(nqs[f"{corner}_{word}_v{low}_v{high}_kvco_qs_mhz_v"]
                                     for low, high in (("070", "080"), ("080", "090")))
                 for corner in NQS_CORNERS for word in ("low", "high")}
    mid = [nqs[f"{corner}_{word}_v{tune}_nqs_amp_change_pct"] for corner in NQS_CORNERS for word in ("low", "high")
           for tune in ("070", "080", "090")]
    split_mid = [nqs[f"{corner}_{word}_v{tune}_split_amp_change_pct"] for corner in NQS_CORNERS
                 for word in ("low", "high") for tune in ("070", "080", "090")]
    tops = [nqs[f"{corner}_{word}_v160_nqs_f_change_mhz"] for corner in NQS_CORNERS for word in ("low", "high")]
    shrink = [nqs[f"{corner}_l025_{word}_range_trimmed_change_pct"] for corner in NQS_CORNERS for word in ("low", "high")]
    cosim = found["cosim"]
    cosim_rows = [[corner, f"{cosim[corner]['measure_band']:.0f}", f"{cosim[corner]['select_band']:.0f}",
                   f"{cosim[corner]['count_low']:.0f}", f"{cosim[corner]['count_low_difference']:+.2f}",
                   f"{cosim[corner]['count_high']:.0f}", f"{cosim[corner]['count_high_difference']:+.2f}",
                   f"{cosim[corner]['failures']:.0f}"] for corner in CORNERS]
    cycles = {name: {cosim[corner][name] for corner in CORNERS} for name in ("measure_cycles", "select_cycles")}
    if any(len(values) != 1 for values in cycles.values()):
        raise DatasheetError(f"the cosim runs' search times differ between corners: {cycles}")
    cycles = {name: int(values.pop()) for name, values in cycles.items()}
    overhead = cycles["measure_cycles"] - 2 * (64 + 4)
    measure_default = 2 * (512 + 64) + overhead
    flow = found["flow"]
    flow_rows = [[corner, fmt(flow[f"setup_{corner}_ns"], 3), fmt(flow[f"hold_{corner}_ns"], 3),
                  fmt(flow[f"gray_slack_{corner}_ns"], 3)] for corner in ("slow", "fast")]
    pending_parts = [f"{key} ({reason.strip()})" for key, _, reason in
                     (line.strip().partition(" ") for line in need(ROOT / "signoff" / "pending").splitlines())
                     if key]

    corners = devtank["corners"]
    corner_text = ", ".join(f"{entry['name']} ({entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C, "
                            f"{entry.get('res', 'typical')} R and C)" for entry in corners)
    vdd, temp = [entry["vdd"] for entry in corners], [entry["temp"] for entry in corners]
    return f"""# devtank datasheet

This file is generated by `make datasheet`, which runs `python -m devtank.datasheet`, from the last sign-off run and the model. Do not edit it by hand. Rerun the command after a sign-off run instead.

devtank is a 2.4 GHz LC voltage-controlled oscillator on SKY130 for the synthesizer of a wireless microcontroller. An NMOS cross-coupled pair drives a differential tank of a 6.0 nH inductor, a pair of inversion-mode nfet_01v8 varactors coupled to the tank through MIM capacitors, and a fixed differential MIM capacitor. The band pin connects one more MIM capacitor across the tank through an nfet switch, and the two bands together cover 2.25 to 2.65 GHz at every corner. A cascoded NMOS tail carries 2.2 mA in the high band and 2.6 mA in the low band. The bias block derives every bias from the 20 uA reference and turns the tail and the buffer off while en is low. Two nfet source followers drive the divider input.

Only the core (pair, varactors, band switch, fixed capacitance and tail) is drawn, as shown below. The inductor lies outside the drawn core as a lumped model (circuits/inductor.spice, Q of 10 at 2.4 GHz), and the bias block and the buffer are schematics.

![vco_core layout](layout.png)

## Ports

{ports(bias)}
## Operating range

You can run devtank from {min(vdd):g} to {max(vdd):g} V of supply and from {min(temp):g} to {max(temp):g} C, with vtune from {model.TUNING[0]:g} to {model.TUNING[-1]:g} V and 20 uA into iref. The sign-off corners are {corner_text}.

## Sign-off runs

| Run | Command | Report time | Verdict |
|---|---|---|---|
| devtank | `{devtank['command']}` | {devtank['time']} | {devtank['verdict']} |
| vco_core | `{core['command']}` | {core['time']} | {core['verdict']} |
| model | `make datasheet` | {made} | none |

The report time is the modification time of build/signoff/NAME/report.json. The model run is the one that wrote this file.

## Specification

The tune, startup, bias and spectrum benches simulate the whole VCO with vco_core taken from its extraction (build/layout/vco_core_merged.spice) and with the bias block, the buffer and the inductor as schematics. The source column calls this "whole VCO, extracted core". The model_amplitude row compares the model with a transient of that same circuit, and the phase noise is a model estimate from .noise device noise. The vco_core run simulates the extracted layout alone, from Magic's own netlist, which counts each MIM's plate overlap a second time beside the device. Its core bench therefore reads the top of the high band 27.3 MHz lower than the same bench on the corrected netlist at ss_hot (2.6707 against 2.6980 GHz, design notes), so its row core_band_top is conservative. The devtank benches take the corrected netlist, in which only the vtune bypass keeps that overlap (pending row vtune_bypass_plates). The sign-off's table reads "met on the schematic" for the devtank rows, but the core in those benches is the extraction, so the sources are given here instead. Stretch rows are goals beyond the specification.

{table(["Row", "Limit", "Unit", "Worst (corner)", "Least", "Greatest", "Source", "Run", "Status"], rows)}
The phase-noise figure is the model's estimate at 1 MHz, the sum of three terms at each of the 26 tuning points: Leeson's tank noise, the frequency modulation by the varactor gates' bias noise, and the frequency pushing by the tail current's noise, (Kpush in)^2 / (2 fm^2). Kpush comes from the whole VCO at each point with the tail current alone stepped by 1% each way (model bench, push deck), and in from .noise at the operating point with the tail current as the output. The table gives the terms at each corner's worst point, the largest Kpush of the transistors and of the model's own equations, and the tail current's noise at 1 MHz in each band (devtank run, model bench). The model's equations read Kpush about a quarter low, because they carry only the varactor's large-signal capacitance, so the estimate takes the transistors' figure.

{table(["Corner", "Worst point", "Total (dBc/Hz)", "Tank", "Gate feed", "Pushing", "Kpush there (MHz/mA)", "Kpush, largest (MHz/mA)", "Kpush, model's equations, largest (MHz/mA)", "Tail noise, low band (pA/rtHz)", "Tail noise, high band (pA/rtHz)"], noise_rows)}
The largest sources of the tail current's noise at 1 MHz at tt in the high band are below (model bench, .noise at the operating point). The legs' own flicker noise leads, because the filter on vbn takes the mirror's noise down about 200 times at 1 MHz and the degeneration divides every gate-borne term by about 2.3.

{table(["Instance", "Noise (pA/rtHz)", "Share of the power", "Device"], source_rows)}

The pending list (signoff/pending) holds {len(pending_parts)} {'entry' if len(pending_parts) == 1 else 'entries'} with {'its reason' if len(pending_parts) == 1 else 'their reasons'}: {'; '.join(pending_parts) if pending_parts else 'none'}.

## Operation

The supply current and the output amplitude below come from the tune bench at its 26 points, and the output common mode from the model bench's transient at its six points (both on the whole VCO with the extracted core, devtank run). The supply current is limited to 5.2 mA at tt, and the differential output amplitude must be at least 0.2 V at every corner. The common mode has no limit.

{table(["Corner", "Supply, low band (mA)", "Supply, high band (mA)", "Output amplitude, least (V at GHz)", "Output amplitude, greatest (V at GHz)", "Output common mode (V)"], supply)}
The table below gives the amplitude against frequency at tt. Amplitudes are differential peak values, across tp and tn for the tank and across outp and outn for the output.

{table(["Band", "vtune (V)", "Frequency (GHz)", "Tank (V)", "Output (V)"], swing)}
When en rises, the tail reaches 90% of its current within {fmt(values['tail_enable']['tt'], 3)} ns at tt and {worst('tail_enable', 'ns')} at worst, against a 3 ns limit. The buffered output reaches 90% of its final amplitude {fmt(values['startup_time']['tt'], 3)} ns after the enable edge at tt and {worst('startup_time', 'ns')} at worst, against 50 ns.

![start-up at tt](plots/startup.png)

Driven from a 1 kOhm source, vtune ripples by at most {worst('vtune_ripple', 'mV')} peak to peak, against a 10 mV limit. The largest Kvco between tuning points 0.1 V apart is {worst('kvco', 'MHz/V')}, against 600 MHz/V.

After a change of the band pin, the frequency is within {worst('band_change_settling', '%')} of its settled value 50 ns after the band edge, against a 1% limit, the worse of the two directions at 1.0 V. The table gives both directions and the least differential tank amplitude through each change (tune bench, devtank run). Each change passes the band switch through its lossy half-on state, so the tank dips briefly. A frequency search must therefore wait at least 50 ns after each band change.\n\n{table(['Corner', 'Low to high, error at 50 ns (%)', 'Low to high, least tank (V)', 'High to low, error at 50 ns (%)', 'High to low, least tank (V)'], change_rows)}\nThe tank's least amplitude through a change is {dip[0]:.3f} V ({dip[1]}, {'low to high' if dip[2] == 'up' else 'high to low'}), above the 0.5 V that the tank amplitude row sets for the settled tank.\n\nThe varactor gates float on their 2.4 MOhm feeds with about 8 pF, a time constant near 20 us. After the enable edge or a band change their rectified offset decays over about 100 us, and until then the frequency can differ from its settled value by up to 6.6 MHz (ff_cold, high band, 0.9 V). That figure comes from the study in the architecture document (Notes for the band search), which no sign-off row repeats. A frequency search must wait about 100 us after enable or a band change before it counts, or allow up to 6.6 MHz of error.

## Band search

band_search (logic/band_search/, SystemVerilog for sky130_fd_sc_hd) picks the band for the synthesizer. A measuring search counts fdiv, the VCO divided by 32, over a window of 512 cycles of the 32 MHz reference (16 us, 2 MHz a count) in the low band and then in the high band, with vtune at 1.0 V, and waits 64 cycles (2 us) after each band change before it opens a window. It takes about 36 us, keeps both counts and selects the low band when target <= fL + {weight:.4f} (fH - fL), with the weight {weight_rtl}/128 set in the RTL. A selection decides from the held counts on the second clk edge after start, so the synthesizer runs one measuring search after power-up and a selection for each channel.

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk` | input | 1 | Reference clock, 32 MHz. Every output is registered on it. |
| `rst_n` | input | 1 | Asynchronous reset, active low, released synchronously. Every output resets to 0. |
| `fdiv` | input | 1 | The VCO divided by 32 by the synthesizer's prescaler, asynchronous to clk. It may stop at any time. |
| `start` | input | 1 | One-cycle pulse that starts a search. A pulse while busy is ignored. |
| `measure` | input | 1 | Sampled with start. High measures both bands and selects, low selects from the held counts. |
| `target` | input | 12 | Wanted count, f x 512 / (32 x 32 MHz), 1125 to 1325 for 2.25 to 2.65 GHz. Sampled with start. |
| `band` | output | 1 | To the VCO's band pin. It holds its value outside a search. |
| `busy` | output | 1 | High from the cycle after start until done. |
| `done` | output | 1 | One-cycle pulse at the end of a search. |
| `error` | output | 1 | Set with done when the target is out of range, a count is outside 1000 to 1500, the high count minus the low count is outside 105 to 150, fdiv paused for two clk cycles (62.5 ns) or more during a window, or a selection finds no valid held counts. band then returns to its value from before the search. |
| `count_low`, `count_high` | output | 12 | The counts of the last measuring search. |

From at least 100 us before a measuring start until done, you must hold en high, iref on, the prescaler at exactly 32 with its modulator stopped, and vtune at 1.0 V with the loop open. iref must also have been on with en low for at least 10 us before en rose, because the tail's bias filter is bypassed only while en is low. Otherwise allow 250 us after iref appears before a measuring start. The logic cannot tell a prescaler ratio of 31 or 33 from a corner shift, because the counts at 1.0 V spread by several percent over the corners.

A shorter gap of fdiv, or a stop for good in the last three clk cycles of the high window, can end with a normal choice, because the synchronizer lags and consecutive samples still differ. fdiv gives at most three edges a clk cycle, and the stall watch needs one in every watched cycle, so such a gap takes at most 4 counts off a window, and such a stop at most 2 (the search bench's case 80 ns before the end read 2 counts fewer at tt). The threshold then falls by at most 5.7 MHz (4 counts of the low window) or 2.3 MHz (4 counts of the high window), inside the margin that the table below leaves beyond the error budget.

The search bench (devtank run) builds the model at the five corners on the extracted core and runs the logic in Icarus around each corner's tuning curves. It made {fmt(search['checks'], 6)} checks with {fmt(search['failures'], 3)} failures, and the reset test found {fmt(search['reset_unknown'], 3)} unknown output bits. The table gives the counts at 1.0 V that the bench measured, the weight that puts the threshold in the middle of the bands' overlap, and the distance of the threshold from the nearer edge of the overlap, on the model's curves (search bench) and on the tune bench's transistor points (devtank run). The error budget at the threshold is about 28 MHz (count resolution, the varactor gates' offset and the filtered vbn's step after a band change, and the drift of a band edge over temperature after the measurement), and the row search_margin holds the model's margin at 28 MHz or more.

{table(["Corner", "Low count", "High count", "Step (counts)", "Centred weight", "Margin, model (MHz)", "Margin, transistors (MHz)"], decision)}
### On the transistors

The cosim bench (devtank run) runs the whole VCO as the tune bench does (extracted core, bias, buffer, inductor, 150 fF on each output and 1 kOhm sources) with band_search compiled by Icarus and run inside ngspice through d_cosim, at W = 64 (16 MHz a count) and a 4-cycle settle. A divide-by-32 of outp - outn on the bench side stands in for the prescaler, and band reaches its pin with a 100 ps edge through 1 kOhm. A measuring search with a 2.26 GHz target (141), which only the low band holds, is followed by a selection with a 2.64 GHz target (165), which only the high band holds. A corner fails when band is wrong after either search, error is set, done is missing, or a count differs by more than one from the run's own count over the same window (the edges of outp - outn between the clk edges that open and close it, divided by 32).

{table(["Corner", "Band after measuring", "Band after selection", "Low count", "Low count minus run", "High count", "High count minus run", "Failures"], cosim_rows)}
The measuring search took {cycles['measure_cycles']} clk cycles from the start edge to done at W = 64 and SETTLE = 4, which is 2 (W + SETTLE) + {overhead}. At the default W = 512 and SETTLE = 64 that is {measure_default} cycles, {measure_default * 31.25e-3:.1f} us at 32 MHz. A selection took {cycles['select_cycles']} {'cycle' if cycles['select_cycles'] == 1 else 'cycles'} ({cycles['select_cycles'] * 31.25:.1f} ns).

### Place and route

The flow bench (devtank run) takes band_search with its default parameters through the kit's stock OpenROAD flow (platform sky130hd), which repairs timing at the slow (sky130_fd_sc_hd__ss_100C_1v60) and the fast (sky130_fd_sc_hd__ff_n40C_1v95) Liberty corner. The constraints set clk to 31.25 ns and fdiv to 11 ns (the VCO at 2.9 GHz), a derate of 0.95 on early and 1.05 on late paths, and input and output delays on clk. The Gray bus from the counter to the synchronizer's first stage is bounded to one fdiv period, and every other path between the clocks is false. After the flow, the routed design is timed with its parasitics at each Liberty corner alone.

{table(["Liberty corner", "Setup slack (ns)", "Hold slack (ns)", "Gray bus slack (ns)"], flow_rows)}
The block takes {fmt(flow['area_um2'], 4)} um2 of standard cells ({flow['cells']:.0f} cells without fill and tap cells). Detailed routing leaves {flow['routing_violations']:.0f} violations and the antenna check {flow['antenna_nets']:.0f} nets, {flow['violations']:.0f} violations in all. The reset test of the logic bench, run in Icarus on the flow's final netlist with the kit's cell models, found {flow['reset_unknown']:.0f} unknown output bits. The flow took {flow['flow_time_s'] / 60:.0f} minutes on 2 cores.

## Enable low and open reference

The bias bench (whole VCO, extracted core, devtank run) gives the currents with en low, and with en high and the iref pin open. Only the tail and buffer currents with en low have limits, 1 uA each.

{table(["Corner", "Supply, en low (uA)", "Tail, en low (uA)", "Buffer, en low (uA)", "Supply, en high and iref open (uA)"], off)}
The supply current with en low is {fmt(bias['tt']['off_supply_ua'] / 1e3, 2)} mA at tt, and it is not leakage. The bias block keeps its branches on ({', '.join(f'{current} uA in the {name}' for name, current in MIRROR.items())}, {mirror} uA by design), with the tail branch still running into its diode, so that vbn stays biased behind its noise filter, and the vmid divider stays on. The enable edge then only switches the tail's cascode gates, so the tail reaches 90% within 3 ns, and vbn, vvar and vmid do not have to settle again. The vbn filter settles about 150 to 200 us after the reference current appears (schematic runs outside CI). An operating-point run of the bias block alone at tt (ngspice, outside CI) gives 117 uA in the vmid divider and 20 uA in the reference, which the bench's iref source draws from vdd. With the iref pin open, behind the bench's 10 MOhm source resistor, the mirror runs at under 1% of its current, the tail and the buffer are nearly off, and the supply current falls to {fmt(bias['tt']['open_supply_ua'], 3)} uA at tt, nearly all of it the vmid divider. vvar then falls to about 1.0 V (same operating-point run), so after the reference returns the varactor gates need their 100 us to settle again.

## Model records

Every figure in this section is a model figure, except that the phase noise takes Kpush from the whole VCO (push deck). The model run of this file made them from block simulations of the extracted core at each corner, except the spot checks, which come from the model bench of the devtank run. Three of them are tied to rows of the specification: the tune bench's Kvco at 0.1 V steps (at most 600 MHz/V, row kvco), the phase noise at 1 MHz (at most -110 dBc/Hz, stretch row phase_noise) and the spot checks' amplitude difference (at most 15% at tt, row model_amplitude). The others have no limit.

![model tuning curves](plots/tuning.png)

{table(["Corner", "Band", "Frequency (GHz)", "Kvco peak, 10 mV (MHz/V)", "Kvco peak, 0.1 V (MHz/V)", "Tune bench Kvco, 0.1 V (MHz/V)", "Amplitude (V)", "Start-up margin", "Loaded Q", "Noise factor", "Phase noise at 1 MHz, worst (dBc/Hz)"], per_band)}
Frequency, Kvco and amplitude come from the sweep at 10 mV steps. The start-up margin (the pair's small-signal conductance over the tank loss), the loaded Q, the noise factor and the phase noise come from the 0.1 V points. The model's Kvco peak at 10 mV steps is at most {(max(ratios) - 1) * 100:.1f}% above its own figure at 0.1 V steps. The worst phase noise at 1 MHz is {max(noisiest)[0]:.1f} dBc/Hz ({max(noisiest)[1]}, {BAND_WORDS[max(noisiest)[2]]} band). The estimate adds the frequency modulation by the noise of the varactor gates' bias to Leeson's tank noise. Below a few hundred kHz that modulation dominates, because the gates follow the low-frequency noise of their bias, which rises toward low offsets, so the close-in estimate climbs by about 30 dB a decade. The synthesizer's loop suppresses this part inside its bandwidth. The estimate adds the frequency pushing by the tail current's noise with the transistors' Kpush (see Specification). It leaves out the upconversion of flicker noise through the tank, the tail's noise at twice the carrier and the cyclostationary weighting of the pair's noise.

![model Kvco and amplitude](plots/kvco_amplitude.png)

![model phase noise at tt](plots/phase_noise.png)

The spot checks compare the model with the transistors of the whole VCO at the model bench's six points of each corner. Each difference is the model's, against the transistors.

{table(["Corner", "Band", "vtune (V)", "Model (GHz)", "Transistors (GHz)", "Difference (MHz)", "Model amplitude (V)", "Transistor amplitude (V)", "Difference (%)"], spot)}
## Silicon varactor loss

The kit's nfet_01v8 model has rgatemod = 0 and trnqsmod = 0, so no simulation above shows the varactor's channel and gate resistance. devtank/tank.py estimates that loss as a parallel resistance across the tank, and the model carries it as an extra conductance beside the gate feeds, which it holds already. The figures below are model figures at tt from the model run of this file, and they have no limit.

{table(["Band", "vtune (V)", "Varactor loss (kOhm)", "Amplitude without (V)", "Amplitude with (V)", "Change (%)", "Start-up margin without", "Start-up margin with"], loss_rows)}
At 0.4 V the estimate lowers the amplitude by {min(drops[0.4]):.1f} to {max(drops[0.4]):.1f}%, and the start-up margin falls by the same ratio as the conductance grows. At mid-tuning the estimate is taken at the mean gate bias, where the channel is barely inverted. At 0.8 V the loss drops to {span(resistances, 3)} kOhm and the amplitude falls by {min(drops[0.8]):.0f} to {max(drops[0.8]):.0f}%, close to half. {least} The peak Kvco at 10 mV steps rises {kvco_loss}. The estimate takes the channel's resistance at the mean gate bias and applies it to the whole swing, so it overstates the loss under a large swing, as the study below shows.

### Non-quasi-static runs

The study `make nqs` (devtank/nqs.py, outside the sign-off, last run {found['nqs_time'].strftime('%Y-%m-%d %H:%M UTC')}) reruns the tune bench's points at 0.4, 0.7, 0.8, 0.9 and 1.6 V in both bands at tt and ff_cold, on the whole VCO with the extracted core, with the two varactors' BSIM4 devices switched to trnqsmod = 1 by an alter in the study's deck. Each run reads the switch back from both devices. A second run cuts each varactor finger into three series devices of a third of its length, which puts the channel's distributed resistance into the quasi-static model, and compares them with the same three devices whose ends are all tied to vtune. The table gives the amplitude without and with the switch, and the frequency's rise with it. These figures have no limit.

{table(["Corner", "Band", "vtune (V)", "Amplitude, quasi-static (V)", "Amplitude, trnqsmod = 1 (V)", "Change (%)", "Change, split channel (%)", "Frequency change (MHz)"], nqs_rows)}
From 0.7 to 0.9 V, where the channel is weakly inverted, the non-quasi-static runs take {-max(mid):.0f} to {-min(mid):.0f}% off the tank amplitude, and the split channel {-max(split_mid):.0f} to {-min(split_mid):.0f}%, against the estimate's {min(drops[0.8]):.0f} to {max(drops[0.8]):.0f}% at 0.8 V above. The channel that lags the gate builds less capacitance toward high vtune, so the frequency rises by up to {max(tops):.0f} MHz at 1.6 V and Kvco between 0.1 V points near 0.8 V rises {', '.join(f"from {nqs_plain[key]:.0f} to {nqs_kvco[key]:.0f} MHz/V ({key[0]}, {key[1]} band)" for key in nqs_kvco)}, over the 600 MHz/V row in the high band. BSIM4's non-quasi-static model here is a single relaxation time with the kit's default coefficients, not fitted to measurements of this kit, and the three-device split is coarse, so the runs give the direction and size of the effect, not a silicon prediction. They leave out ss corners, phase noise and the start-up margin with the switch on. The risk for silicon is therefore a Kvco of up to {max(nqs_kvco.values()):.0f} MHz/V near 0.8 V and band tops up to {max(tops):.0f} MHz higher, which the band search's margin, taken from quasi-static curves, does not carry. The channel's time constant scales with the square of its length, and a varactor of L = 0.25 um (about {nqs['tt_l025_width_um']:.0f} um wide for the same capacitance swing) would raise its Q at 0.8 V from {nqs['tt_l050_q_0v8']:.1f} to {nqs['tt_l025_q_0v8']:.1f} (tt) and cut the loss in proportion, at a cost of {-max(shrink):.1f} to {-min(shrink):.1f}% of each band's range after the fixed capacitance is trimmed (design notes).
"""


def main():
    started = time.monotonic()
    try:
        print("datasheet: reading the sign-off runs", flush=True)
        found = gather()
        made = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        records, noise = model_records()
        loss = varactor_loss(records["tt"])
        plots(found, records, noise)
        OUTPUT.write_text(document(found, records, noise, loss, made))
    except (DatasheetError, FileNotFoundError, model.ModelError, model.SimulationError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {relative(OUTPUT)} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
