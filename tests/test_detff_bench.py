"""DETFF_X1 topology bench arithmetic against ideal cells whose figures are known by hand.

Each ideal cell in cases/detff is a wrapper around core.sp, whose nets move a set delay after
the CLK edge (lossless lines give the delays) and whose supply current is set by parameters.
"""

import re
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "detff_topology.sp"
CASES = Path(__file__).resolve().parent / "cases" / "detff"
FIGURES = ("wrong", "overlap_ps", "crowbar_fc", "idd_ua", "gap_ps", "dip_pct", "keeper_ps", "tcq_rise_ps",
           "tcq_fall_ps")

# Tolerances
# Ramps are straight and the measures interpolate them, so crossings come out exact. A gate
# condition switches between two time points at most 5 ps apart, and an integral takes half of
# that step, so each gap is within 5 ps and a sum of two overlaps within 10 ps.
CROSSING_PS, GAP_PS = 1, 5


def simulate(tmp_path, cell, deck=None):
    return decks.simulate(tmp_path, deck or DECK.read_text(), CASES / cell)


def figures(code, log):
    return decks.figures(code, log, FIGURES)


def test_ideal_cell_gives_its_hand_figures(tmp_path):
    """The core's own delays: Q 120 ps after a rising and 160 ps after a falling CLK edge, SCN on
    at 60 ps, SCP at 180, CTN at 100, CTP at 140, and the outgoing CTP, CTN, SCP or SCN off at 20.

    The outgoing stage stops at the edge when CLK is in its stack (an upper pull-up or lower
    pull-down), and at 20 ps when its clock gate turns it off. The incoming stage starts when its
    data gate (SCN for a 1, SCP for a 0) or its clock gate (CTN for a 0, CTP for a 1) turns on:

        edge        3    4    5    6    7    8    9   10   11   12
        CLK       up  down  up  down  up  down  up  down  up  down
        bit         1    0    0    1    1    1    0    0    1    0
        stops       0    0    0   20   20    0   20   20    0    0
        starts     60  180  100  140   60  140  100  180   60  180
        gap        60  180  100  120   40  140   80  160   60  180

    So gap_ps is 180, keeper_ps is CTP's 140 at edges 6 and 8, and no stage starts before the other
    stops. On a 50 ps ramp a gate counts for the crowbar from 12.5 ps before its VDD/2 crossing
    when turning on, and until 12.5 ps after it when turning off. Every handover leaves 40 ps or
    more between the two crossings, so the crowbar window stays empty. The leakage is 1.2 V over
    2.4 MOhm, 0.5 uA.
    """
    code, log = simulate(tmp_path, "ideal.sp")
    values = figures(code, log)
    found = decks.printed(log)

    assert values["wrong"] == 0
    assert values["overlap_ps"] == 0
    assert values["crowbar_fc"] == 0
    assert values["dip_pct"] == pytest.approx(0, abs=0.01)
    assert values["idd_ua"] == pytest.approx(0.5, rel=0.01)
    assert values["tcq_rise_ps"] == pytest.approx(120, abs=CROSSING_PS)
    assert values["tcq_fall_ps"] == pytest.approx(160, abs=CROSSING_PS)
    assert values["keeper_ps"] == pytest.approx(140, abs=CROSSING_PS)
    assert values["gap_ps"] == pytest.approx(180, abs=GAP_PS)
    for edge, gap in zip(range(3, 13), (60, 180, 100, 120, 40, 140, 80, 160, 60, 180)):
        assert float(found[f"gap{edge}"]) / 1e-12 == pytest.approx(gap, abs=GAP_PS), edge


def test_output_stuck_low_is_wrong_and_fails(tmp_path):
    """Q tied to VSS is wrong after the judged edges with bit 1 (3, 6, 7, 8 and 11) and never
    crosses VDD/2, so the clock-to-Q measures fail."""
    code, log = simulate(tmp_path, "stuck_low.sp")

    assert float(decks.printed(log)["wrong"]) == 5
    assert re.search(r"(?m)^tcq_rise_ps\s*=\s*failed", log)
    with pytest.raises(ValueError, match="tcq"):
        figures(code, log)


