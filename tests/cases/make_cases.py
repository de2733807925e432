"""Raw files for the measurement tests"""

import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from devtank import spice  # noqa: E402

# List the decks of each case in run order
CASES = {
    "tune": ["tune_enable.sp", "tune_points.sp", "tune_band_change.sp", "tune_band_change_up.sp"],
    "startup": ["startup.sp"],
    "spectrum": ["spectrum.sp"],
    "formats": ["formats.sp"],
}
SUBFOLDERS = {"startup": ["settled", "short", "dead", "decaying", "rising"]}

WORKERS = 2


def make_case(folder, name):
    """Run the decks of one case into a clean folder."""
    target = folder / name
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for sub in SUBFOLDERS.get(name, []):
        (target / sub).mkdir()
    for deck in CASES[name]:
        print(f"  running {name}/{deck}", flush=True)
        spice.run((HERE / deck).read_text(), target, Path(deck).stem)
    return target


def make(folder):
    """Every case under folder, at most two ngspice runs at a time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"making measurement test cases in {folder}", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(make_case, folder, name) for name in CASES}
        made = {name: job.result() for name, job in jobs.items()}
    print(f"made {len(made)} cases: {', '.join(made)}", flush=True)
    return made


def run_cosim_case(folder, name, changes):
    """One band search case, the deck's parameters changed as given."""
    target = folder / name
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    deck = (HERE / "cosim.sp").read_text()
    for parameter, value in changes.items():
        deck, found = re.subn(rf"(?m)^(\.param .*\b{parameter}=)\S+", rf"\g<1>{value}", deck)
        if found != 1:
            raise ValueError(f"cosim.sp sets {parameter} {found} times")
    print(f"  running cosim/{name}", flush=True)
    spice.run(deck, target, "cosim")
    return target


def make_cosim(folder):
    """The band search cases, each in a clean folder of its own."""
    # Change the deck's outputs for each failing case
    changes = {
        "good": {},
        "wrong_band": {"select_band": 0},
        "count_two_over": {"low_count": 16},
        "done_missing": {"done_level": 0},
        "error_set": {"error_level": 1},
    }
    folder = Path(folder) / "cosim"
    folder.mkdir(parents=True, exist_ok=True)
    print(f"making band search test cases in {folder}", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(run_cosim_case, folder, name, changed) for name, changed in changes.items()}
        made = {name: job.result() for name, job in jobs.items()}
    print(f"made {len(made)} band search cases", flush=True)
    return made


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER (outside the repository)")
    make(sys.argv[1])
