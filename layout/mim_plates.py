"""MIM plate overlap in an extracted netlist"""

import math
import os
import re
import sys
from collections import defaultdict, namedtuple
from functools import lru_cache
from pathlib import Path

import gdstk

import devices

MIM = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__cap_mim_m3_1)((?:\s+\S+=\S+)*)\s*$", re.I)
CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?$", re.I)
TECH = Path("sky130A/libs.tech/magic/sky130A.tech")

# Magic's halo fringe model: the share of an edge's fringe that lands within d of the edge is
# ARC * atan(FRINGE_MULT * overlap * d), with d in um and overlap in aF/um2. Both are constants of
# the extractor, not of the kit.
ARC = 0.6366
FRINGE_MULT = 0.02

Coefficients = namedtuple("Coefficients", "overlap fringe halo")


def coefficients(path=None):
    """metal4 over metal3 overlap (aF/um2), its fringe (aF/um) and the fringe halo (um) of the
    nominal extract style, which is the one that signoff extracts with."""
    if path is None:
        if not os.environ.get("PDK_ROOT"):
            raise ValueError("PDK_ROOT is not set, so the kit's Magic tech file can't be read")
        path = Path(os.environ["PDK_ROOT"]) / TECH
    wanted = {
        ("defaultoverlap", "allm4", "metal4", "allm3", "metal3"): "overlap",
        ("defaultsideoverlap", "allm4", "metal4", "allm3", "metal3"): "fringe",
        ("sidehalo",): "halo",
    }
    found, section, nominal = {}, False, True
    for line in Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words == ["extract"]:
            section = True
            continue
        if not section:
            continue
        if words[0] == "end":
            break

        # Follow the variant blocks and keep only those that hold the nominal style
        if words[0] == "variants":
            names = words[1].split(",")
            nominal = "*" in names or "()" in names
            continue
        if not nominal:
            continue
        for key, name in wanted.items():
            if tuple(words[:len(key)]) == key and len(words) == len(key) + 1:
                if name in found:
                    raise ValueError(f"{path}: '{' '.join(key)}' is given twice for the nominal style")
                found[name] = float(words[-1])
    missing = [name for name in wanted.values() if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)} found in the nominal extract style")
    return Coefficients(found["overlap"], found["fringe"], found["halo"])


def plates(width, length):
    """The met4 top plate and met3 bottom plate that mim() draws around a capm of width x length."""
    cell = gdstk.Cell("plate")
    devices.mim(cell, 0.0, 0.0, width, length)
    boxes = []
    for layer in ("met4", "met3"):
        shapes = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == devices.LAYERS[layer]]
        if len(shapes) != 1 or len(shapes[0].points) != 4:
            raise ValueError(f"mim() no longer draws one {layer} rectangle")
        (x0, y0), (x1, y1) = shapes[0].bounding_box()
        boxes.append((x0, y0, x1, y1))
    return boxes


@lru_cache(maxsize=None)
def plate_term(width, length, tech):
    """Capacitance (F) that Magic puts between the two plates of one cap_mim_m3_1 drawn by mim()."""
    if abs(width - length) > 1e-9:
        raise ValueError(f"a {width} x {length} um MIM is not square, and the netlist does not say on "
                         "which side its bottom plate reaches out")
    top, bottom = plates(width, length)
    if not (bottom[0] <= top[0] and bottom[1] <= top[1] and top[2] <= bottom[2] and top[3] <= bottom[3]):
        raise ValueError("the top plate of mim() is not inside its bottom plate")
    across, up = top[2] - top[0], top[3] - top[1]

    # Area over the bottom plate
    area = tech.overlap * across * up

    # Fringe from each top plate edge onto the bottom plate beyond it
    edges = [(up, top[0] - bottom[0]), (up, bottom[2] - top[2]), (across, top[1] - bottom[1]), (across, bottom[3] - top[3])]
    reach = sum(edge * ARC * math.atan(FRINGE_MULT * tech.overlap * min(beyond, tech.halo)) for edge, beyond in edges)
    return (area + tech.fringe * reach) * 1e-18


def number(word, line):
    if not NUMBER.match(word):
        raise ValueError(f"cannot read the number '{word}' in '{line}'")
    return float(word)


