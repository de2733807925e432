"""Tests of the MIM plate correction of an extracted netlist"""

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import devices  # noqa: E402
import mim_plates  # noqa: E402

# Plate sizes that the core's schematic uses
CORE_FILES = ("vco_core", "xcpair", "varactor", "band_switch", "tank_cap", "tail")
SIZES = tuple(sorted({float(found.group(1)) for name in CORE_FILES
                      for found in re.finditer(r"sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=\1\b",
                                               (ROOT / "circuits" / f"{name}.spice").read_text())}))

# What may stay between the plates of one lone MIM, as a share of its term
LEFT_BOUND = 0.001

CONFIG = """\
kind = "analog"
kit = "sky130"

[[cell]]
name = "plate"
schematic = "plate.spice"
layout = "build/plate.gds"
"""

SCHEMATIC = """\
* one MIM
.subckt plate top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w={size} l={size}
.ends plate
"""

TECH = mim_plates.coefficients()


def term(size):
    return mim_plates.plate_term(size, size, TECH)


def netlist(body):
    return f"* cell, extracted by Magic\n.subckt cell a b c vss\n{body}.ends cell\n"


def capacitors(text):
    """{pair of nets: farads} of the C lines."""
    found = {}
    for line in text.splitlines():
        if line.startswith("C"):
            _, first, second, value = line.split()
            pair = frozenset((first, second))
            found[pair] = found.get(pair, 0.0) + float(value)
    return found


def test_coefficients_come_from_the_nominal_style():
    assert TECH == (84.03, 70.52, 8.0)


def test_corner_variants_are_not_read(tmp_path):
    tech = tmp_path / "corner.tech"
    tech.write_text(
        "extract\n style ngspice variants (),(hrhc)\n variants *\n sidehalo 8\n"
        " variants (hrhc)\n defaultoverlap allm4 metal4 allm3 metal3 191.0\n"
        " defaultsideoverlap allm4 metal4 allm3 metal3 92.12\n"
        " variants (),(si)\n defaultoverlap allm4 metal4 allm3 metal3 84.03\n"
        " defaultsideoverlap allm4 metal4 allm3 metal3 70.52\nend\n")
    assert mim_plates.coefficients(tech) == (84.03, 70.52, 8.0)


def test_tech_without_the_overlap_fails(tmp_path):
    tech = tmp_path / "short.tech"
    tech.write_text("extract\n sidehalo 8\n defaultsideoverlap allm4 metal4 allm3 metal3 70.52\nend\n")
    with pytest.raises(ValueError, match="overlap"):
        mim_plates.coefficients(tech)


def test_two_plates_and_wiring_on_one_pair_keep_the_wiring():
    wiring = 1.5e-15
    present = term(7.4) + term(27.9) + wiring
    text, report = mim_plates.correct(netlist(
        "X1 a b sky130_fd_pr__cap_mim_m3_1 l=7.4 w=7.4\n"
        "X2 b a sky130_fd_pr__cap_mim_m3_1 l=27.9 w=27.9\n"
        f"Cw0 a b {present:.6g}\n"
        "Cw1 a vss 2e-15\n"), TECH)
    assert capacitors(text)[frozenset("ab")] == pytest.approx(wiring, abs=1e-19)
    assert capacitors(text)[frozenset(("a", "vss"))] == 2e-15
    count, _, removed, kept = report[frozenset("ab")]
    assert count == 2 and removed == pytest.approx(term(7.4) + term(27.9))
    assert kept == pytest.approx(wiring, abs=1e-19)


def test_kept_pair_keeps_its_double_count():
    body = ("X1 a b sky130_fd_pr__cap_mim_m3_1 l=7.4 w=7.4\n"
            "X2 v vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n"
            f"Cw0 a b {term(7.4) + 1e-15:.6g}\n"
            f"Cw1 v vss {term(30.0) + 2e-15:.6g}\n")
    text, report = mim_plates.correct(netlist(body), TECH, [frozenset(("vss", "v"))])
    assert capacitors(text)[frozenset("ab")] == pytest.approx(1e-15, abs=1e-19)
    assert capacitors(text)[frozenset(("v", "vss"))] == pytest.approx(term(30.0) + 2e-15, rel=1e-5)
    assert report[frozenset(("v", "vss"))][2] == 0.0
    with pytest.raises(ValueError, match="no MIM stands between"):
        mim_plates.correct(netlist(body), TECH, [frozenset(("a", "vss"))])


