"""Whole-VCO simulation at one corner"""

import argparse
import functools
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

from devtank import measure, spice
from devtank.corners import corner

CONFIGURATION = spice.ROOT / "signoff" / "devtank.toml"
SHORT_NAMES = {"ss": "ss_hot", "ff": "ff_hot"}
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
LOOP_START = re.compile(r"^let run = 0$", re.M)
LOOP_END = re.compile(r"^while run < (\d+)$", re.M)


def printed(bench, folder):
    """Figures that a deck echoes as name = value."""
    log = (folder / f"{bench}.log").read_text()
    figures = {name: float(value) for name, value in PRINTED.findall(log)}
    if not figures:
        raise measure.MeasureError(f"{folder}: the deck printed no figure")
    return figures, {}, []


BENCHES = {"tune": measure.tune, "startup": measure.startup, "bias": functools.partial(printed, "bias")}


def leaves(extracted=False):
    """Netlists of the leaf cells, as the sign-off configuration lists them.

    With extracted, a cell that has a layout is taken from the extraction that the sign-off
    simulates (make extract)."""
    cells = tomllib.loads(CONFIGURATION.read_text()).get("cell", [])
    if not cells:
        raise OSError(f"{CONFIGURATION} lists no [[cell]]")
    found = []
    for cell in cells:
        path = spice.ROOT / cell["schematic"]
        if extracted and cell.get("layout"):
            path = spice.ROOT / cell.get("extracted", f"build/extracted/{cell['name']}.spice")
            if not path.exists():
                raise OSError(f"{path} is missing; run make extract first")
        found.append(path)
    return found


def deck(each, bench="tune", extracted=False):
    """A bench with the corner's models and the leaf cells.

    The leaf cells come ahead of the deck's own includes, because ngspice keeps the first
    definition of a subcircuit."""
    title, body = (spice.ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    includes = "".join(f".include {leaf}\n" for leaf in leaves(extracted))
    return f"{title}\n{spice.header(each)}{includes}{body}"


def split_runs(text, workers):
    """The tune deck once for each worker, each running its own share of the deck's runs."""
    starts, ends = LOOP_START.findall(text), LOOP_END.findall(text)
    if len(starts) != 1 or len(ends) != 1:
        raise ValueError("the deck has no single 'let run = 0' and 'while run < N' loop to split")
    count = int(ends[0])
    workers = max(1, min(workers, count))
    bounds = [round(count * index / workers) for index in range(workers + 1)]
    return [LOOP_END.sub(f"while run < {stop}", LOOP_START.sub(f"let run = {start}", text))
            for start, stop in zip(bounds, bounds[1:])]


def run_bench(text, folder, bench, workers):
    """Run a bench, the tune deck split over workers, each in a folder of its own."""
    if bench != "tune" or workers == 1:
        spice.run(text, folder, bench, timeout=3600)
        return [folder / f"{bench}.raw"]
    decks = split_runs(text, workers)
    folders = [folder / f"worker{index}" for index in range(len(decks))]
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        jobs = [pool.submit(spice.run, deck_text, each, bench, 3600) for deck_text, each in zip(decks, folders)]
        for job in jobs:
            job.result()
    return [each / f"{bench}.raw" for each in folders]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m devtank.sim", description=__doc__)
    parser.add_argument("--corner", default="tt", help="tt, ss (ss_hot), ff (ff_hot) or any corner name")
    parser.add_argument("--band", choices=("0", "1", "both"), default="both", help="tune bench rows to print")
    parser.add_argument("--bench", choices=tuple(BENCHES), default="tune")
    parser.add_argument("--vdd", type=float, help="supply in V, in place of the corner's")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of the corner's")
    parser.add_argument("--passives", choices=("nom", "low", "high"), help="resistor and capacitor corner")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the core's schematic, which carries no wiring, in place of its extraction")
    parser.add_argument("--step", type=float, help="time step of the tune bench's measured pass, in ps")
    parser.add_argument("--workers", type=int, default=min(8, os.cpu_count() or 1),
                        help="ngspice processes that share the tune bench's runs (default: up to 8)")
    options = parser.parse_args(argv)
    name = SHORT_NAMES.get(options.corner, options.corner)
    try:
        each = corner(name)
    except KeyError as error:
        parser.error(str(error))
    if options.workers < 1:
        parser.error("--workers must be at least 1")

    # Cross the corner with another supply, temperature or passive corner
    changes = {"vdd": options.vdd, "temp": options.temp, "res": options.passives, "cap": options.passives}
    changes = {key: value for key, value in changes.items() if value is not None}
    if changes:
        each = replace(each, **changes)
        name = f"{name}_" + "_".join(f"{key}{value:g}" if isinstance(value, float) else f"{key}{value}"
                                     for key, value in changes.items() if key != "cap")

    # Build the deck
    extracted = not options.schematic
    view = "extracted" if extracted else "schematic"
    try:
        text = deck(each, options.bench, extracted)
        core = next(path for path in leaves(extracted) if "vco_core" in path.name)
    except OSError as error:
        print(f"sim: {error}", file=sys.stderr)
        return 1
    if options.step:
        if options.bench != "tune" or "let timestep = " not in text:
            parser.error("--step applies to the tune bench alone")
        text = re.sub(r"let timestep = \S+", f"let timestep = {options.step:g}e-12", text)
        name = f"{name}_step{options.step:g}ps"
    folder = spice.ROOT / "build" / "sim" / options.bench / view / name
    print(f"sim: {options.bench} bench at {name} ({each.process}, {each.vdd:g} V, {each.temp:g} C, passives {each.res}), "
          f"in {folder}", flush=True)
    print(f"sim: core from {core.relative_to(spice.ROOT)} ({view})", flush=True)
    if not extracted:
        print("sim: the schematic core carries no wiring capacitance, so its band edges and Kvco differ from "
              "the drawn core's", flush=True)

    # Run the bench
    started = time.monotonic()
    try:
        paths = run_bench(text, folder, options.bench, options.workers)
        if options.bench == "tune":
            figures, problems, table = measure.tune(folder, paths=paths)
        else:
            figures, problems, table = BENCHES[options.bench](folder)
    except (spice.SimulationError, measure.MeasureError, measure.raw.RawError, OSError, ValueError) as error:
        print(f"sim: {error}", file=sys.stderr)
        return 1
    workers = options.workers if options.bench == "tune" else 1
    print(f"sim: done in {time.monotonic() - started:.0f} s on {workers} worker{'s' if workers > 1 else ''}")

    # Print the chosen band
    bands = ("0", "1") if options.band == "both" else (options.band,)
    for row in table[:1] + [row for row in table[1:] if row.split()[0] in bands or not row.split()[0].isdigit()]:
        print(row)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    for figure, reason in problems.items():
        print(f"sim: {figure} not made: {reason}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
