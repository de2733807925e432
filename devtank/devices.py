"""MOS devices of a schematic"""

from dataclasses import dataclass
from pathlib import Path

from devtank.corners import ROOT

CORE = ROOT / "circuits" / "vco_core.spice"

# Group names of the core's blocks, by subcircuit
GROUPS = {"xcpair": "pair", "varactor": "varactor", "band_switch": "switch", "tail": "tail", "tank_cap": "fixed"}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    group: str
    drain: str
    gate: str
    source: str

    def pairs(self):
        """The terminal pairs whose voltage the stress figure bounds."""
        return {"gate-source": (self.gate, self.source), "gate-drain": (self.gate, self.drain),
                "drain-source": (self.drain, self.source)}


def logical_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined, comments dropped and includes read in place."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    if not path.exists():
        raise NetlistError(f"{path} is missing")
    lines = []
    for raw_line in path.read_text().splitlines():
        line = raw_line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + line[1:].strip()
        elif line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            lines += logical_lines(path.parent / name, seen)
        else:
            lines.append(line)
    return lines


def subcircuits(path):
    """Every .subckt of a file and its includes: name -> (ports, body lines)."""
    found, current = {}, None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} inside .subckt {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends with no .subckt")
            current = None
        elif current is not None:
            found[current][1].append(words)
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} has no .ends")
    return found


def mos_devices(top="vco_core", path=CORE):
    """Every MOS under a subcircuit, with its terminals named as nets of that subcircuit.

    A net inside a block is named block.net, so a caller that probes nets of the top
    subcircuit alone can tell when a device hangs on a net that it does not see."""
    cells = subcircuits(path)
    if top not in cells:
        raise NetlistError(f"{path}: no .subckt {top}")
    found = []

    def walk(cell, nets, prefix, group):
        ports, body = cells[cell]
        for words in body:
            name = words[0]
            if name[0].lower() != "x":
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            model, nodes = nodes[-1], nodes[:-1]
            local = [nets.get(node, f"{prefix}{node}") for node in nodes]
            if model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(local):
                    raise NetlistError(f"{prefix}{name}: {len(local)} nodes for {model}'s {len(inner_ports)} ports")
                walk(model, dict(zip(inner_ports, local)), f"{prefix}{name}.", group or GROUPS.get(model, model))
            elif "fet" in model:
                if len(local) != 4:
                    raise NetlistError(f"{prefix}{name}: a MOS needs four nodes, has {len(local)}")
                found.append(Device(f"{prefix}{name}", group or cell, local[0], local[1], local[2]))

    walk(top, {port: port for port in cells[top][0]}, "", None)
    if not found:
        raise NetlistError(f"{path}: no MOS device under {top}")
    return found
