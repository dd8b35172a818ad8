"""Drive bench arithmetic against ideal switched resistors, and its failures."""

import math
import re
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "drive.sp"
CASES = Path(__file__).resolve().parent / "cases" / "drive"
GLITCHES = ("mux_glitch_1rise_pct", "mux_glitch_1fall_pct", "mux_glitch_0rise_pct", "mux_glitch_0fall_pct")
FIGURES = ("inv_rise_kohm", "inv_fall_kohm", "einv_rise_kohm", "einv_fall_kohm",
           "einv_rise_ratio", "einv_fall_ratio", "inv_balance",
           "mux_rise_kohm", "mux_fall_kohm", "mux_rise_ratio", "mux_fall_ratio", "mux_glitch_pct") + GLITCHES

# Switch resistances of the ideal cells, in kOhm
INV_RISE, INV_FALL, EINV_RISE, EINV_FALL, MUX_RISE, MUX_FALL = 6, 4, 8, 5, 9, 5

# Select glitches of the ideal MUX2_X1 in percent of VDD, as its file sets them:
# A0 = A1 = 1 with S rising and falling, then A0 = A1 = 0 with S rising and falling
GLITCH_PARAMS = ".param mux_glitch_1rise=2 mux_glitch_1fall=3 mux_glitch_0rise=4 mux_glitch_0fall=5"


def simulate(tmp_path, cells, deck=None):
    return decks.simulate(tmp_path, deck or DECK.read_text(), CASES / cells)


def simulate_glitches(tmp_path, rise1, fall1, rise0, fall0):
    """The deck on the ideal cells, with the MUX2_X1 select glitches set to these percentages."""
    cells = (CASES / "ideal_cells.sp").read_text()
    assert cells.count(GLITCH_PARAMS) == 1
    path = tmp_path / "glitch_cells.sp"
    path.write_text(cells.replace(GLITCH_PARAMS, f".param mux_glitch_1rise={rise1} mux_glitch_1fall={fall1} "
                                                 f"mux_glitch_0rise={rise0} mux_glitch_0fall={fall0}"))
    return decks.simulate(tmp_path, DECK.read_text(), path)


def figures(code, log):
    return decks.figures(code, log, FIGURES)


def test_ideal_cells_give_their_resistance(tmp_path):
    values = figures(*simulate(tmp_path, "ideal_cells.sp"))

    # A resistor switched at the input's 50 % point reaches 50 % after ln 2 RC
    for name, kohm in (("inv_rise_kohm", INV_RISE), ("inv_fall_kohm", INV_FALL),
                       ("einv_rise_kohm", EINV_RISE), ("einv_fall_kohm", EINV_FALL),
                       ("mux_rise_kohm", MUX_RISE), ("mux_fall_kohm", MUX_FALL)):
        assert values[name] == pytest.approx(math.log(2) * kohm, rel=0.1), name

    assert values["einv_rise_ratio"] == pytest.approx(EINV_RISE / INV_RISE, rel=0.1)
    assert values["einv_fall_ratio"] == pytest.approx(EINV_FALL / INV_FALL, rel=0.1)
    assert values["inv_balance"] == pytest.approx(INV_RISE / INV_FALL, rel=0.1)


def test_ideal_mux_gives_its_resistance_and_ratios(tmp_path):
    values = figures(*simulate(tmp_path, "ideal_cells.sp"))

    # By hand: ln 2 x 9k = 6.24 kOhm rising and ln 2 x 5k = 3.47 kOhm falling, over INV_X1's
    # 6k and 4k: 1.5 and 1.25. Twice the resistance, or the edges swapped (5/6 = 0.83,
    # 9/4 = 2.25), falls well outside 10 %.
    assert values["mux_rise_kohm"] == pytest.approx(6.24, rel=0.1)
    assert values["mux_fall_kohm"] == pytest.approx(3.47, rel=0.1)
    assert values["mux_rise_ratio"] == pytest.approx(1.5, rel=0.1)
    assert values["mux_fall_ratio"] == pytest.approx(1.25, rel=0.1)


@pytest.mark.parametrize("glitches", [
    (10.5, 3, 4, 5),   # data 1, S rise largest
    (2, 10.5, 4, 5),   # data 1, S fall largest
    (2, 3, 10.5, 5),   # data 0, S rise largest
    (2, 3, 4, 10.5),   # data 0, S fall largest
    (5, 4, 3, 2),      # the defaults reversed: data 1, S rise largest
], ids=["1rise", "1fall", "0rise", "0fall", "reversed"])
def test_glitch_is_the_largest_of_the_four_cases(tmp_path, glitches):
    values = figures(*simulate_glitches(tmp_path, *glitches))

    # Each case reads its own glitch, so no instance is wired to another case's data or edge
    for name, pct in zip(GLITCHES, glitches):
        assert values[name] == pytest.approx(pct, abs=0.05), name
    assert values["mux_glitch_pct"] == pytest.approx(max(glitches), abs=0.05)


def test_glitch_just_past_the_limit_reads_past_it(tmp_path):
    # The spec row's limit is 10 %: 10.2 % must read above it, in percent rather than a fraction
    values = figures(*simulate_glitches(tmp_path, 2, 3, 10.2, 5))
    assert 10.1 < values["mux_glitch_pct"] < 10.3


def test_glitch_past_the_rail_counts_and_none_reads_zero(tmp_path):
    # A negative glitch drives Y beyond the rail it holds, above VDD at data 1 and below VSS at 0
    glitches = (-6, -3, -8, -7)
    values = figures(*simulate_glitches(tmp_path, *glitches))
    for name, pct in zip(GLITCHES, glitches):
        assert values[name] == pytest.approx(-pct, abs=0.05), name
    assert values["mux_glitch_pct"] == pytest.approx(8, abs=0.05)

    quiet = figures(*simulate_glitches(tmp_path, 0, 0, 0, 0))
    assert 0 <= quiet["mux_glitch_pct"] < 0.01


def test_output_that_never_switches_fails(tmp_path):
    code, log = simulate(tmp_path, "stuck_cells.sp")

    assert re.search(r"(?m)^einv_fall_kohm\s*=\s*failed", log)
    assert re.search(r"(?m)^mux_rise_kohm\s*=\s*failed", log)
    assert re.search(r"(?m)^mux_rise_ratio\s*=\s*failed", log)
    with pytest.raises(ValueError, match="failed"):
        figures(code, log)


@pytest.mark.parametrize("old, new, reason", [
    ("targ v(y_inv20) val={vdd/2} fall=1", "targ v(y_inv2o) val={vdd/2} fall=1", "failed"),
    (".meas tran inv_balance ", "* .meas tran inv_balance ", "inv_balance was not printed"),
    ("targ v(y_mux20) val={vdd/2} rise=1", "targ v(y_mux2o) val={vdd/2} rise=1", "failed"),
    ("max v(y_0fall) from={fall_at}", "max v(y_0fa11) from={fall_at}", "failed"),
    (".meas tran mux_fall_ratio ", "* .meas tran mux_fall_ratio ", "mux_fall_ratio was not printed"),
    (".meas tran mux_glitch_pct ", "* .meas tran mux_glitch_pct ", "mux_glitch_pct was not printed"),
])
def test_garbled_or_missing_measure_fails(tmp_path, old, new, reason):
    deck = DECK.read_text()
    assert deck.count(old) == 1

    with pytest.raises(ValueError, match=reason):
        figures(*simulate(tmp_path, "ideal_cells.sp", deck.replace(old, new)))
