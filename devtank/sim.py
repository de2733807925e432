"""Whole-VCO simulation at one corner"""

import argparse
import functools
import re
import sys
import time
import tomllib
from dataclasses import replace

from devtank import measure, spice
from devtank.corners import corner

CONFIGURATION = spice.ROOT / "signoff" / "devtank.toml"
SHORT_NAMES = {"ss": "ss_hot", "ff": "ff_hot"}
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m devtank.sim", description=__doc__)
    parser.add_argument("--corner", default="tt", help="tt, ss (ss_hot), ff (ff_hot) or any corner name")
    parser.add_argument("--band", choices=("0", "1", "both"), default="both", help="tune bench rows to print")
    parser.add_argument("--bench", choices=tuple(BENCHES), default="tune")
    parser.add_argument("--vdd", type=float, help="supply in V, in place of the corner's")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of the corner's")
    parser.add_argument("--passives", choices=("nom", "low", "high"), help="resistor and capacitor corner")
    parser.add_argument("--extracted", action="store_true", help="simulate the drawn core from its extraction")
    parser.add_argument("--step", type=float, help="time step of the tune bench's measured pass, in ps")
    options = parser.parse_args(argv)
    name = SHORT_NAMES.get(options.corner, options.corner)
    try:
        each = corner(name)
    except KeyError as error:
        parser.error(str(error))

    # Cross the corner with another supply, temperature or passive corner
    changes = {"vdd": options.vdd, "temp": options.temp, "res": options.passives, "cap": options.passives}
    changes = {key: value for key, value in changes.items() if value is not None}
    if changes:
        each = replace(each, **changes)
        name = f"{name}_" + "_".join(f"{key}{value:g}" if isinstance(value, float) else f"{key}{value}"
                                     for key, value in changes.items() if key != "cap")

    # Run the bench
    view = "extracted" if options.extracted else "schematic"
    text = deck(each, options.bench, options.extracted)
    if options.step:
        if options.bench != "tune" or "let timestep = " not in text:
            parser.error("--step applies to the tune bench alone")
        text = re.sub(r"let timestep = \S+", f"let timestep = {options.step:g}e-12", text)
        name = f"{name}_step{options.step:g}ps"
    folder = spice.ROOT / "build" / "sim" / options.bench / view / name
    print(f"sim: {options.bench} bench at {name} ({each.process}, {each.vdd:g} V, {each.temp:g} C, passives {each.res}), "
          f"{view}, in {folder}", flush=True)
    started = time.monotonic()
    try:
        spice.run(text, folder, options.bench, timeout=3600)
        figures, problems, table = BENCHES[options.bench](folder)
    except (spice.SimulationError, measure.MeasureError, measure.raw.RawError, OSError) as error:
        print(f"sim: {error}", file=sys.stderr)
        return 1
    print(f"sim: done in {time.monotonic() - started:.0f} s")

    # Print the chosen band
    bands = ("0", "1") if options.band == "both" else (options.band,)
    for row in table[:1] + [row for row in table[1:] if row.split()[0] in bands]:
        print(row)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    for figure, reason in problems.items():
        print(f"sim: {figure} not made: {reason}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
