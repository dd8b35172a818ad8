"""DETFF_X1 column plan: the candidates' devices, the widths and trunks by hand."""

import re
from collections import Counter
from dataclasses import replace

import pytest

from cadmux import detff_sizing, tech
from cadmux.cells import detff
from cadmux.cells.draw import LayoutError, dims
from cadmux.cells.placer import Contact, Gate
from cadmux.checks.switch import read_netlist
from cadmux.detff_sizing import STAGES, TURNS, Device, Sizing

# Uncontacted diffusion between two gates of a series stack
JUNCTION = "~"

CELL = tech.ROOT / "cells" / "DETFF_X1.cdl"
DECKS = tuple(tech.ROOT / "benches" / name for name in ("detff_vs_dfrbp.sp", "detff_energy.sp", "detff_topology.sp"))

# Candidates beyond the study's own: fingers on every stage, even and odd counts, turned, and
# with the same fingers and two devices dropped, which lays the output stages out afresh
EVERY_STAGE = {stage: 2 + index % 2 for index, stage in enumerate(STAGES)}
CANDIDATES = {
    None: None,
    **detff_sizing.CANDIDATES,
    "every_stage": Sizing("every_stage", turned=tuple(TURNS), fingers=EVERY_STAGE),
    "every_stage_dropped": Sizing("every_stage_dropped", fingers=EVERY_STAGE, dropped=("MN9", "MP18")),
}


def plan_devices(plan):
    """(band, gate, source and drain) of every gate half, the uncontacted junctions unnamed."""
    devices = Counter()
    for band in ("n", "p"):
        for index, column in enumerate(plan):
            if not isinstance(column, Gate) or column.band_net(band) is None:
                continue
            ends = []
            for neighbour in (plan[index - 1], plan[index + 1]):
                ends.append(getattr(neighbour, band) if isinstance(neighbour, Contact) else JUNCTION)
            devices[(band, column.band_net(band), frozenset(ends))] += 1
    return devices


def schematic_devices(text, plan, folder):
    """The same for the devices of a CDL text, the nets that no contact names unnamed."""
    named = {getattr(column, band) for column in plan if isinstance(column, Contact) for band in ("n", "p")}
    path = folder / "DETFF_X1.cdl"
    path.write_text(text)
    schematic = Counter()
    for device in read_netlist(path).devices:
        ends = frozenset(net if net in named else JUNCTION for net in (device.drain, device.source))
        schematic[(device.kind.lower(), device.gate, ends)] += 1
    return schematic


@pytest.mark.parametrize("name", list(CANDIDATES), ids=lambda name: name or "committed")
def test_plan_holds_every_device_of_the_schematic(tmp_path, name):
    sizing = CANDIDATES[name]
    text = CELL.read_text() if sizing is None else detff_sizing.candidate(sizing)
    plan = detff.columns(sizing)
    schematic = schematic_devices(text, plan, tmp_path)
    assert sum(schematic.values()) == len(re.findall(r"(?m)^M", text))
    assert plan_devices(plan) == schematic
    assert detff.least_sites(plan) >= 1


def test_committed_plan_holds_its_40_devices(tmp_path):
    plan = detff.columns()
    assert sum(schematic_devices(CELL.read_text(), plan, tmp_path).values()) == 40
    assert plan == detff.columns(detff_sizing.CANDIDATES[detff_sizing.CHOSEN])
    assert plan != detff.columns(Sizing("minimum"))


