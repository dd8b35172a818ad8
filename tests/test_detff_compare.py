"""DETFF_X1 against sg13g2_dfrbp_1 bench arithmetic on ideal cells whose arcs are known by hand.

The ideal cells in cases/compare are the dual-edge core of cases/detff and a rising-edge core built
the same way. Each Q moves a set delay after its CLK edge, and the delays can change once in the
run (the shift) so that the two edges of one arc differ.
"""

import re
from pathlib import Path

import pytest

import decks

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "detff_vs_dfrbp.sp"
CASES = Path(__file__).resolve().parent / "cases" / "compare"
FIGURES = ("det_wrong", "dff_wrong", "det_rise_qrise_ps", "det_rise_qfall_ps", "det_fall_qrise_ps",
           "det_fall_qfall_ps", "dff_qrise_ps", "dff_qfall_ps", "det_slowest_ps", "dff_slowest_ps", "tcq_ratio")

# Arcs by the delay that sets them, and whether their edge comes after the cell's shift
DETFF_ARCS = {
    "det3": ("up_at_rise", False), "det9": ("up_at_rise", True),
    "det5": ("down_at_rise", False), "det13": ("down_at_rise", True),
    "det6": ("up_at_fall", False), "det12": ("up_at_fall", True),
    "det8": ("down_at_fall", False), "det10": ("down_at_fall", True),
}
DFRBP_ARCS = {"dff3": ("up", False), "dff7": ("up", True), "dff5": ("down", False), "dff11": ("down", True)}

# Tolerances
# Ramps are straight, the lossless lines delay them whole and the measures interpolate them, so
# crossings come out exact and the ratio of two of them nearly so.
CROSSING_PS, RATIO_REL = 1, 1e-3


def simulate(tmp_path, cell, deck=None):
    return decks.simulate(tmp_path, deck or DECK.read_text(), CASES / cell)


def figures(code, log):
    return decks.figures(code, log, FIGURES)


def assert_arcs(log, detff, dfrbp, detff_shift=0, dfrbp_shift=0):
    """Every printed arc against the cell's delay in ps, plus its shift where the edge is late."""
    found = decks.printed(log)
    for arcs, delays, shift in ((DETFF_ARCS, detff, detff_shift), (DFRBP_ARCS, dfrbp, dfrbp_shift)):
        for name, (delay, late) in arcs.items():
            expected = delays[delay] + (shift if late else 0)
            assert float(found[name]) / 1e-12 == pytest.approx(expected, abs=CROSSING_PS), name


def assert_figures(values, detff, dfrbp, det_slowest, dff_slowest, ratio):
    """The printed arc figures in ps, each cell's slowest arc and their ratio; no wrong edge."""
    assert values["det_wrong"] == 0
    assert values["dff_wrong"] == 0
    expected = {"det_rise_qrise_ps": detff["up_at_rise"], "det_rise_qfall_ps": detff["down_at_rise"],
                "det_fall_qrise_ps": detff["up_at_fall"], "det_fall_qfall_ps": detff["down_at_fall"],
                "dff_qrise_ps": dfrbp["up"], "dff_qfall_ps": dfrbp["down"],
                "det_slowest_ps": det_slowest, "dff_slowest_ps": dff_slowest}
    for name, ps in expected.items():
        assert values[name] == pytest.approx(ps, abs=CROSSING_PS), name
    assert values["tcq_ratio"] == pytest.approx(ratio, rel=RATIO_REL)


def test_ideal_cells_give_their_hand_figures(tmp_path):
    """DETFF_X1's Q rises 110 ps and falls 130 ps after a rising CLK edge, and rises 150 ps and
    falls 170 ps after a falling one. sg13g2_dfrbp_1's Q rises 140 ps and falls 160 ps after a
    rising edge. Each arc is taken at two edges of the same delay:

        arc                        edges   delay (ps)
        DETFF_X1 rise, Q up        3, 9    110
        DETFF_X1 rise, Q down      5, 13   130
        DETFF_X1 fall, Q up        6, 12   150
        DETFF_X1 fall, Q down      8, 10   170
        dfrbp_1 Q up               3, 7    140
        dfrbp_1 Q down             5, 11   160

    So det_slowest_ps is 170, dff_slowest_ps is 160 and tcq_ratio is 170 / 160 = 1.0625.
    """
    detff = {"up_at_rise": 110, "down_at_rise": 130, "up_at_fall": 150, "down_at_fall": 170}
    dfrbp = {"up": 140, "down": 160}
    code, log = simulate(tmp_path, "ideal.sp")
    values = figures(code, log)

    assert_arcs(log, detff, dfrbp)
    assert_figures(values, detff, dfrbp, 170, 160, 1.0625)


