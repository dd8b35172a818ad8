"""DETFF_X1 topology study: pulse search, ideal-handover copies, and the runs that confirm them."""

import re

import pytest

from cadmux import detff_study as study
from cadmux.detff_study import StudyError

# Pulse search

def counted(threshold):
    """A stand-in for the simulator that stores from `threshold` ps on, and counts its calls."""
    calls = []

    def stores(width):
        calls.append(width)
        return width >= threshold

    return stores, calls


@pytest.mark.parametrize("threshold", [26, 80, 81, 512, 999, 1000])
def test_bisect_finds_the_threshold_in_a_fixed_count(threshold):
    stores, calls = counted(threshold)
    assert study.bisect(stores) == threshold
    assert len(calls) <= 2 + 10


@pytest.mark.parametrize("threshold, message", [(25, "already stores"), (1001, "does not store")])
def test_bisect_refuses_a_range_without_both_ends(threshold, message):
    stores, _ = counted(threshold)
    with pytest.raises(StudyError, match=message):
        study.bisect(stores)


def test_narrowest_high_pulse_binds_in_a_fine_sweep(tmp_path):
    """Second simulation of the search's figure at tt (80 ps), a run either side and 30 % shorter."""
    stores = study.pulse_runner("tt", True, tmp_path)
    assert [stores(78), stores(79), stores(80), stores(81)] == [False, False, True, True]
    assert not stores(round(study.SHORTER * 80))


def test_pulse_deck_fails_without_its_measure(tmp_path, monkeypatch):
    deck = study.PULSE.read_text().replace(".meas tran q_end", ".meas tran q_later")
    monkeypatch.setattr(study, "PULSE", tmp_path / "pulse.sp")
    study.PULSE.write_text(deck)
    with pytest.raises(StudyError, match="q_end was not printed"):
        study.pulse_runner("tt", True, tmp_path / "runs")(200)


# Ideal-handover copies

def test_ideal_copy_switches_the_trigger_enabled_stacks_on_clock_levels():
    cell = study.spice_cell(study.CELL.read_text())
    copy = study.ideal_handover(cell, 1.2)
    assert "SVSS_UPPER VSS_UPPER VSS VSS CLK sw_clk_low" in copy
    assert "SVDD_LOWER VDD_LOWER VDD CLK VSS sw_clk_high" in copy
    assert "vt=-0.6" in copy and "vt=0.6" in copy

    # Only the stacks enabled by CTP and CTN move to a switched rail, and QB keeps every drain
    moved = sorted(line.split()[0] for line in copy.splitlines()
                   if line.startswith("XM") and ("_UPPER" in line or "_LOWER" in line))
    assert moved == ["XMN10", "XMP17"]
    on_qb = [line.split()[0] for line in copy.splitlines() if line.startswith("XM") and "QB" in line.split()[1:4:2]]
    assert sorted(on_qb) == ["XMN17", "XMN9", "XMP11", "XMP18"]
    assert "CLKB_IDEAL" not in copy


def test_ideal_copy_needs_two_trigger_enabled_stacks():
    cell = study.spice_cell(study.CELL.read_text()).replace("XMN10 u6 CTP VSS VSS", "XMN10 u6 CLK VSS VSS")
    with pytest.raises(StudyError, match="1 output stacks are enabled by a trigger"):
        study.ideal_handover(cell, 1.2)


def test_ideal_enables_copy_rewires_the_trigger_enables_only():
    cell = study.spice_cell(study.CELL.read_text())
    copy = study.ideal_handover(cell, 1.08, enables=True)
    rewired = sorted(line.split()[0] for line in copy.splitlines() if line.startswith("XM") and "CLKB_IDEAL" in line)
    assert rewired == ["XMN10", "XMP17"]
    assert "BCLKB CLKB_IDEAL VSS V = 1.08 - v(CLK, VSS)" in copy


def test_ideal_copy_needs_both_stages():
    cell = study.spice_cell(study.CELL.read_text())
    without_lower = "\n".join(line for line in cell.splitlines() if not re.match(r"XM(P18|N17) ", line))
    with pytest.raises(StudyError, match="lower output stage has 0 data devices"):
        study.ideal_handover(without_lower, 1.2)


# Runs

def test_figures_refuse_an_error_a_failed_measure_and_a_garbled_value():
    assert study.figures("tcq3 = 1.2e-10\nwrong = 0\n") == {"tcq3": 1.2e-10, "wrong": 0.0}
    for log in ("Error: no such node\n", " .meas tran q_end find v(q) at=1n failed!\n", "wrong = nan\n",
                "wrong = 1.2.3\n"):
        with pytest.raises(StudyError):
            study.figures(log)


def test_simulate_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(StudyError, match="PDK_ROOT is not set"):
        study.simulate(study.PULSE.read_text(), "", "tt", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(StudyError, match="no ngspice set-up"):
        study.simulate(study.PULSE.read_text(), "", "tt", tmp_path)


def test_crossed_deck_needs_each_stage_condition_once(monkeypatch, tmp_path):
    deck = study.TOPOLOGY.read_text().replace("(v(x1.ctn) < vdd/2", "(v(x1.ctn) <= vdd/2")
    monkeypatch.setattr(study, "TOPOLOGY", tmp_path / "topology.sp")
    study.TOPOLOGY.write_text(deck)
    with pytest.raises(StudyError, match="0 stage conditions"):
        study.crossed_deck()


def test_unknown_corner_is_refused(capsys):
    assert study.main(["pulse", "--corner", "nokit"]) == 2
    assert "no corner nokit" in capsys.readouterr().err


def test_crossed_enables_fight_where_the_cell_does_not(tmp_path):
    """Second simulation of the overlap and crowbar rows: the variant fails both, the cell neither."""
    runs = study.crossed("tt", tmp_path)
    variant, cell = runs["crossed"], runs["cell"]
    assert variant["wrong"] == cell["wrong"] == 0
    assert variant["overlap_ps"] > 100 and cell["overlap_ps"] == 0
    assert variant["crowbar_fc"] > 5 > cell["crowbar_fc"]


def test_deck_without_end_is_refused(tmp_path):
    deck = study.PULSE.read_text().replace(".end", "* no end")
    with pytest.raises(StudyError, match="does not close with .end"):
        study.simulate(deck, "", "tt", tmp_path)


def test_bisect_refuses_ends_off_its_grid():
    """With the wide end half a step off the grid the middle never moves, so no width is found."""
    stores, _ = counted(26)
    with pytest.raises(StudyError, match="between 25 and 26.5 ps, not within 1 ps"):
        study.bisect(stores, narrowest=25, widest=26.5)
