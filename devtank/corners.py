"""Process corners and kit model loading"""

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "devtank.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def corners():
    """The corners of the specification, read from its limits file."""
    table = tomllib.loads(LIMITS.read_text())
    found = []
    for entry in table["corner"]:
        passive = {"typ": "nom", "high": "high", "low": "low"}
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            passive[entry.get("res", "typ")], passive[entry.get("cap", "typ")]))
    return found


def corner(name):
    for each in corners():
        if each.name == name:
            return each
    raise KeyError(f"no corner named {name!r}; known: {', '.join(c.name for c in corners())}")


def kit_models(each):
    """ngspice lines that load SKY130 at a corner, with its resistor and capacitor corner."""
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not folder.is_dir():
        raise FileNotFoundError(f"SKY130 models not found in {folder}; set PDK_ROOT")
    rescap = "res_typical__cap_typical" if each.res == "nom" else f"res_{each.res}__cap_{each.cap}"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = [f"continuous/parameters_fet_{each.process}.spice", f"continuous/parameters_res_{each.res}.spice",
                f"continuous/parameters_cap_{each.cap}.spice", "continuous/models_global.spice",
                "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                f"corners/{each.process}.spice", f"corners/{each.process}/specialized_cells.spice",
                f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {folder / name}" for name in includes]
    return lines
