"""Band search in the whole circuit"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from devtank import raw
from devtank.measure import MeasureError, rising_crossings, vectors

WINDOW_CYCLES = 64
SETTLE_CYCLES = 4
SYNC_STAGES = 2
DIVIDE = 32
COUNT_TOLERANCE = 1
LOGIC_MARGIN = 0.1
VECTORS = ("time", "outp", "outn", "clock", "start", "band", "done", "search_error", "count_low", "count_high")
EXPECTED_BAND = {"measure": 0, "select": 1}


def read(folder):
    path = Path(folder) / "cosim.raw"
    plots = raw.read(path)
    if len(plots) != 1:
        raise MeasureError(f"{path}: expected one plot, found {len(plots)}")
    return vectors(plots[0], VECTORS, f"{path} plot 1")


def rising_edges(time, signal, level):
    """Interpolated times of every rising crossing of a level."""
    above = signal >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    return time[index] + (level - signal[index]) * (time[index + 1] - time[index]) / (signal[index + 1] - signal[index])


def logic_level(wave, name, time, supply):
    """0 or 1 from a bridged output at one time, refusing a level in between."""
    value = float(np.interp(time, wave["time"], wave[name]))
    if value < LOGIC_MARGIN * supply:
        return 0
    if value > (1 - LOGIC_MARGIN) * supply:
        return 1
    raise MeasureError(f"{name} is at {value:.3f} V at {time * 1e9:.2f} ns, neither low nor high")


def count_value(wave, name, time):
    value = float(np.interp(time, wave["time"], wave[name]))
    if abs(value - round(value)) > 0.01 or value < 0:
        raise MeasureError(f"{name} reads {value:.4f} at {time * 1e9:.2f} ns, not a whole count")
    return int(round(value))


def judge(wave):
    """Figures of one run and the reason for each failure."""
    time = wave["time"]
    supply = float(np.max(wave["clock"]))
    if supply < 0.5:
        raise MeasureError(f"the clock never rises above {supply:.3f} V")
    edges = rising_edges(time, wave["clock"], supply / 2)
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising clock edges in the run")
    period = float(np.median(np.diff(edges)))

    # Find the clock edges that take each start
    taken = np.flatnonzero(np.interp(edges, time, wave["start"]) > supply / 2)
    if len(taken) != 2 or taken[1] - taken[0] < 2:
        raise MeasureError(f"expected two one-cycle start pulses, found starts at clock edges {taken.tolist()}")
    measuring, selecting = taken
    print(f"cosim: starts taken at {edges[measuring] * 1e9:.2f} ns and {edges[selecting] * 1e9:.2f} ns", flush=True)
    if time[-1] < edges[selecting] + 2 * period:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:.2f} ns, less than two cycles after the selection's start")

    # Place each window on the clock edges that sample its opening and closing count
    # The fdiv count reaches the sequencer through two synchronizer stages, so each window runs
    # between the edges two cycles before those on which it opens and closes.
    first = measuring + SETTLE_CYCLES - SYNC_STAGES
    second = first + WINDOW_CYCLES + SETTLE_CYCLES
    windows = {"low": (first, first + WINDOW_CYCLES), "high": (second, second + WINDOW_CYCLES)}
    if windows["high"][1] >= selecting:
        raise MeasureError(f"the selection's start at clock edge {selecting} falls inside the measuring search")

    # Read the outputs after each search
    readouts = {"measure": edges[selecting] - period / 4, "select": time[-1]}
    opened = {"measure": edges[measuring], "select": edges[selecting]}
    done_edges = rising_edges(time, wave["done"], supply / 2)
    figures, reasons = {}, []
    for search, readout in readouts.items():
        pulses = int(np.count_nonzero((done_edges > opened[search]) & (done_edges < readout)))
        band = logic_level(wave, "band", readout, supply)
        error = logic_level(wave, "search_error", readout, supply)
        figures[f"{search}_done"] = pulses
        if pulses:
            finished = done_edges[done_edges > opened[search]][0]
            figures[f"{search}_cycles"] = int(np.count_nonzero((edges > opened[search]) & (edges < finished)))
        figures[f"{search}_band"] = band
        figures[f"{search}_error"] = error
        if pulses != 1:
            reasons.append(f"{pulses} done pulses after the {search} start, expected one")
        if band != EXPECTED_BAND[search]:
            reasons.append(f"band is {band} after the {search} search, expected {EXPECTED_BAND[search]}")
        if error:
            reasons.append(f"error is set after the {search} search")

    # Compare each count with the run's own edges over its window
    crossings, _ = rising_crossings(time, wave["outp"] - wave["outn"])
    for name, (opening, closing) in windows.items():
        start, stop = edges[opening], edges[closing]
        cycles = np.count_nonzero((crossings > start) & (crossings <= stop))
        count = count_value(wave, f"count_{name}", readouts["measure"])
        own = cycles / DIVIDE
        figures[f"count_{name}"] = count
        figures[f"run_count_{name}"] = own
        figures[f"count_{name}_difference"] = count - own
        figures[f"window_{name}_mhz"] = cycles / (stop - start) / 1e6
        if abs(count - own) > COUNT_TOLERANCE:
            reasons.append(f"count_{name} is {count}, the run gives {own:.3f} from "
                           f"{start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return {"failures": len(reasons), **figures}, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m devtank.cosim",
                                     description="Print the band search figures of a whole-circuit run.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)

    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cosim: error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        print(f"cosim: reading {Path(folder) / 'cosim.raw'}", flush=True)
        figures, reasons = judge(read(folder))
    except (raw.RawError, MeasureError, ValueError) as error:
        print(f"cosim: error: {error}", file=sys.stderr)
        return 1

    # Print figures, then the failures
    for name, value in figures.items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")
    for reason in reasons:
        print(f"cosim: failure: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