@pytest.mark.parametrize("cell, detff, dfrbp, slowest", [
    # DETFF_X1 rising Q up at 170 ps beats the slowest falling arc, Q down at 155. sg13g2_dfrbp_1
    # Q up at 150 ps beats Q down at 125. Ratio 170 / 150 = 1.1333.
    ("worst_at_rise.sp", {"up_at_rise": 170, "down_at_rise": 100, "up_at_fall": 120, "down_at_fall": 155},
     {"up": 150, "down": 125}, (170, 150, 170 / 150)),
    # DETFF_X1 falling Q up at 175 ps beats the slowest rising arc, Q down at 160. sg13g2_dfrbp_1
    # Q down at 145 ps beats Q up at 115. Ratio 175 / 145 = 1.2069.
    ("worst_at_fall.sp", {"up_at_rise": 100, "down_at_rise": 160, "up_at_fall": 175, "down_at_fall": 130},
     {"up": 115, "down": 145}, (175, 145, 175 / 145)),
])
def test_slowest_follows_the_slower_side(tmp_path, cell, detff, dfrbp, slowest):
    code, log = simulate(tmp_path, cell)
    values = figures(code, log)
    det_slowest, dff_slowest, ratio = slowest

    assert_arcs(log, detff, dfrbp)
    assert_figures(values, detff, dfrbp, det_slowest, dff_slowest, ratio)


@pytest.mark.parametrize("cell, detff, dfrbp, shift", [
    # Edges 9, 10, 12, 13 of DETFF_X1 and 7, 11 of sg13g2_dfrbp_1 are 30 ps slower
    ("later_slower.sp", {"up_at_rise": 100, "down_at_rise": 140, "up_at_fall": 110, "down_at_fall": 120},
     {"up": 120, "down": 100}, 30),
    # The same arcs 30 ps faster, so the first edge of each arc is the slower
    ("earlier_slower.sp", {"up_at_rise": 130, "down_at_rise": 170, "up_at_fall": 140, "down_at_fall": 150},
     {"up": 150, "down": 130}, -30),
])
def test_arc_takes_its_slower_edge(tmp_path, cell, detff, dfrbp, shift):
    """Both cells give the same slower edges in either order: DETFF_X1 rising Q up 130 ps,
    rising Q down 170, falling Q up 140 and falling Q down 150, and sg13g2_dfrbp_1 Q up 150 and
    Q down 130. So det_slowest_ps is 170, dff_slowest_ps is 150 and tcq_ratio is 1.1333.
    """
    code, log = simulate(tmp_path, cell)
    values = figures(code, log)

    assert_arcs(log, detff, dfrbp, shift, shift)
    slower = {"up_at_rise": 130, "down_at_rise": 170, "up_at_fall": 140, "down_at_fall": 150}
    assert_figures(values, slower, {"up": 150, "down": 130}, 170, 150, 170 / 150)


@pytest.mark.parametrize("cell, det_slowest, ratio", [("ratio_under.sp", 133.5, 0.89), ("ratio_over.sp", 136.5, 0.91)])
def test_ratio_near_limit_reads_on_its_side(tmp_path, cell, det_slowest, ratio):
    """DETFF_X1's slowest arc (rising CLK, Q up) over sg13g2_dfrbp_1's 150 ps (Q up), against
    the limit of 0.9."""
    values = figures(*simulate(tmp_path, cell))

    assert values["det_slowest_ps"] == pytest.approx(det_slowest, abs=CROSSING_PS)
    assert values["dff_slowest_ps"] == pytest.approx(150, abs=CROSSING_PS)
    assert values["tcq_ratio"] == pytest.approx(ratio, rel=RATIO_REL)
    assert (values["tcq_ratio"] > 0.9) == (ratio > 0.9)


def test_one_wrong_bit_is_counted(tmp_path):
    """The ideal cells' delays, with each Q inverted for 1 ns across the point where the bench
    judges edge 11. DETFF_X1 shows 1 against the bit 0 of edge 11 at 23.96 ns, and sg13g2_dfrbp_1
    shows 1 against the bit 0 of its edge 11 at 25.96 ns. Each window closes before the next CLK
    edge, so every arc keeps its value."""
    code, log = simulate(tmp_path, "flipped.sp")
    values = figures(code, log)

    assert values["det_wrong"] == 1
    assert values["dff_wrong"] == 1
    assert values["det_slowest_ps"] == pytest.approx(170, abs=CROSSING_PS)
    assert values["dff_slowest_ps"] == pytest.approx(160, abs=CROSSING_PS)