@pytest.mark.parametrize("cell, ctn_on, ctp_on", [
    ("overlap_rise.sp", 70, 110),
    ("overlap_fall.sp", 110, 60),
])
def test_overlapping_stages_give_overlap_and_crowbar(tmp_path, cell, ctn_on, ctp_on):
    """The outgoing CTP, CTN, SCP and SCN turn off 150 ps after the edge. That makes a fight
    where Q changes and the stage that held it is stopped by its clock gate rather than by CLK.
    At edge 9 (CLK rising, Q falling) the upper pull-down holds until CTP falls at 150 ps while
    the lower pull-up starts as CTN falls at ctn_on. At edge 6 (CLK falling, Q rising) the lower
    pull-up holds until CTN rises at 150 ps while the upper pull-down starts as CTP rises at
    ctp_on. overlap_ps is the sum over the run.

    The crowbar window opens and closes 12.5 ps outside the VDD/2 crossings. The core scales its
    100 uA so that a fight of t ps draws 100 uA times t of charge, and the window adds the leakage
    of 0.5 uA over t + 25 ps. In uA times ps that is 1e-3 fC. The crowbar has ended 175 ps after the edge,
    long before the supply window opens 3 ns after it, so idd_ua stays at the leakage.
    """
    fights = {9: 150 - ctn_on, 6: 150 - ctp_on}
    charges = {edge: (100 * t + 0.5 * (t + 25)) * 1e-3 for edge, t in fights.items()}
    code, log = simulate(tmp_path, cell)
    values = figures(code, log)

    assert values["wrong"] == 0
    assert values["overlap_ps"] == pytest.approx(sum(fights.values()), abs=2 * GAP_PS)
    assert values["crowbar_fc"] == pytest.approx(max(charges.values()), rel=0.02)
    assert values["idd_ua"] == pytest.approx(0.5, rel=0.01)

    # Per fight, the window's integral of the supply current carried in uA
    for edge, charge in charges.items():
        assert float(decks.printed(log)[f"crow{edge}"]) * 1e-6 / 1e-15 == pytest.approx(charge, rel=0.02), edge


@pytest.mark.parametrize("cell, leak_ua", [("leak_over.sp", 1.05), ("leak_under.sp", 0.95)])
def test_leakage_near_limit_reads_on_its_side(tmp_path, cell, leak_ua):
    values = figures(*simulate(tmp_path, cell))

    assert values["idd_ua"] == pytest.approx(leak_ua, rel=0.01)
    assert (values["idd_ua"] > 1) == (leak_ua > 1)


@pytest.mark.parametrize("cell, expected", [
    # Gap: SCN on at 200 ps at edges 3 and 11, against at most 120 at falling edges. Keeper: CTN
    # at 150 ps against CTP at 120. Supply: 0.3 uA more while CLK is high. Q: up 150 ps against
    # down 90 at rising edges, up 190 ps (edge 6) against down 110 (edges 4 and 12) at falling.
    ("largest_at_rise.sp", {"gap_ps": 200, "keeper_ps": 150, "idd_ua": 0.8, "tcq_rise_ps": 150, "tcq_fall_ps": 190}),
    # Gap: SCP on at 190 ps at edges 4 and 12, against at most 120 at rising edges. Keeper: CTP
    # at 160 ps against CTN at 120. Supply: 0.2 uA more while CLK is low. Q: down 170 ps (edge 9)
    # against up 90 (edges 3 and 11) at rising edges, down 200 ps against up 130 at falling.
    ("largest_at_fall.sp", {"gap_ps": 190, "keeper_ps": 160, "idd_ua": 0.7, "tcq_rise_ps": 170, "tcq_fall_ps": 200}),
])
def test_maximum_follows_the_larger_side(tmp_path, cell, expected):
    values = figures(*simulate(tmp_path, cell))

    assert values["wrong"] == 0
    assert values["gap_ps"] == pytest.approx(expected["gap_ps"], abs=GAP_PS)
    assert values["keeper_ps"] == pytest.approx(expected["keeper_ps"], abs=CROSSING_PS)
    assert values["idd_ua"] == pytest.approx(expected["idd_ua"], rel=0.01)
    assert values["tcq_rise_ps"] == pytest.approx(expected["tcq_rise_ps"], abs=CROSSING_PS)
    assert values["tcq_fall_ps"] == pytest.approx(expected["tcq_fall_ps"], abs=CROSSING_PS)


@pytest.mark.parametrize("cell, dip_mv", [("dip_dcn.sp", 120), ("dip_dcp.sp", 180)])
def test_storage_node_dip_follows_the_larger_node(tmp_path, cell, dip_mv):
    """The held level of DCN or DCP moved towards the other rail, in percent of 1.2 V."""
    values = figures(*simulate(tmp_path, cell))

    assert values["wrong"] == 0
    assert values["dip_pct"] == pytest.approx(dip_mv / 12, abs=0.05)


def test_cell_without_ctp_fails(tmp_path):
    """The bench's wiring capacitor still gives x1.ctp a node, so ngspice runs on with a singular
    matrix there and the measures on CTP fail instead of the run."""
    code, log = simulate(tmp_path, "no_ctp.sp")

    assert re.search(r"check node x1\.ctp", log)
    with pytest.raises(ValueError, match="failed"):
        figures(code, log)


# A failed keep5 still leaves a number printed for keeper_ps, so its failure line must reject the run
@pytest.mark.parametrize("old, new, reason", [
    ("targ v(x1.ctn) val={vdd/2} fall=1 td={e5}", "targ v(x1.ctm) val={vdd/2} fall=1 td={e5}", "keep5"),
    ("find v(q) at={e7+half-0.1n}", "find v(g) at={e7+half-0.1n}", "wrong"),
    (".meas tran keeper_ps ", "* .meas tran keeper_ps ", "keeper_ps was not printed"),
])
def test_garbled_or_missing_measure_fails(tmp_path, old, new, reason):
    deck = DECK.read_text()
    assert deck.count(old) == 1

    with pytest.raises(ValueError, match=reason):
        figures(*simulate(tmp_path, "ideal.sp", deck.replace(old, new)))
