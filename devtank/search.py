"""Band search logic bench around the VCO model"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from devtank import model, raw, sim
from devtank.corners import ROOT, corners
from devtank.spice import SimulationError, header

RTL = ROOT / "logic" / "band_search"
TESTBENCH = ROOT / "benches" / "search"
TOP = "search_tb"
CURVES = "curves.txt"
COMPILED = "search.vvp"
LOG = "search.log"
WORKERS = 2
VVP_TIMEOUT = 900

# Tuning voltages of the decision (V) and the weight's denominator
BOTTOM, SEARCH, TOP_VOLTAGE = 0.4, 1.0, 1.6
WEIGHT_SCALE = 128

# Lines of the testbench's output
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
SUMMARY = ("failures", "checks", "reset_unknown", "a_num", "window", "settle")
FAILURES_ECHOED = 20


class SearchError(RuntimeError):
    pass


def say(text):
    print(text, flush=True)


@dataclass
class Curve:
    """Both bands' frequencies over the tuning range at one corner (MHz)."""
    corner: str
    vtune: np.ndarray
    low: np.ndarray
    high: np.ndarray

    def at(self, band, vtune):
        index = int(np.argmin(np.abs(self.vtune - vtune)))
        if abs(self.vtune[index] - vtune) > 1e-6:
            raise SearchError(f"{self.corner}: no curve point at {vtune:g} V")
        return float((self.high if band else self.low)[index])


# Tuning curves from the model

def corner_curve(each, models, cells, folder):
    """Block simulations, the model and both bands' sweeps at one corner."""
    blocks = model.simulate_blocks(each.name, each.temp, models, cells, folder)
    vco = model.Model(blocks)
    vtune, low = model.sweep(vco, 0)[:2]
    high = model.sweep(vco, 1)[1]
    return Curve(each.name, vtune, low / 1e6, high / 1e6)


def model_curves(jobs, report=say):
    """Curves of every corner, two corners at a time.

    jobs lists (corner, models, cells, folder) in the order the curves are wanted."""
    found = {}
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(corner_curve, *job): job[0].name for job in jobs}
        for future in as_completed(futures):
            name = futures[future]
            try:
                found[name] = future.result()
            except (SimulationError, model.ModelError, raw.RawError, OSError, ValueError) as error:
                pool.shutdown(cancel_futures=True)
                raise SearchError(f"model at {name}: {error}") from error
            curve = found[name]
            report(f"search: model at {name} done, low band {curve.low[0]:.1f} to {curve.low[-1]:.1f} MHz, "
                   f"high band {curve.high[0]:.1f} to {curve.high[-1]:.1f} MHz")
    return [found[job[0].name] for job in jobs]


# Curves file