def test_output_stuck_low_is_wrong_and_fails(tmp_path):
    """The bits taken at edges 3 to 13 are 1 1 0 1 1 0 1 0 0 1 0. Q tied to VSS is wrong after
    the six edges with bit 1 (3, 4, 6, 7, 9 and 12) and never crosses VDD/2, so all eight arcs
    fail and with them det_slowest_ps and tcq_ratio. sg13g2_dfrbp_1 keeps its 160 ps."""
    code, log = simulate(tmp_path, "stuck_low.sp")
    found = decks.printed(log)

    assert float(found["det_wrong"]) == 6
    assert float(found["dff_wrong"]) == 0
    assert float(found["dff_slowest_ps"]) == pytest.approx(160, abs=CROSSING_PS)
    for arc in DETFF_ARCS:
        assert re.search(rf"(?m)^Error: measure\s+cross{arc}\s+when\(WHEN\) : out of interval", log), arc
    assert found["det_slowest_ps"] == "failed"
    assert found["tcq_ratio"] == "failed"
    with pytest.raises(ValueError, match="det3"):
        figures(code, log)


def test_rising_edge_flip_flop_is_wrong_and_fails(tmp_path):
    """A rising-edge flip-flop (Q up 120 ps, down 110 ps) in DETFF_X1's place keeps at each falling
    edge the bit of the rising edge before:

        edge          3   4   5   6   7   8   9  10  11  12  13
        bit           1   1   0   1   1   0   1   0   0   1   0
        Q             1   1   0   0   1   1   1   1   0   0   0
        wrong                     x       x       x       x

    So det_wrong is 4. Q still rises at edge 3 and falls at edge 5 on time. At edges 9 and 13 it
    already holds the bit, and it never rises after edge 11, so det9, det13 and det12 fail.
    """
    code, log = simulate(tmp_path, "rise_only.sp")
    found = decks.printed(log)

    assert float(found["det_wrong"]) == 4
    assert float(found["dff_wrong"]) == 0
    assert float(found["det3"]) / 1e-12 == pytest.approx(120, abs=CROSSING_PS)
    assert float(found["det5"]) / 1e-12 == pytest.approx(110, abs=CROSSING_PS)
    for arc in ("det9", "det13", "det12"):
        assert re.search(rf"(?m)^Error: measure\s+cross{arc}\s+when\(WHEN\) : out of interval", log), arc
    with pytest.raises(ValueError, match="failed"):
        figures(code, log)


def test_missed_falling_edge_fails_its_arcs(tmp_path):
    """With the rising-edge flip-flop in DETFF_X1's place, Q does not move at falling edges 6, 8, 10
    and 12, so every falling-edge arc must fail rather than measure a later edge."""
    code, log = simulate(tmp_path, "rise_only.sp")
    found = decks.printed(log)

    for arc in ("det6", "det12", "det8", "det10"):
        assert found[arc] == "failed", f"{arc} = {found[arc]}"
    assert found["det_fall_qrise_ps"] == "failed"
    assert found["det_fall_qfall_ps"] == "failed"
    assert found["det_slowest_ps"] == "failed"


# A failed det9 or dff5 still leaves numbers printed for det_slowest_ps or tcq_ratio, so the
# failure line must reject the run
@pytest.mark.parametrize("old, new, reason", [
    ("when v(qdet)={vdd/2} rise=1 from={e9}", "when v(qdel)={vdd/2} rise=1 from={e9}", "det"),
    ("when v(qdff)={vdd/2} fall=1 from={e5}", "when v(qdff={vdd/2} fall=1 from={e5}", "dff5"),
    ("find v(qdff) at={e10+half-0.1n}", "find v(qdf) at={e10+half-0.1n}", "dff_wrong"),
    ("max(det8, det10)", "max(det8, det01)", "det_fall_qfall_ps"),
    (".meas tran dff11 ", "* .meas tran dff11 ", "dff_qfall_ps"),
    (".meas tran tcq_ratio ", "* .meas tran tcq_ratio ", "tcq_ratio was not printed"),
])
def test_garbled_or_missing_measure_fails(tmp_path, old, new, reason):
    deck = DECK.read_text()
    assert deck.count(old) == 1

    with pytest.raises(ValueError, match=reason):
        figures(*simulate(tmp_path, "ideal.sp", deck.replace(old, new)))
