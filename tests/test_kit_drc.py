"""Tests of the kit's full KLayout deck check (layout/kit_drc.py), on shapes drawn here"""

import sys
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import kit_drc  # noqa: E402

DBU = 0.001
DECK_LINES = "tiles(1000.um)\nFEOL    = false # front-end-of-line checks\ndeep\nthreads(4)\nverbose(true)\n"


def region(*boxes):
    """A region of boxes given in um."""
    found = kdb.Region()
    for x0, y0, x1, y1 in boxes:
        found.insert(kdb.DBox(x0, y0, x1, y1).to_itype(DBU))
    return found.merged()


def polygon(x0, y0, x1, y1):
    return krdb.RdbItemValue(kdb.DPolygon(kdb.DBox(x0, y0, x1, y1)))


def edge_pair(first, second):
    return krdb.RdbItemValue(kdb.DEdgePair(kdb.DEdge(*first), kdb.DEdge(*second)))


@pytest.fixture
def regions():
    """A two-finger device (gates at 1.0 and 2.0 um, 0.15 long), a resistor slot on poly and a tap."""
    return {
        "diff": region((0.0, 0.0, 3.5, 10.0)),
        "poly": region((1.0, -0.5, 1.15, 10.5), (2.0, -0.5, 2.15, 10.5), (10.0, 0.0, 10.35, 4.0)),
        "licon": region((0.3, 1.0, 0.47, 1.17), (1.5, 1.0, 1.67, 1.17), (2.6, 1.0, 2.77, 1.17),
                        (10.08, 0.5, 10.27, 2.5), (20.0, 0.5, 20.19, 2.5)),
        "tap": region((19.8, 0.0, 20.4, 3.0)),
    }


def test_deck_copy_turns_on_front_end_rules(tmp_path):
    deck = tmp_path / "kit" / "deck.lydrc"
    deck.parent.mkdir()
    deck.write_text(DECK_LINES)
    folder = tmp_path / "copy"
    folder.mkdir()
    text = kit_drc.deck_copy(deck, folder).read_text()
    assert "FEOL = true" in text and "threads(1)" in text and "verbose(false)" in text
    assert "FEOL    = false" not in text and deck.read_text() == DECK_LINES


@pytest.mark.parametrize("lines", [DECK_LINES.replace("FEOL    = false", "FEOL = maybe"),
                                   DECK_LINES + "threads(2)\n"], ids=["no_feol_line", "two_threads_lines"])
def test_deck_copy_refuses_a_deck_it_does_not_know(tmp_path, lines):
    deck = tmp_path / "deck.lydrc"
    deck.write_text(lines)
    with pytest.raises(kit_drc.CheckError):
        kit_drc.deck_copy(deck, tmp_path)


def test_missing_deck_is_an_error(tmp_path):
    with pytest.raises(kit_drc.CheckError, match="missing"):
        kit_drc.deck_copy(tmp_path / "none.lydrc", tmp_path)


def test_touching_edges_keep_the_wide_metal_rule(regions):
    found = {"m3.3ab": [edge_pair((0, 5, 4, 5), (3, 5, 0, 5)), edge_pair((0, 5, 4, 5), (3, 5.3, 0, 5.3))]}
    broken, kept = kit_drc.judge(found, regions, DBU)
    assert kept == {"m3.3ab": 1} and len(broken["m3.3ab"]) == 1


def test_only_a_resistor_slot_off_tap_keeps_licon_7(regions):
    found = {"licon.7": [polygon(10.08, 0.5, 10.27, 2.5), polygon(20.0, 0.5, 20.19, 2.5),
                         polygon(1.5, 1.0, 1.67, 1.17)]}
    broken, kept = kit_drc.judge(found, regions, DBU)
    assert kept == {"licon.7": 1} and len(broken["licon.7"]) == 2


def test_a_source_or_drain_without_licon_breaks_licon_12(regions):
    marker = polygon(0.0, 0.0, 3.5, 10.0)
    broken, kept = kit_drc.judge({"licon.12": [marker]}, regions, DBU)
    assert kept == {"licon.12": 1} and not broken
    regions["licon"] = regions["licon"] - region((2.5, 0.5, 3.0, 1.5))
    broken, kept = kit_drc.judge({"licon.12": [marker]}, regions, DBU)
    assert not kept and len(broken["licon.12"]) == 1


def test_any_other_marker_breaks_its_rule(regions):
    found = {"licon.15": [edge_pair((6.785, 39.5, 6.785, 39.8), (6.875, 39.55, 6.875, 39.72))], "npc.1": []}
    broken, kept = kit_drc.judge(found, regions, DBU)
    assert list(broken) == ["licon.15"] and not kept


def report(path, names):
    database = krdb.ReportDatabase("test")
    for name in names:
        database.create_category(name)
    database.save(str(path))
    return path


def test_report_without_the_front_end_rules_is_an_error(tmp_path):
    path = report(tmp_path / "report.lyrdb", ["m2.3ab", "licon.7"])
    with pytest.raises(kit_drc.CheckError, match="lacks the rules"):
        kit_drc.read_markers(path)
    found = kit_drc.read_markers(report(tmp_path / "whole.lyrdb", kit_drc.REQUIRED))
    assert found == {name: [] for name in kit_drc.REQUIRED}


def test_missing_layout_fails(tmp_path, capsys):
    assert kit_drc.main([str(tmp_path / "none.gds")]) == 2
    assert "could not run" in capsys.readouterr().out
