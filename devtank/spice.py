"""ngspice batch runs"""

import re
import shutil
import subprocess
from pathlib import Path

from devtank.corners import ROOT, kit_models

SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"unable to open|no such command|could not find a valid modelname", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def header(corner):
    """Models, temperature and the supply parameter of a corner."""
    lines = kit_models(corner) + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="run", timeout=1800):
    """Run one deck in batch mode in its own folder and return the log text."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env={**__import__("os").environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERRORS.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {done.returncode}"
        raise SimulationError(f"{deck}: {reason} (log in {folder / (name + '.log')})")
    return log