def write_curves(path, curves):
    lines = [f"corners {len(curves)}", f"points {len(curves[0].vtune)}"]
    for curve in curves:
        if len(curve.vtune) != len(curves[0].vtune):
            raise SearchError(f"{curve.corner}: {len(curve.vtune)} points, expected {len(curves[0].vtune)}")
        lines.append(f"corner {curve.corner}")
        lines += [f"{v:.2f} {low:.4f} {high:.4f}" for v, low, high in zip(curve.vtune, curve.low, curve.high)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_curves(path):
    lines = iter(Path(path).read_text().split("\n"))

    def fields(expected):
        line = next(lines, None)
        if line is None:
            raise SearchError(f"{path}: ends early")
        found = line.split()
        if len(found) != expected:
            raise SearchError(f"{path}: bad line {line!r}")
        return found

    def count(key):
        found = fields(2)
        if found[0] != key or not found[1].isdigit():
            raise SearchError(f"{path}: expected a {key} line, found {' '.join(found)!r}")
        return int(found[1])

    curves = []
    corners_count, points = count("corners"), count("points")
    for _ in range(corners_count):
        key, name = fields(2)
        if key != "corner":
            raise SearchError(f"{path}: expected a corner line, found {key!r}")
        values = np.array([[float(value) for value in fields(3)] for _ in range(points)])
        curves.append(Curve(name, values[:, 0], values[:, 1], values[:, 2]))
    return curves


# Decision threshold against the overlap

def centred_weight(curve):
    """The weight a that puts the threshold in the middle of [fH(0.4 V), fL(1.6 V)]."""
    middle = (curve.at(1, BOTTOM) + curve.at(0, TOP_VOLTAGE)) / 2
    low, high = curve.at(0, SEARCH), curve.at(1, SEARCH)
    return (middle - low) / (high - low)


def decision_margin(curve, weight):
    """Distance of the threshold from the nearer edge of the overlap (MHz), negative outside it."""
    low, high = curve.at(0, SEARCH), curve.at(1, SEARCH)
    threshold = low + weight * (high - low)
    return min(threshold - curve.at(1, BOTTOM), curve.at(0, TOP_VOLTAGE) - threshold)


# Icarus run

def compile_bench(folder):
    if shutil.which("iverilog") is None:
        raise SearchError("iverilog is not on PATH")
    sources = sorted(RTL.glob("*.sv")) + sorted(TESTBENCH.glob("*.sv"))
    command = ["iverilog", "-g2012", "-s", TOP, "-o", str(folder / COMPILED)] + [str(path) for path in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SearchError(f"iverilog failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    if done.stderr.strip():
        print(done.stderr.rstrip(), flush=True)


def run_bench(folder, report=say):
    """Run vvp in folder, echoing its progress, and return its output."""
    if shutil.which("vvp") is None:
        raise SearchError("vvp is not on PATH")
    lines = []
    echoed = 0
    started = time.monotonic()
    with open(folder / LOG, "w") as log:
        process = subprocess.Popen(["vvp", "-n", COMPILED, f"+curves={CURVES}"], cwd=folder,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        try:
            for line in process.stdout:
                log.write(line)
                lines.append(line.rstrip("\n"))
                if line.startswith("info "):
                    report(f"search: {line[5:].rstrip()}")
                elif line.startswith("FAIL ") and echoed < FAILURES_ECHOED:
                    report(line.rstrip())
                    echoed += 1
                if time.monotonic() - started > VVP_TIMEOUT:
                    raise SearchError(f"vvp ran past {VVP_TIMEOUT} s")
            process.wait(timeout=max(1.0, VVP_TIMEOUT - (time.monotonic() - started)))
        except (SearchError, subprocess.TimeoutExpired) as error:
            process.kill()
            process.wait()
            raise SearchError(f"vvp stopped: {error}") from error
    if process.returncode != 0:
        raise SearchError(f"vvp failed (exit {process.returncode}), log in {folder / LOG}")
    return "\n".join(lines)


def parse_output(text):
    """Figures and failure lines of the testbench's output.

    Every line must be a progress line, a failure line or a known figure, each figure once."""
    figures, failures = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("info "):
            continue
        if line.startswith("FAIL "):
            failures.append(line)
            continue
        found = FIGURE.match(line)
        if not found or found.group(1) not in SUMMARY:
            raise SearchError(f"testbench output line {number} unreadable: {line!r}")
        name = found.group(1)
        if name in figures:
            raise SearchError(f"testbench output line {number}: {name} given twice")
        figures[name] = int(found.group(2))
    missing = [name for name in SUMMARY if name not in figures]
    if missing:
        raise SearchError(f"testbench output lacks {', '.join(missing)}")
    if len(failures) != figures["failures"]:
        raise SearchError(f"testbench output has {len(failures)} failure lines for failures = "
                          f"{figures['failures']}")
    if figures["checks"] <= 0:
        raise SearchError("testbench output reports no checks")
    return figures, failures


# Whole bench

def search(jobs, folder, report=say):
    started = time.monotonic()
    folder.mkdir(parents=True, exist_ok=True)

    # Curves from the model at every corner
    report(f"search: model at {', '.join(job[0].name for job in jobs)}, {WORKERS} at a time, in {folder}")
    curves = model_curves(jobs, report)
    write_curves(folder / CURVES, curves)
    report(f"search: curves written to {folder / CURVES} after {time.monotonic() - started:.0f} s")

    # Testbench in Icarus
    compile_bench(folder)
    report("search: testbench compiled, running vvp")
    simulated = time.monotonic()
    figures, _ = parse_output(run_bench(folder, report))
    report(f"search: vvp done in {time.monotonic() - simulated:.0f} s")

    # Threshold against each corner's overlap
    weight = figures["a_num"] / WEIGHT_SCALE
    centred = {curve.corner: centred_weight(curve) for curve in curves}
    margins = {curve.corner: decision_margin(curve, weight) for curve in curves}
    lowest = min(centred, key=centred.get)
    highest = max(centred, key=centred.get)
    report(f"search: W = {figures['window']}, settle {figures['settle']} cycles, a = "
           f"{figures['a_num']}/{WEIGHT_SCALE} = {weight:.4f}; the overlap's middle needs "
           f"{centred[lowest]:.4f} ({lowest}) to {centred[highest]:.4f} ({highest})")

    print(f"failures = {figures['failures']}")
    print(f"checks = {figures['checks']}")
    print(f"reset_unknown = {figures['reset_unknown']}")
    for curve in curves:
        print(f"margin_{curve.corner}_mhz = {margins[curve.corner]:.2f}")
        print(f"a_mid_{curve.corner} = {centred[curve.corner]:.4f}")
    print(f"margin_min_mhz = {min(margins.values()):.2f}")
    print(f"a_mid_min = {centred[lowest]:.4f}")
    print(f"a_mid_max = {centred[highest]:.4f}")
    print(f"a_used = {weight:.4f}")
    print(f"time_s = {time.monotonic() - started:.1f}")


def signoff_jobs():
    """Models of every corner with the cells that the sign-off gives."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        cells = [os.environ["SIGNOFF_NETLIST"]]
    except KeyError as error:
        raise SearchError(f"the sign-off environment lacks {error}") from error
    return [(each, header(each), cells, folder / each.name) for each in corners()], folder


def development_jobs(folder):
    """Models of every corner with the leaf cells, the core from its extraction."""
    cells = sim.leaves(extracted=True)
    return [(each, header(each), cells, folder / each.name) for each in corners()], folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m devtank.search", description="Run the band search "
                                     "testbench in Icarus around the model's tuning curves at every corner.")
    parser.add_argument("--folder", type=Path, help="run folder outside the sign-off, such as build/search")
    options = parser.parse_args(argv)
    try:
        if options.folder:
            jobs, folder = development_jobs(options.folder.resolve())
        else:
            jobs, folder = signoff_jobs()
        search(jobs, folder)
    except (SearchError, OSError) as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
