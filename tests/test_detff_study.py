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
    """Second simulation of the search's figure at tt (97 ps), a run either side and 30 % shorter."""
    stores = study.pulse_runner("tt", True, tmp_path)
    assert [stores(95), stores(96), stores(97), stores(98)] == [False, False, True, True]
    assert not stores(round(study.SHORTER * 97))


def test_pulse_deck_fails_without_its_measure(tmp_path, monkeypatch):
    deck = study.PULSE.read_text().replace(".meas tran q_end", ".meas tran q_later")
    monkeypatch.setattr(study, "PULSE", tmp_path / "pulse.sp")
    study.PULSE.write_text(deck)
    with pytest.raises(StudyError, match="q_end was not printed"):
        study.pulse_runner("tt", True, tmp_path / "runs")(200)


# Ideal-handover copies

MINIMUM = study.ROOT / "benches" / "detff_minimum.cdl"


def spice(path):
    return study.spice_cell(path.read_text())


def names(cell, members):
    """Each stack of stage_devices as (data, enable, rail-end device, rail) by device name."""
    lines = cell.splitlines()
    return {stage: sorted((lines[stack.data].split()[0], lines[stack.enable].split()[0],
                           lines[stack.at_rail].split()[0], stack.rail) for stack in stacks)
            for stage, stacks in members.items()}


def turn_upper_pull_down(cell):
    """The minimum-size cell with its upper N output stack turned round, MN9 (SCP) at the rail."""
    for old, new in (("XMN9 QB SCP u6 VSS", "XMN9 u6 SCP VSS VSS"), ("XMN10 u6 CTP VSS VSS", "XMN10 QB CTP u6 VSS")):
        assert cell.count(old) == 1, old
        cell = cell.replace(old, new)
    return cell


def test_stacks_are_found_with_the_data_device_at_the_rail():
    assert names(spice(study.CELL), study.stage_devices(spice(study.CELL).splitlines())) == {
        "upper": [("XMN9", "XMN10", "XMN9", "VSS"), ("XMP11", "XMP10", "XMP11", "VDD")],
        "lower": [("XMN17", "XMN18", "XMN17", "VSS"), ("XMP18", "XMP17", "XMP18", "VDD")]}


def test_stacks_are_found_with_the_data_device_on_qb():
    assert names(spice(MINIMUM), study.stage_devices(spice(MINIMUM).splitlines())) == {
        "upper": [("XMN9", "XMN10", "XMN10", "VSS"), ("XMP11", "XMP10", "XMP10", "VDD")],
        "lower": [("XMN17", "XMN18", "XMN18", "VSS"), ("XMP18", "XMP17", "XMP17", "VDD")]}


def test_stacks_are_found_in_a_stage_of_both_orders():
    cell = turn_upper_pull_down(spice(MINIMUM))
    assert names(cell, study.stage_devices(cell.splitlines()))["upper"] == [
        ("XMN9", "XMN10", "XMN9", "VSS"), ("XMP11", "XMP10", "XMP10", "VDD")]


@pytest.mark.parametrize("schematic, moved, on_qb", [
    (study.CELL, ["XMN9 u6 SCP VSS_UPPER VSS", "XMP18 l5 SCN VDD_LOWER VDD"],
     ["XMN10", "XMN18", "XMP10", "XMP17"]),
    (MINIMUM, ["XMN10 u6 CTP VSS_UPPER VSS", "XMP17 l5 CTN VDD_LOWER VDD"],
     ["XMN17", "XMN9", "XMP11", "XMP18"]),
    (study.CROSSED, ["XMN10 u6 CTN VSS_UPPER VSS", "XMP17 l5 CTP VDD_LOWER VDD"],
     ["XMN17", "XMN9", "XMP11", "XMP18"]),
], ids=["turned", "minimum", "crossed"])
def test_ideal_copy_switches_the_rail_end_of_the_trigger_enabled_stacks(schematic, moved, on_qb):
    copy = study.ideal_handover(spice(schematic), 1.2)
    assert "SVSS_UPPER VSS_UPPER VSS VSS CLK sw_clk_low" in copy
    assert "SVDD_LOWER VDD_LOWER VDD CLK VSS sw_clk_high" in copy
    assert "vt=-0.6" in copy and "vt=0.6" in copy

    # Only the rail-end devices of the stacks enabled by a trigger move to a switched rail, and
    # QB keeps every drain
    found = sorted(" ".join(line.split()[:5]) for line in copy.splitlines()
                   if line.startswith("XM") and ("_UPPER" in line or "_LOWER" in line))
    assert found == moved
    drains = [line.split()[0] for line in copy.splitlines() if line.startswith("XM") and "QB" in line.split()[1:4:2]]
    assert sorted(drains) == on_qb
    assert "CLKB_IDEAL" not in copy


