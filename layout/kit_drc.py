"""The kit's full KLayout deck on the drawn core, for the rules that the sign-off's deck does not code

The sign-off's DRC runs the kit's sky130A_mr.drc and Magic's full rules. sky130A_mr.drc codes the
npc enclosure of a poly contact only inside the core area marker (licon.6), and both passed the
core with poly contacts that npc enclosed by 0.09 um, where the kit's periphery rules want 0.1 um
(licon.15). The kit's other KLayout deck, sky130A.lydrc, codes licon.15 among its front-end rules,
which it ships switched off. This check runs a copy of that deck, written to a folder outside the project,
with the front-end rules on and one thread, on the core's GDS. It fails on every marker, except
where the deck marks shapes of the three kinds below, which keep the rule as the periphery rules
state it; each such marker is tested for that:

  m2.3ab, m3.3ab, m4.5ab  The deck cuts each metal into its part over 3 um wide and the rest, and
                          measures the space between the two, so where a wide wire joins a narrow
                          one it marks two edges that touch. A pair more than 0 apart fails.
  licon.7                 The deck takes every licon that is not 0.17 um wide as short of its tap
                          enclosure, so it marks the 0.19 by 2.0 um slots in the heads of the poly
                          resistors. A marked licon of another size, or on tap, fails.
  licon.12                The deck marks every diffusion over 5.7 um across both ways, while the
                          rule limits a source or drain that has no contact. A marked diffusion
                          with a source or drain piece that holds no licon fails.

Usage: python layout/kit_drc.py GDS   (make kit-drc); exit 0 when no marker breaks a rule, 1 when
one does, 2 when the check can't run. The report and KLayout's log are kept in build/kit_drc/.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

ROOT = Path(__file__).resolve().parent.parent
KEEP = ROOT / "build" / "kit_drc"
DECK_NAME = "sky130A.lydrc"
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "drc" / DECK_NAME
TIMEOUT = 900  # seconds; the core takes about 30 on one thread

# Lines of the copy that are changed; each pattern must match exactly one line of the kit's deck
EDITS = [
    (r"^FEOL\s*=\s*false\b.*$", "FEOL = true"),
    (r"^threads\(\d+\)\s*$", "threads(1)"),
    (r"^verbose\(true\)\s*$", "verbose(false)"),
]
# Rules that must be in the report, so that a run without the front-end rules can't pass
REQUIRED = ("licon.15", "licon.7", "licon.12", "npc.1", "m2.3ab")

TOUCHING = ("m2.3ab", "m3.3ab", "m4.5ab")
SLOT = (0.19, 2.0)   # a resistor head's licon slot, um
LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44)}
SHOWN = 4            # marker places printed for each broken rule


class CheckError(Exception):
    """The check could not run"""


def deck_copy(deck, folder):
    """Write the kit's deck with the front-end rules on and one thread into folder."""
    if not deck.is_file():
        raise CheckError(f"the kit's deck {deck} is missing")
    text = deck.read_text()
    for pattern, line in EDITS:
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise CheckError(f"{count} lines of {deck.name} match {pattern!r}, not one")
    path = folder / deck.name
    path.write_text(text)
    return path


def run_deck(gds, folder, deck=DECK):
    """Run the deck's copy on gds in folder and return the report's path."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise CheckError("klayout is not on PATH")
    copy = deck_copy(deck, folder)
    report = folder / "report.lyrdb"
    command = [klayout, "-b", "-rd", f"input={gds}", "-rd", f"report={report}", "-r", str(copy)]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise CheckError(f"klayout did not finish in {TIMEOUT} s") from error
    (folder / "klayout.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise CheckError(f"klayout exited with {done.returncode}: {' | '.join(last)}")
    if not report.is_file():
        raise CheckError("klayout wrote no report")
    return report


def read_markers(report):
    """{rule: [marker values]} of every rule in the report."""
    database = krdb.ReportDatabase("kit")
    try:
        database.load(str(report))
    except RuntimeError as error:
        raise CheckError(f"the report can't be read: {error}") from error
    found = {}
    for category in database.each_category():
        if category.num_items() and any(True for _ in category.each_sub_category()):
            raise CheckError(f"rule {category.name()} has sub-categories, which this check does not read")
        found[category.name()] = [value for item in database.each_item_per_category(category.rdb_id())
                                  for value in item.each_value()]
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise CheckError(f"the report lacks the rules {', '.join(missing)}")
    return found


def shapes(gds):
    """Merged regions of the layers that the judgements read, from the GDS's top cell."""
    layout = kdb.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{gds} has {len(tops)} top cells, not one")
    regions = {name: kdb.Region(tops[0].begin_shapes_rec(layout.layer(*pair))).merged()
               for name, pair in LAYERS.items()}
    return regions, layout.dbu


