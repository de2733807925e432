"""Merge the fingers of an extracted netlist"""

import re
import sys
from pathlib import Path

# A MOS line as Magic writes it: name, drain, gate, source, body, model, then key=value pairs
MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s+(.*)$", re.I)
AREAS = ("ad", "as", "pd", "ps")


def merge(text):
    """Each set of parallel fingers (same gate, body, model, l and finger width, drain and source in
    either order) becomes one device with w the sum and nf the count. Every other line is kept.

    Magic writes each gate stripe as a device of its own, and ngspice then evaluates each one, which
    makes a tank run about six times slower than the same fingers given as nf."""
    lines, groups, order = [], {}, []
    for line in text.splitlines():
        found = MOS.match(line)
        if not found:
            lines.append(line)
            continue
        name, drain, gate, source, body, model, rest = found.groups()
        values = dict(pair.split("=", 1) for pair in rest.split())
        if "nf" in values or "m" in values:
            raise ValueError(f"{name}: already has nf or m, so its fingers are not Magic's")
        key = (gate, body, model, values["l"], values["w"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0, **{area: 0.0 for area in AREAS}}
            order.append(key)
        group = groups[key]

        # Swap the areas of a finger that runs the other way
        flipped = drain != group["drain"]
        group["count"] += 1
        group["ad"] += float(values.get("as" if flipped else "ad", 0))
        group["as"] += float(values.get("ad" if flipped else "as", 0))
        group["pd"] += float(values.get("ps" if flipped else "pd", 0))
        group["ps"] += float(values.get("pd" if flipped else "ps", 0))

    # Write the merged devices at the top of the subcircuit
    merged = []
    for key in order:
        gate, body, model, length, width = key[:5]
        group = groups[key]
        areas = " ".join(f"{area}={group[area]:.6g}" for area in AREAS)
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                      f"l={length} w={float(width) * group['count']:.6g} nf={group['count']} {areas}")
    start = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    if start is None:
        raise ValueError("no .subckt line")
    return "\n".join(lines[:start + 1] + merged + lines[start + 1:]) + "\n", len(merged), sum(g["count"] for g in groups.values())


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: fingers.py EXTRACTED MERGED")
    source, target = Path(argv[1]), Path(argv[2])
    text, devices, fingers = merge(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text.replace("extracted by Magic", "extracted by Magic, fingers merged by layout/fingers.py", 1))
    print(f"fingers: {fingers} fingers of {source} merged into {devices} devices in {target}")


if __name__ == "__main__":
    main(sys.argv)
