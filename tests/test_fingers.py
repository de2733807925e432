"""Tests of the finger merge of an extracted netlist"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import fingers  # noqa: E402

EXTRACTED = """\
* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.66 as=0.33 ps=2.33 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.5 ps=3.0 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.2 ps=2.0 w=1 l=0.15
X3 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 a vss 1.5e-15
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_merge_with_areas_of_either_orientation():
    text, merged, count = fingers.merge(EXTRACTED)
    assert (merged, count) == (2, 3)
    mos = {words[0]: dict(word.split("=") for word in words[6:]) for words in devices(text) if "fet" in words[5]}

    # X1 runs from b to a, so its source side (as, ps) adds to X0's drain side
    assert mos["X0"]["nf"] == "2" and float(mos["X0"]["w"]) == pytest.approx(4.0)
    assert float(mos["X0"]["ad"]) == pytest.approx(0.66 + 0.5)
    assert float(mos["X0"]["as"]) == pytest.approx(0.33 + 0.33)
    assert float(mos["X0"]["pd"]) == pytest.approx(4.66 + 3.0)
    assert float(mos["X0"]["ps"]) == pytest.approx(2.33 + 2.33)

    # A finger of another width stays a device of its own
    assert mos["X2"]["nf"] == "1" and float(mos["X2"]["w"]) == pytest.approx(1.0)


def test_every_other_line_is_kept():
    text, _, _ = fingers.merge(EXTRACTED)
    assert "X3 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in text
    assert "Cw0 a vss 1.5e-15" in text
    assert text.splitlines()[1] == ".subckt cell a b g vss"
    assert text.rstrip().endswith(".ends cell")


def test_merged_input_is_refused():
    with pytest.raises(ValueError, match="nf"):
        fingers.merge(EXTRACTED.replace("w=1 l=0.15", "w=1 l=0.15 nf=2"))


def test_netlist_without_subcircuit_is_refused():
    with pytest.raises(ValueError, match="subckt"):
        fingers.merge("\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(".subckt")))