def rounding(value):
    """Half a unit in the sixth significant digit, the precision that Magic writes."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - 5) if value else 0.0


def correct(text, tech, keep=()):
    """Take each MIM's own plate term off the C lines between its two nets, except between
    the pairs of nets in keep.

    The kit's Magic deck orders the MIM plane above metal5, so the top plate does not shield met4 from
    met3, and Magic adds the overlap and fringe of the two plates beside the device, whose model
    already holds them. Magic lumps them with the other wiring of the same two nets.

    Returns the new text and, for each pair of nets that holds a MIM, (MIM count, C present, plate term, C left).
    A term may exceed the C present by no more than Magic's rounding, and then the line goes."""
    lines = text.splitlines()
    terms, counts, capacitors = defaultdict(float), defaultdict(int), defaultdict(list)
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue

        # MIM devices
        found = MIM.match(stripped)
        if found:
            name, top, bottom, _, rest = found.groups()
            values = dict(pair.split("=", 1) for pair in rest.split())
            if not {"w", "l"} <= values.keys() or not values.keys() <= {"w", "l", "m"}:
                raise ValueError(f"{name}: expected w, l and at most m in '{line}'")
            if top == bottom:
                raise ValueError(f"{name}: both plates are on {top}")
            multiple = number(values.get("m", "1"), line)
            pair = frozenset((top, bottom))
            terms[pair] += multiple * plate_term(number(values["w"], line), number(values["l"], line), tech)
            counts[pair] += multiple
            continue
        if "cap_mim" in stripped.lower():
            raise ValueError(f"no plate term is known for '{line}'")

        # Wiring capacitors
        if stripped[0] in "Cc":
            found = CAPACITOR.match(stripped)
            if not found:
                raise ValueError(f"cannot read the capacitor '{line}'")
            name, first, second, value = found.groups()
            capacitors[frozenset((first, second))].append([index, name, first, second, number(value, line)])

    # Take each term off its pair, from the largest line down
    report = {}
    unknown = [pair for pair in keep if pair not in terms]
    if unknown:
        raise ValueError(f"no MIM stands between {', '.join(' and '.join(sorted(pair)) for pair in unknown)}")
    for pair, term in terms.items():
        entries = capacitors.get(pair, [])
        present = sum(entry[4] for entry in entries)
        if not entries:
            raise ValueError(f"no C between {' and '.join(sorted(pair))}, where {counts[pair]:g} MIMs stand")
        if pair in keep:
            report[pair] = (counts[pair], present, 0.0, present)
            continue
        if term > present + sum(rounding(entry[4]) for entry in entries):
            raise ValueError(f"the MIM plate term between {' and '.join(sorted(pair))} is {term * 1e15:.4f} fF, "
                             f"more than the {present * 1e15:.4f} fF of C there")
        left, kept = term, present
        for entry in sorted(entries, key=lambda entry: entry[4], reverse=True):
            index, name, first, second, value = entry
            taken = min(left, value)
            left -= taken

            # Drop a line whose remainder is within Magic's rounding
            remainder = value - taken
            if remainder > rounding(value):
                lines[index] = f"{name} {first} {second} {remainder:.6g}"
                kept -= taken
            else:
                lines[index] = None
                kept -= value
            if left <= 0:
                break
        report[pair] = (counts[pair], present, term, kept)
    return "\n".join(line for line in lines if line is not None) + "\n", report


def total(text):
    """Sum of the C lines between two different nets."""
    farads = 0.0
    for line in text.splitlines():
        found = CAPACITOR.match(line.strip())
        if found and found[2] != found[3]:
            farads += number(found[4], line)
    return farads


def main(argv):
    if len(argv) < 3 or any(not word.startswith("--keep=") for word in argv[3:]):
        sys.exit("usage: mim_plates.py EXTRACTED CORRECTED [--keep=NET,NET ...]")
    source, target = Path(argv[1]), Path(argv[2])
    keep = [frozenset(word.split("=", 1)[1].split(",")) for word in argv[3:]]
    if any(len(pair) != 2 for pair in keep):
        sys.exit("mim_plates: --keep takes two different nets")
    text = source.read_text()
    try:
        corrected, report = correct(text, coefficients(), keep)
    except ValueError as error:
        sys.exit(f"mim_plates: {source}: {error}")

    # Report each pair, largest term first
    print(f"mim_plates: plate terms removed from {source}")
    print(f"{'nets':<24} {'MIMs':>5} {'Magic fF':>10} {'removed fF':>11} {'left fF':>9}")
    for pair, (count, present, term, kept) in sorted(report.items(), key=lambda item: -item[1][2]):
        print(f"{' '.join(sorted(pair)):<24} {count:>5g} {present * 1e15:>10.3f} {term * 1e15:>11.3f} {kept * 1e15:>9.3f}")
    before, after = total(text), total(corrected)
    print(f"mim_plates: {(before - after) * 1e15:.1f} fF removed; {after * 1e15:.1f} fF of Magic's {before * 1e15:.1f} fF kept "
          f"({100 * after / before:.0f}%)" if before else "mim_plates: no wiring capacitance")

    target.parent.mkdir(parents=True, exist_ok=True)
    title, _, body = corrected.partition("\n")
    if title.startswith("*"):
        corrected = f"{title}, MIM plate terms removed by layout/mim_plates.py\n{body}"
    target.write_text(corrected)
    print(f"mim_plates: wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