@pytest.mark.parametrize("schematic, rewired", [
    (study.CELL, ["XMN10 QB CLKB_IDEAL u6 VSS", "XMP17 QB CLKB_IDEAL l5 VDD"]),
    (MINIMUM, ["XMN10 u6 CLKB_IDEAL VSS_UPPER VSS", "XMP17 l5 CLKB_IDEAL VDD_LOWER VDD"]),
], ids=["turned", "minimum"])
def test_ideal_enables_copy_rewires_the_trigger_enables_only(schematic, rewired):
    copy = study.ideal_handover(spice(schematic), 1.08, enables=True)
    found = sorted(" ".join(line.split()[:5]) for line in copy.splitlines()
                   if line.startswith("XM") and "CLKB_IDEAL" in line)
    assert found == rewired
    assert "BCLKB CLKB_IDEAL VSS V = 1.08 - v(CLK, VSS)" in copy


@pytest.mark.parametrize("schematic, old, new", [
    (study.CELL, "XMN10 QB CTP u6 VSS", "XMN10 QB CLK u6 VSS"),
    (MINIMUM, "XMN10 u6 CTP VSS VSS", "XMN10 u6 CLK VSS VSS"),
], ids=["turned", "minimum"])
def test_ideal_copy_needs_two_trigger_enabled_stacks(schematic, old, new):
    cell = spice(schematic)
    assert old in cell
    with pytest.raises(StudyError, match="1 output stacks are enabled by a trigger"):
        study.ideal_handover(cell.replace(old, new), 1.2)


@pytest.mark.parametrize("schematic", [study.CELL, MINIMUM], ids=["turned", "minimum"])
def test_ideal_copy_needs_both_stages(schematic):
    cell = spice(schematic)
    without_lower = "\n".join(line for line in cell.splitlines() if not re.match(r"XM(P18|N17) ", line))
    with pytest.raises(StudyError, match="lower output stage has 0 stacks"):
        study.ideal_handover(without_lower, 1.2)


@pytest.mark.parametrize("schematic", [study.CELL, MINIMUM], ids=["turned", "minimum"])
def test_a_third_device_on_a_stack_net_is_refused(schematic):
    lines = spice(schematic).splitlines()
    lines.insert(lines.index(".ENDS"), "XMN99 u6 D VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1")
    with pytest.raises(StudyError, match="XMN9: 2 devices share its stack net u6"):
        study.stage_devices(lines)


@pytest.mark.parametrize("schematic, old, new", [
    (study.CELL, "XMP11 u5 SCP VDD VDD", "XMP11 u5 SCP VSS VDD"),
    (MINIMUM, "XMP10 u5 CLK VDD VDD", "XMP10 u5 CLK VSS VDD"),
], ids=["turned", "minimum"])
def test_a_stage_needs_a_stack_to_each_rail(schematic, old, new):
    cell = spice(schematic)
    assert old in cell
    with pytest.raises(StudyError, match="upper output stage has stacks to VSS and VSS"):
        study.stage_devices(cell.replace(old, new).splitlines())


@pytest.mark.parametrize("schematic, old, new", [
    (study.CELL, "XMN9 u6 SCP VSS VSS", "XMN9 u6 SCP u7 VSS"),
    (MINIMUM, "XMN10 u6 CTP VSS VSS", "XMN10 u6 CTP u7 VSS"),
], ids=["turned", "minimum"])
def test_a_stack_that_reaches_no_rail_is_not_an_output_stack(schematic, old, new):
    """The upper pull-down taken off VSS runs from QB to nowhere, so the stage has one stack."""
    cell = spice(schematic)
    assert old in cell
    with pytest.raises(StudyError, match="upper output stage has 1 stacks, not 2"):
        study.stage_devices(cell.replace(old, new).splitlines())


def test_a_garbled_device_line_is_refused():
    lines = [("XMN9 u6 SCP" if line.startswith("XMN9 ") else line) for line in spice(study.CELL).splitlines()]
    with pytest.raises(StudyError, match="XMN9 has 2 terminals, not 4"):
        study.stage_devices(lines)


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
