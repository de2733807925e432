"""Whole-VCO simulation at one corner"""

import argparse
import sys
import time
import tomllib
from dataclasses import replace

from devtank import measure, spice
from devtank.corners import corner

CONFIGURATION = spice.ROOT / "signoff" / "devtank.toml"
BENCHES = {"tune": measure.tune, "startup": measure.startup}
SHORT_NAMES = {"ss": "ss_hot", "ff": "ff_hot"}


def leaves():
    """Schematics of the leaf cells, as the sign-off configuration lists them."""
    cells = tomllib.loads(CONFIGURATION.read_text()).get("cell", [])
    if not cells:
        raise OSError(f"{CONFIGURATION} lists no [[cell]]")
    return [spice.ROOT / cell["schematic"] for cell in cells]


def deck(each, bench="tune"):
    """A bench with the corner's models and the leaf cells."""
    title, body = (spice.ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    includes = "".join(f".include {leaf}\n" for leaf in leaves())
    return f"{title}\n{spice.header(each)}{includes}{body}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m devtank.sim", description=__doc__)
    parser.add_argument("--corner", default="tt", help="tt, ss (ss_hot), ff (ff_hot) or any corner name")
    parser.add_argument("--band", choices=("0", "1", "both"), default="both", help="tune bench rows to print")
    parser.add_argument("--bench", choices=tuple(BENCHES), default="tune")
    parser.add_argument("--vdd", type=float, help="supply in V, in place of the corner's")
    parser.add_argument("--temp", type=float, help="temperature in C, in place of the corner's")
    parser.add_argument("--passives", choices=("nom", "low", "high"), help="resistor and capacitor corner")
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
    folder = spice.ROOT / "build" / "sim" / options.bench / name
    print(f"sim: {options.bench} bench at {name} ({each.process}, {each.vdd:g} V, {each.temp:g} C, passives {each.res}) in {folder}",
          flush=True)
    started = time.monotonic()
    try:
        spice.run(deck(each, options.bench), folder, options.bench, timeout=1800)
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
