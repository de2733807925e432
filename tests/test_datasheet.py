"""Tests of the datasheet's readers"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from devtank import datasheet  # noqa: E402
from devtank.datasheet import DatasheetError  # noqa: E402

VALUES = """row,where,value,unit,netlist
band_bottom,tt,2.14468,GHz,schematic
band_bottom,ff_hot,2.22012,GHz,schematic
tail_off,ss_cold,0.167,uA,schematic
"""

LOG = """model: tt, block simulations done in 26 s, vvar 1.530 V
tail_low            =  2.591787e-03 from=  5.000000e-08 to=  6.000500e-08
tail_low_ma = 2.59179
off_supply_ua = 428.751
pn_1mhz_dbc = -118.121
"""


def tune_text(rows=None):
    lines = ["sim: done in 266 s", "band  vtune_V     f_GHz   tank_V    out_V   idd_mA"]
    for band, vtune in rows or datasheet.TUNE_ROWS:
        lines.append(f"   {band}     {vtune:.2f}   {2.1 + band * 0.2 + vtune * 0.3:.5f}   1.3000   0.7000    4.200")
    return "\n".join(lines + ["f_low_ghz = 2.22"]) + "\n"


def test_values_by_row_and_corner():
    found = datasheet.read_values(VALUES, "values.csv")
    assert found["band_bottom"] == {"tt": 2.14468, "ff_hot": 2.22012}
    assert found["tail_off"]["ss_cold"] == 0.167


@pytest.mark.parametrize("text", [
    "row,value\nband_bottom,2.1\n",
    VALUES.replace("2.22012", "2.2x"),
    VALUES + "kvco,tt,493\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_raise(text):
    with pytest.raises(DatasheetError):
        datasheet.read_values(text, "values.csv")


def test_printed_lines():
    found = datasheet.read_printed(LOG, "run.log", ["tail_low_ma", "off_supply_ua"])
    assert found == {"tail_low_ma": 2.59179, "off_supply_ua": 428.751, "pn_1mhz_dbc": -118.121}


def test_printed_missing_or_garbled_raises():
    with pytest.raises(DatasheetError, match="open_supply_ua"):
        datasheet.read_printed(LOG, "run.log", ["open_supply_ua"])
    with pytest.raises(DatasheetError, match="tail_low_ma"):
        datasheet.read_printed(LOG.replace("2.59179", "2.59.179"), "run.log")
    with pytest.raises(DatasheetError):
        datasheet.read_printed("tail_on_ns = nan\n", "run.log")


def test_tune_table():
    table = datasheet.read_tune_table(tune_text(), "post.log")
    assert table.shape == (26, 6)
    assert table[13, 0] == 1 and table[13, 1] == pytest.approx(0.4)
    assert table[0, 2] == pytest.approx(2.22)


def test_garbled_tune_table_raises():
    with pytest.raises(DatasheetError, match="0.4 to 1.6 V"):
        datasheet.read_tune_table(tune_text(datasheet.TUNE_ROWS[:-1]), "post.log")
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.read_tune_table(tune_text().replace("1.3000   0.7000", "1.3000"), "post.log")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_tune_table(tune_text().replace("4.200", "4.2O0", 1), "post.log")
    with pytest.raises(DatasheetError, match="0 tune tables"):
        datasheet.read_tune_table(LOG, "post.log")