def test_width_by_hand():
    """Gate to gate 310 nm, gate to contact 255 nm, 330 nm of margin each side, 480 nm sites.

    The committed plan has 41 columns: 19 contacts, 21 gate columns that hold the 40 devices and
    one empty column between the CTP gate and the output inverter. Its gate-to-gate pitches join
    series devices in the lower input stage (g0 to g1), in each output stage and in the upper
    input stage and keepers (g2 to g3). The turned stacks only swap gates within their runs, so
    the minimum plan has the same 4 gate-to-gate and 36 gate-to-contact pitches.
    1240 + 9180 + 660 = 11080 nm rounds up to 24 sites, also at the committed widest fingers
    (N 0.77 um, P 0.74 um).
    """
    plan = detff.columns()
    d = dims()
    for candidate in (plan, detff.columns(Sizing("minimum"))):
        pairs = list(zip(candidate, candidate[1:]))
        gate_pairs = sum(isinstance(left, Gate) and isinstance(right, Gate) for left, right in pairs)
        assert (gate_pairs, len(pairs) - gate_pairs) == (4, 36)
    assert (d.gate_pitch, d.gate_to_cont, d.edge_x + d.cont_end, d.site) == (310, 255, 330, 480)
    length = 4 * 310 + 36 * 255 + 2 * 330
    assert length == 11080
    assert detff.least_sites(plan, 0.77, 0.74) == 24 == -(-length // 480)
    assert detff.least_sites(plan) == 24


def test_width_by_hand_of_turned_triggers_in_two_fingers():
    """Both trigger gates and the output stages turned, each trigger gate in two fingers.

    A turned stage keeps its pitches. The CTN copies end on CTN and VDD where they meet, so the
    pair is laid out with its VSS and VDD contacts outward, and the second copy's four
    gate-to-contact pitches come on top of the minimum plan's 36. The CTP copies end on VSS and VDD at the
    output inverter, which shares that contact. Their second copy's four pitches replace the
    break's two, so the row holds 4 gate-to-gate and 36 + 4 + 2 = 42 gate-to-contact pitches.
    """
    sizing = Sizing("hand", turned=("ctn", "ctp", "out"), fingers={"ctn": 2, "ctp": 2})
    plan = detff.columns(sizing)
    pairs = list(zip(plan, plan[1:]))
    gate_pairs = sum(isinstance(left, Gate) and isinstance(right, Gate) for left, right in pairs)
    assert (gate_pairs, len(pairs) - gate_pairs) == (4, 42)
    assert not [column for column in plan if isinstance(column, Gate) and not detff._nets(column)]
    length = 4 * 310 + 42 * 255 + 2 * 330
    assert length == 12610
    assert detff.least_sites(plan) == 27 == -(-length // 480)


def test_width_by_hand_with_two_devices_dropped():
    """Without MN9 and MP18 the output stages are laid out afresh in two runs.

    One run holds MN18 and MN17 against MP10 and MP11, the other MN10 against MP17, about one
    QB contact. That is one gate-to-gate pitch less than the minimum plan's, so 3 and 36 pitches.
    """
    plan = detff.columns(Sizing("hand", dropped=("MN9", "MP18")))
    pairs = list(zip(plan, plan[1:]))
    gate_pairs = sum(isinstance(left, Gate) and isinstance(right, Gate) for left, right in pairs)
    assert (gate_pairs, len(pairs) - gate_pairs) == (3, 36)
    length = 3 * 310 + 36 * 255 + 2 * 330
    assert length == 10770
    assert detff.least_sites(plan) == 23 == -(-length // 480)


def test_least_sites_refuses_a_plan_that_never_fits():
    with pytest.raises(LayoutError, match="does not fit in 10 sites"):
        detff.least_sites(detff.columns(), most=10)


def test_an_unknown_stage_raises():
    with pytest.raises(LayoutError, match="no stage nostage"):
        detff.columns(Sizing("odd", fingers={"nostage": 2}))
    with pytest.raises(LayoutError, match="no stage nostage"):
        detff.columns(Sizing("odd", turned=("nostage",)))


def test_a_stage_needs_one_finger():
    assert detff.columns(Sizing("one", fingers={"q": 1})) == detff.columns(Sizing("minimum"))
    chosen = detff_sizing.CANDIDATES[detff_sizing.CHOSEN]
    assert detff.columns(replace(chosen, name="one", fingers={"q": 1})) == detff.columns()
    with pytest.raises(LayoutError, match="stage q needs at least one finger"):
        detff.columns(Sizing("none", fingers={"q": 0}))


def test_a_stage_with_no_arrangement_raises():
    devices = [Device("MA", "m1", "A", "m2", "VSS", "sg13_lv_nmos"),
               Device("MB", "m2", "B", "m3", "VSS", "sg13_lv_nmos"),
               Device("MC", "m3", "C", "m1", "VSS", "sg13_lv_nmos")]
    with pytest.raises(LayoutError, match="MA, MB, MC cannot share one row"):
        detff._search(devices, {"m1", "m2", "m3"})


def test_clk_trunk_by_hand():
    """From the CTN gate's CLK column (1) to the CTP gate's last (35): 34 pitches.

    The turned trigger gates have their CLK devices next to CTN and CTP, at the outer ends of
    the two gates, so the trunk reaches one column further at each end than on the minimum
    plan. Four of the pitches are gate to gate at 310 nm (lower input stage g0 to g1, both
    output stages, upper input stage g2 to g3), the other 30 are 255 nm: 1240 + 7650 = 8890 nm.
    """
    plan = detff.columns()
    on_clk = [index for index, column in enumerate(plan) if "CLK" in detff._nets(column)]
    assert (on_clk[0], on_clk[-1]) == (1, 35)
    assert (plan[1].name, plan[35].name) == ("ctn_g0", "ctp_g1")
    assert detff.trunks(plan)["CLK"] == pytest.approx((4 * 310 + 30 * 255) / 1000) == pytest.approx(8.89)


def test_clk_trunk_by_hand_of_the_minimum_plan():
    """From the CTN gate's CLK column (3) to the CTP gate's first (33): 30 pitches.

    Four of them are gate to gate at 310 nm (lower input stage g0 to g1, both output stages,
    upper input stage g2 to g3), the other 26 are 255 nm: 1240 + 6630 = 7870 nm.
    """
    plan = detff.columns(Sizing("minimum"))
    on_clk = [index for index, column in enumerate(plan) if "CLK" in detff._nets(column)]
    assert (on_clk[0], on_clk[-1]) == (3, 33)
    assert (plan[3].name, plan[33].name) == ("ctn_g1", "ctp_g0")
    assert detff.trunks(plan)["CLK"] == pytest.approx((4 * 310 + 26 * 255) / 1000) == pytest.approx(7.87)


def test_trunks_read_either_order():
    plan = [Contact("a", n="D", p="CLK"), Gate("g0", net="CTN"), Gate("g1", n="CTP", p="QB"),
            Contact("b", n="DCN", p="DCP"), Gate("g2", net="SCP"), Contact("c", n="SCN", p="CLK")]
    forward, backward = detff.trunks(plan), detff.trunks(plan[::-1])
    assert forward == backward
    assert forward["CLK"] == pytest.approx((255 + 310 + 255 + 255 + 255) / 1000)
    assert forward["D"] == 0


def test_a_plan_missing_a_wired_net_raises():
    plan = [replace(column, **{field: "X" for field in ("net", "n", "p") if getattr(column, field, None) == "SCN"})
            for column in detff.columns()]
    with pytest.raises(LayoutError, match="on SCN"):
        detff.wiring(plan)


def test_a_garbled_plan_raises():
    with pytest.raises(LayoutError, match="neither a contact nor a gate"):
        detff.trunks([Contact("a", n="VSS", p="VDD"), "g0", Contact("b", n="Q", p="Q")])
    with pytest.raises(LayoutError, match="no columns"):
        detff.trunks([])


def test_wiring_gives_the_decks_parameters(capsys):
    detff.main([])
    printed = capsys.readouterr().out.splitlines()
    for deck in DECKS:
        lines = [line for line in deck.read_text().splitlines() if line.startswith(".param c_")]
        assert len(lines) == 2
        assert printed[-2:] == lines
    capacitors = detff.wiring(detff.columns())
    assert capacitors["c_clk"] == pytest.approx(8.89 * 0.1125)
    assert detff.wiring(detff.columns(Sizing("minimum")))["c_clk"] == pytest.approx(7.87 * 0.1125)
    assert list(capacitors) == [f"c_{net.lower()}" for net in detff.WIRED]


def test_an_unturned_stack_does_not_fit_a_turned_candidate():
    devices = detff_sizing.read_devices(detff_sizing.candidate(Sizing("turned", turned=("ctn",))))
    stage = {device.name: device for device in devices if device.name in STAGES["ctn"]}
    middles = detff._middles(devices)
    assert detff._misfit(detff.LAYOUTS["ctn"], list(stage.values()), middles) == "MN3 does not reach CTN"
    turned = detff._fitted("ctn", True, stage, middles)
    assert [item for item in turned if isinstance(item, detff.Pair)] == [detff.Pair("MN2", "MP2"),
                                                                          detff.Pair("MN3", "MP3")]
