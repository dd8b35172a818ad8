"""Drive bench arithmetic against ideal switched resistors, and its failures."""

import math
import re
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "drive.sp"
CASES = Path(__file__).resolve().parent / "cases" / "drive"
FIGURES = ("inv_rise_kohm", "inv_fall_kohm", "einv_rise_kohm", "einv_fall_kohm",
           "einv_rise_ratio", "einv_fall_ratio", "inv_balance")

# Switch resistances of the ideal cells, in kOhm
INV_RISE, INV_FALL, EINV_RISE, EINV_FALL = 6, 4, 8, 5


def simulate(tmp_path, cells, deck=None):
    return decks.simulate(tmp_path, deck or DECK.read_text(), CASES / cells)


def figures(code, log):
    return decks.figures(code, log, FIGURES)


def test_ideal_cells_give_their_resistance(tmp_path):
    values = figures(*simulate(tmp_path, "ideal_cells.sp"))

    # A resistor switched at the input's 50 % point reaches 50 % after ln 2 RC
    for name, kohm in (("inv_rise_kohm", INV_RISE), ("inv_fall_kohm", INV_FALL),
                       ("einv_rise_kohm", EINV_RISE), ("einv_fall_kohm", EINV_FALL)):
        assert values[name] == pytest.approx(math.log(2) * kohm, rel=0.1), name

    assert values["einv_rise_ratio"] == pytest.approx(EINV_RISE / INV_RISE, rel=0.1)
    assert values["einv_fall_ratio"] == pytest.approx(EINV_FALL / INV_FALL, rel=0.1)
    assert values["inv_balance"] == pytest.approx(INV_RISE / INV_FALL, rel=0.1)


def test_output_that_never_switches_fails(tmp_path):
    code, log = simulate(tmp_path, "stuck_cells.sp")

    assert re.search(r"(?m)^einv_fall_kohm\s*=\s*failed", log)
    with pytest.raises(ValueError, match="failed"):
        figures(code, log)


@pytest.mark.parametrize("old, new, reason", [
    ("targ v(y_inv20) val={vdd/2} fall=1", "targ v(y_inv2o) val={vdd/2} fall=1", "failed"),
    (".meas tran inv_balance ", "* .meas tran inv_balance ", "inv_balance was not printed"),
])
def test_garbled_or_missing_measure_fails(tmp_path, old, new, reason):
    deck = DECK.read_text()
    assert deck.count(old) == 1

    with pytest.raises(ValueError, match=reason):
        figures(*simulate(tmp_path, "ideal_cells.sp", deck.replace(old, new)))
