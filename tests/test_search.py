"""Band search bench: curves file, output parser and threshold arithmetic"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from devtank import search  # noqa: E402

VTUNE = np.round(np.arange(0.4, 1.6001, 0.01), 2)

SUMMARY = """info 5 corners of 121 points from curves.txt
info tt: counts 1158 and 1287, expected 1157.55 and 1286.54
FAIL measure_sweep_rising tt 1190: band 1 chosen at 2380 MHz, margins 30.0 (low) and 12.0 (high) MHz
FAIL fdiv_missing ss_hot 1225: error missing
a_num = 35
window = 512
settle = 64
reset_unknown = 3
checks = 47531
failures = 2
"""


def straight(corner, low_bottom, low_top, high_bottom, high_top):
    """Bands that run linearly from 0.4 to 1.6 V (MHz)."""
    fraction = (VTUNE - 0.4) / 1.2
    return search.Curve(corner, VTUNE, low_bottom + (low_top - low_bottom) * fraction,
                        high_bottom + (high_top - high_bottom) * fraction)


def test_curves_file_reads_back(tmp_path):
    written = [straight("tt", 2100.0, 2400.0, 2300.0, 2720.0),
               straight("ss_hot", 2050.12345, 2360.5, 2262.25, 2685.0)]
    path = tmp_path / "curves.txt"
    search.write_curves(path, written)
    lines = path.read_text().splitlines()
    print(f"{len(lines)} lines, first {lines[:3]}")
    assert lines[:3] == ["corners 2", f"points {len(VTUNE)}", "corner tt"]
    found = search.read_curves(path)
    assert [curve.corner for curve in found] == ["tt", "ss_hot"]
    for mine, back in zip(written, found):
        assert np.allclose(back.vtune, mine.vtune, atol=1e-9)
        assert np.allclose(back.low, mine.low, atol=1e-4)
        assert np.allclose(back.high, mine.high, atol=1e-4)
    assert found[1].at(0, 0.4) == pytest.approx(2050.1235, abs=1e-9)


def test_truncated_curves_file_fails(tmp_path):
    path = tmp_path / "curves.txt"
    search.write_curves(path, [straight("tt", 2100.0, 2400.0, 2300.0, 2720.0)])
    path.write_text("\n".join(path.read_text().splitlines()[:50]) + "\n")
    with pytest.raises(search.SearchError):
        search.read_curves(path)


def test_parser_reads_a_known_summary():
    figures, failures = search.parse_output(SUMMARY)
    print(figures)
    assert figures == {"a_num": 35, "window": 512, "settle": 64, "reset_unknown": 3, "checks": 47531,
                       "failures": 2}
    assert len(failures) == 2 and failures[1].startswith("FAIL fdiv_missing ss_hot 1225")


def test_parser_fails_without_the_failures_line():
    text = "\n".join(line for line in SUMMARY.splitlines() if not line.startswith("failures"))
    with pytest.raises(search.SearchError, match="failures"):
        search.parse_output(text)


@pytest.mark.parametrize("garbled", ["checks = 47531 x", "failures = two", "reset_unknown: 0",
                                     "WARNING: something odd", "a_num = 35.5"])
def test_parser_fails_on_a_garbled_line(garbled):
    text = SUMMARY.replace("a_num = 35\n", f"a_num = 35\n{garbled}\n")
    print(f"garbled line {garbled!r}")
    with pytest.raises(search.SearchError, match="unreadable"):
        search.parse_output(text)


def test_parser_fails_when_failure_lines_and_count_differ():
    with pytest.raises(search.SearchError, match="failure lines"):
        search.parse_output(SUMMARY.replace("failures = 2", "failures = 3"))


def test_centred_weight_and_margin_of_straight_bands():
    # fL(1.0) 2250 and fH(1.0) 2510; the overlap runs from fH(0.4) 2300 to fL(1.6) 2400
    curve = straight("tt", 2100.0, 2400.0, 2300.0, 2720.0)
    centred = search.centred_weight(curve)
    print(f"centred weight {centred:.6f}, margins {search.decision_margin(curve, 0.25):.3f} at 0.25, "
          f"{search.decision_margin(curve, centred):.3f} centred")
    assert centred == pytest.approx(100.0 / 260.0, abs=1e-9)
    assert search.decision_margin(curve, centred) == pytest.approx(50.0, abs=1e-6)
    assert search.decision_margin(curve, 0.25) == pytest.approx(15.0, abs=1e-6)
    assert search.decision_margin(curve, 0.0) == pytest.approx(-50.0, abs=1e-6)
    assert search.decision_margin(curve, 0.75) == pytest.approx(-45.0, abs=1e-6)


def test_curve_has_no_point_off_its_grid():
    curve = straight("tt", 2100.0, 2400.0, 2300.0, 2720.0)
    with pytest.raises(search.SearchError):
        curve.at(0, 1.005)