def region_of(value, dbu):
    """A marker polygon as a region in database units."""
    return kdb.Region(value.polygon().to_itype(dbu))


def touching(value, regions, dbu):
    return value.is_edge_pair() and value.edge_pair().distance() < dbu / 2


def resistor_slot(value, regions, dbu):
    if not value.is_polygon():
        return False
    polygon = value.polygon()
    box = polygon.bbox()
    size = tuple(sorted((round(box.width(), 3), round(box.height(), 3))))
    return (polygon.is_box() and size == SLOT and region_of(value, dbu).overlapping(regions["tap"]).is_empty())


def contacted_diffusion(value, regions, dbu):
    if not value.is_polygon():
        return False
    pieces = (regions["diff"] - regions["poly"]) & region_of(value, dbu)
    return not pieces.is_empty() and pieces.not_overlapping(regions["licon"]).is_empty()


# Rule: (test that a marker keeps the rule, what such a marker is)
KEPT = {
    **{name: (touching, "two edges that touch, where a wire over 3 um wide joins a narrower one")
       for name in TOUCHING},
    "licon.7": (resistor_slot, "a 0.19 by 2.0 um slot in a poly resistor's head, on no tap"),
    "licon.12": (contacted_diffusion, "a diffusion whose every source and drain piece holds a licon"),
}


def place(value):
    """The centre of a marker, um."""
    if value.is_edge_pair():
        box = value.edge_pair().bbox()
    elif value.is_polygon():
        box = value.polygon().bbox()
    elif value.is_box():
        box = value.box()
    elif value.is_edge():
        box = value.edge().bbox()
    else:
        return value.to_s()
    centre = box.center()
    return f"({centre.x:.3f}, {centre.y:.3f})"


def judge(found, regions, dbu):
    """{rule: [values that break it]} and {rule: count of markers that keep it}."""
    broken, kept = {}, {}
    for name, values in found.items():
        test = KEPT.get(name, (None, ""))[0]
        bad = [value for value in values if test is None or not test(value, regions, dbu)]
        if bad:
            broken[name] = bad
        if len(values) > len(bad):
            kept[name] = len(values) - len(bad)
    return broken, kept


def count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def check(gds):
    """Run the deck on gds, print what it found and return the exit status."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise CheckError(f"{gds} is missing; make layout draws it")
    with tempfile.TemporaryDirectory(prefix="devtank-kit-drc-") as name:
        folder = Path(name)
        report = run_deck(gds, folder)
        KEEP.mkdir(parents=True, exist_ok=True)
        for path in (report, folder / "klayout.log"):
            shutil.copy(path, KEEP / path.name)
        found = read_markers(report)
    regions, dbu = shapes(gds)
    broken, kept = judge(found, regions, dbu)
    print(f"kit_drc: {DECK_NAME} with its front-end rules on, {len(found)} rules, on {gds.name}")
    for name, number in sorted(kept.items()):
        print(f"kit_drc: {name}: kept, {count(number, 'marker')}, each {KEPT[name][1]}")
    for name, values in sorted(broken.items()):
        places = ", ".join(place(value) for value in values[:SHOWN])
        more = f" and {len(values) - SHOWN} more" if len(values) > SHOWN else ""
        print(f"kit_drc: {name}: broken, {count(len(values), 'marker')} at {places}{more}")
    if broken:
        total = sum(len(values) for values in broken.values())
        print(f"kit_drc: FAIL, {count(len(broken), 'rule')} broken by {count(total, 'marker')}")
        return 1
    print("kit_drc: PASS, no marker breaks a rule")
    return 0


def main(arguments):
    if len(arguments) != 1:
        print("usage: python layout/kit_drc.py GDS", file=sys.stderr)
        return 2
    try:
        return check(arguments[0])
    except (CheckError, OSError) as error:
        print(f"kit_drc: ERROR, the check could not run: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
