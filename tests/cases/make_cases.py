"""Raw files for the measurement tests"""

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
    "tune": ["tune_enable.sp", "tune_points.sp", "tune_band_change.sp"],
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


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER (outside the repository)")
    make(sys.argv[1])