def test_term_larger_than_the_capacitance_fails():
    with pytest.raises(ValueError, match="more than"):
        mim_plates.correct(netlist(
            "X1 a b sky130_fd_pr__cap_mim_m3_1 l=13.3 w=13.3\n"
            f"Cw0 b a {0.9 * term(13.3):.6g}\n"), TECH)


def test_missing_capacitance_between_the_plates_fails():
    with pytest.raises(ValueError, match="no C between"):
        mim_plates.correct(netlist(
            "X1 a b sky130_fd_pr__cap_mim_m3_1 l=13.3 w=13.3\n"
            "Cw0 a vss 1e-13\nCw1 b vss 1e-13\n"), TECH)


def test_unknown_mim_fails():
    with pytest.raises(ValueError, match="no plate term"):
        mim_plates.correct(netlist("X1 a b sky130_fd_pr__cap_mim_m4_2 l=10 w=10\nCw0 a b 1e-13\n"), TECH)


def test_devices_and_other_lines_are_untouched():
    body = (
        "X0 a c b vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=1.16 as=0.66 pd=7.66 ps=4.66\n"
        "X1 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n"
        "X2 c vss sky130_fd_pr__res_high_po_0p35 l=200\n"
        "Rfloat0 c 0 1e15\n"
        f"Cw0 a b {term(30.0) + 2e-15:.6g}\n"
        "Cw1 a c 3.1e-16\n"
        "Cw2 b vss 1.70187e-14\n")
    text, _ = mim_plates.correct(netlist(body), TECH)
    changed = [line for line in netlist(body).splitlines() if line not in text.splitlines()]
    assert [line.split()[0] for line in changed] == ["Cw0"]
    assert text.splitlines()[:2] == netlist(body).splitlines()[:2]


def test_main_exits_non_zero_on_a_term_too_large(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(netlist("X1 a b sky130_fd_pr__cap_mim_m3_1 l=8 w=8\nCw0 a b 1e-15\n"))
    with pytest.raises(SystemExit) as raised:
        mim_plates.main(["mim_plates.py", str(source), str(tmp_path / "out.spice")])
    assert raised.value.code not in (0, None)
    assert not (tmp_path / "out.spice").exists()


def extract(folder, size):
    """Draw one plate with mim(), extract it with the sign-off's extraction, and return Magic's netlist."""
    (folder / "signoff").mkdir(parents=True)
    (folder / "build").mkdir()
    library = gdstk.Library()
    cell = library.new_cell("plate")
    top, extension, _ = devices.mim(cell, 0.0, 0.0, size, size)
    devices.label(cell, "top", "met4", top[0] + 1.0, top[1] + 1.0, top[0] + 2.0, top[1] + 2.0)
    devices.label(cell, "bottom", "met3", extension[0], extension[1] + 1.0, extension[2], extension[1] + 2.0)
    library.write_gds(folder / "build" / "plate.gds")
    (folder / "plate.spice").write_text(SCHEMATIC.format(size=size))
    (folder / "signoff" / "plate.toml").write_text(CONFIG)
    run = subprocess.run(["signoff", "extract", "signoff/plate.toml", "plate"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"signoff extract failed for the {size} um plate:\n{run.stdout}{run.stderr}"
    return (folder / "build" / "extracted" / "plate.spice").read_text()


def test_lone_plates_keep_only_the_device_between_their_plates(tmp_path):
    for tool in ("signoff", "magic"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not installed, so the plates can't be extracted")

    # Extract two plates at a time
    print(f"\nextracting {len(SIZES)} lone plates", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        extracted = dict(zip(SIZES, pool.map(lambda size: extract(tmp_path / f"plate_{size}", size), SIZES)))

    print(f"{'plate um':>8} {'Magic fF':>9} {'term fF':>9} {'left fF':>9}")
    for size, text in extracted.items():
        corrected, report = mim_plates.correct(text, TECH)
        before, after = capacitors(text), capacitors(corrected)
        plates = frozenset(("top", "bottom"))
        left = after.get(plates, 0.0)
        print(f"{size:>8} {before[plates] * 1e15:>9.4f} {term(size) * 1e15:>9.4f} {left * 1e15:>9.4f}", flush=True)

        # Only the device is left between the plates
        assert report[plates][2] == pytest.approx(term(size))
        assert left <= LEFT_BOUND * term(size)
        assert [line for line in text.splitlines() if line.startswith("X")] == \
            [line for line in corrected.splitlines() if line.startswith("X")]

        # Each plate keeps its capacitance to the substrate
        substrate = {pair: farads for pair, farads in before.items() if pair != plates}
        assert {net for pair in substrate for net in pair} >= {"top", "bottom"}
        assert {pair: after[pair] for pair in substrate} == substrate
