"""DETFF_X1 sizing study: candidate schematics, topology verdicts and the committed choice."""

import math
import re
import tomllib
from collections import Counter
from dataclasses import replace

import pytest

from cadmux import detff_sizing, tech
from cadmux.detff_sizing import CANDIDATES, CHOSEN, LIMITS, STAGES, TURNS, Sizing, StudyError

CELL = tech.ROOT / "cells" / "DETFF_X1.cdl"
SPECS = tech.ROOT / "signoff" / "cadmux.toml"


def devices(text):
    """Every device line of a CDL text as name: (drain, gate, source, bulk, model, parameters)."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("M"):
            assert fields[0] not in found, f"{fields[0]} is listed twice"
            found[fields[0]] = (*fields[1:6], frozenset(fields[6:]))
    return found


def widths(text):
    """Each device's width in nm."""
    found = {}
    for name, row in devices(text).items():
        (width,) = [item for item in row[5] if item.startswith("w=")]
        found[name] = int(width.removeprefix("w=").removesuffix("n"))
    return found


def ends(text, name):
    drain, _, source, *_ = devices(text)[name]
    return drain, source


# Turned stacks

@pytest.mark.parametrize("stage", list(TURNS))
def test_a_turned_stage_swaps_exactly_its_pairs(stage):
    base = devices(detff_sizing.candidate(Sizing("minimum")))
    turned = devices(detff_sizing.candidate(Sizing("turned", turned=(stage,))))
    paired = {name for pair in TURNS[stage] for name in pair}
    assert {name for name in base if base[name] != turned[name]} == paired
    for rail_side, output_side in TURNS[stage]:
        for one, other in ((rail_side, output_side), (output_side, rail_side)):
            assert (turned[one][0], turned[one][2]) == (base[other][0], base[other][2])
            assert turned[one][1:2] + turned[one][3:] == base[one][1:2] + base[one][3:]


def test_the_upper_output_stack_turned_by_hand():
    text = detff_sizing.candidate(Sizing("turned", turned=("out",)))
    assert ends(text, "MN10") == ("QB", "u6")
    assert ends(text, "MN9") == ("u6", "VSS")
    base = detff_sizing.candidate(Sizing("minimum"))
    assert (ends(base, "MN10"), ends(base, "MN9")) == (("u6", "VSS"), ("QB", "u6"))


# Fingers

def test_fingers_copy_a_stage_with_its_own_stack_middles():
    text = detff_sizing.candidate(Sizing("fingers", turned=("ctp",), fingers={"ctp": 2}))
    found = devices(text)
    assert found["MP0_2"][:5] == ("CTP", "CLK", "tp_2", "VDD", "sg13_lv_pmos")
    assert found["MP1_2"][:5] == ("tp_2", "DCP", "VDD", "VDD", "sg13_lv_pmos")
    assert found["MN0_2"][:5] == found["MN0"][:5] == ("CTP", "CLK", "VSS", "VSS", "sg13_lv_nmos")
    assert found["MP0"][:3] == ("CTP", "CLK", "tp")
    copies = [name for name in found if name.endswith("_2")]
    assert sorted(copies) == sorted(f"{name}_2" for name in STAGES["ctp"])
    assert not [name for name in found if name.endswith("_3")]
    assert len(found) == 40 + 4


def test_three_fingers_keep_every_middle_apart():
    found = devices(detff_sizing.candidate(Sizing("fingers", fingers={"ctn": 3})))
    middles = Counter(net for name, row in found.items() if name.startswith(("MN2", "MN3"))
                      for net in (row[0], row[2]))
    assert {net: count for net, count in middles.items() if net.startswith("tn")} == {"tn": 2, "tn_2": 2, "tn_3": 2}


def test_a_stage_needs_one_finger():
    with pytest.raises(StudyError, match="stage q needs at least one finger"):
        detff_sizing.candidate(Sizing("none", fingers={"q": 0}))


# Dropped devices

@pytest.mark.parametrize("turned", [(), ("out",)], ids=["unturned", "turned"])
def test_a_dropped_device_joins_its_nets(turned):
    """Unturned, MN9 lies between QB and u6, so MN10's drain u6 becomes QB. Turned, MN9 lies
    between u6 and VSS, so MN10's source u6 becomes VSS. Either way MN10 spans QB to VSS."""
    text = detff_sizing.candidate(Sizing("dropped", turned=turned, dropped=("MN9",)))
    found = devices(text)
    assert "MN9" not in found
    assert ends(text, "MN10") == ("QB", "VSS")
    assert found["MN10"][1] == "CTP"
    assert not [name for name, row in found.items() if "u6" in (row[0], row[2])]
    assert len(found) == 39
    others = devices(detff_sizing.candidate(Sizing("turned", turned=turned)))
    assert {name: row for name, row in found.items() if name != "MN10"} == \
        {name: row for name, row in others.items() if name not in ("MN9", "MN10")}


def test_dropping_a_device_outside_a_series_stack_raises():
    with pytest.raises(StudyError, match="MN0 is not in a series stack"):
        detff_sizing.candidate(Sizing("odd", dropped=("MN0",)))
    with pytest.raises(StudyError, match="no device MX9 to drop"):
        detff_sizing.candidate(Sizing("odd", dropped=("MX9",)))


# Widths

def test_widths_by_stage_land_on_their_devices():
    sizing = Sizing("widths", wn=0.50, wp=0.70, q_wn=0.55, q_wp=0.65, widths={"out": (0.77, 0.74), "uin": (0.42, 0.30)})
    found = widths(detff_sizing.candidate(sizing))
    expected = {}
    for stage, names in STAGES.items():
        n, p = {"q": (0.55, 0.65)}.get(stage, sizing.widths.get(stage, (0.50, 0.70)))
        expected |= {name: round(1000 * (p if name.startswith("MP") else n)) for name in names}
    assert found == expected
    assert (found["MN10"], found["MP17"], found["MP5"], found["MN4"], found["MN19"], found["MP19"]) == \
        (770, 740, 300, 420, 550, 650)


def test_minimum_widths_and_total():
    found = widths(detff_sizing.candidate(Sizing("minimum")))
    assert (found["MP19"], found["MN19"]) == (740, 420)
    assert Counter(value for name, value in found.items() if name != "MP19") == Counter({420: 20, 600: 19})
    assert detff_sizing.total_width(detff_sizing.candidate(Sizing("minimum"))) == (pytest.approx(20.54), 40)


def test_limits_are_the_template_and_act_a():
    devices_template = tech.template()["devices"]
    assert (detff_sizing.N_LIMIT, detff_sizing.P_LIMIT) == (devices_template["n_max_width"],
                                                            devices_template["p_max_width"]) == (0.77, 0.74)
    assert tech.rule("Act.a") == devices_template["min_width"] == 0.15


@pytest.mark.parametrize("settings", [
    {"wn": 0.77}, {"q_wn": 0.77}, {"widths": {"ctn": (0.77, 0.60)}},
    {"wp": 0.74}, {"q_wp": 0.74}, {"widths": {"out": (0.42, 0.74)}},
    {"wn": 0.15}, {"wp": 0.15}, {"widths": {"scn": (0.15, 0.15)}},
], ids=lambda settings: repr(settings))
def test_a_finger_at_a_limit_passes(settings):
    text = detff_sizing.candidate(Sizing("edge", **settings))
    assert len(devices(text)) == 40


@pytest.mark.parametrize("settings, what", [
    ({"wn": 0.78}, "N finger of 0.78"), ({"q_wn": 0.78}, "N finger of 0.78"),
    ({"widths": {"ctn": (0.78, 0.60)}}, "N finger of 0.78"),
    ({"wp": 0.75}, "P finger of 0.75"), ({"q_wp": 0.75}, "P finger of 0.75"),
    ({"widths": {"out": (0.42, 0.75)}}, "P finger of 0.75"),
    ({"wn": 0.14}, "N finger of 0.14"), ({"wp": 0.14}, "P finger of 0.14"),
    ({"widths": {"scn": (0.42, 0.14)}}, "P finger of 0.14"),
], ids=lambda value: repr(value))
def test_a_finger_past_a_limit_raises(settings, what):
    with pytest.raises(StudyError, match=f"{what} um is outside"):
        detff_sizing.candidate(Sizing("past", **settings))


def test_the_limits_follow_the_module():
    with pytest.raises(StudyError, match="outside 0.15 to 0.77 um"):
        detff_sizing.candidate(Sizing("past", wn=round(detff_sizing.N_LIMIT + 0.01, 2)))
    with pytest.raises(StudyError, match="outside 0.15 to 0.74 um"):
        detff_sizing.candidate(Sizing("past", wp=round(detff_sizing.P_LIMIT + 0.01, 2)))


# Stages that do not exist

@pytest.mark.parametrize("settings", [
    {"widths": {"nostage": (0.42, 0.60)}}, {"fingers": {"nostage": 2}}, {"turned": ("nostage",)},
], ids=["widths", "fingers", "turned"])
def test_an_unknown_stage_raises(settings):
    with pytest.raises(StudyError, match="odd: no stage nostage"):
        detff_sizing.candidate(Sizing("odd", **settings))


@pytest.mark.parametrize("stage", sorted(set(STAGES) - set(TURNS)))
def test_a_stage_without_a_stack_to_turn_raises(stage):
    with pytest.raises(StudyError, match=f"stage {stage} has no stack to turn"):
        detff_sizing.candidate(Sizing("odd", turned=(stage,)))


# Garbled schematics

def garbled(old, new):
    base = detff_sizing.BASE.read_text()
    assert base.count(old) == 1
    return base.replace(old, new)


@pytest.mark.parametrize("text, message", [
    (garbled("MN19 Q QB VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1", "MN19 Q QB VSS VSS"),
     "cannot read 'MN19 Q QB VSS VSS'"),
    (garbled(".SUBCKT DETFF_X1 D CLK Q VDD VSS", ".SUBCKT DETFF_X1 D CLK Q VDD"), "expected .SUBCKT DETFF_X1"),
    (garbled(".SUBCKT DETFF_X1 D CLK Q VDD VSS", ".SUBCKT DETFF_X2 D CLK Q VDD VSS"), "expected .SUBCKT DETFF_X1"),
    (".SUBCKT DETFF_X1 D CLK Q VDD VSS\n.ENDS\n", "no DETFF_X1 devices"),
    ("", "no DETFF_X1 devices"),
    (garbled(".ENDS", ".ENDS\nMX1 Q QB VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1"), "cannot read 'MX1"),
    (garbled("MN19 Q QB VSS VSS", "MN99 Q QB VSS VSS"), "MN99 belongs to no stage"),
    (garbled("MN10 u6 CTP VSS VSS sg13_lv_nmos m=1 w=420n l=130n ng=1\n", ""), "no device MN10"),
], ids=["short_device", "short_ports", "other_cell", "no_devices", "empty", "after_ends", "foreign_device",
        "missing_device"])
def test_a_garbled_schematic_raises(text, message):
    with pytest.raises(StudyError, match=re.escape(message)):
        detff_sizing.candidate(Sizing("turned", turned=("out",)), text)


def test_a_missing_base_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(detff_sizing, "BASE", tmp_path / "nothing.cdl")
    with pytest.raises(FileNotFoundError):
        detff_sizing.candidate(Sizing("minimum"))


# Topology verdicts

PLACES = {"tt": (("topology", "tt"), 0), "ss": (("topology", "ss"), 0), "0v6": (("topology_0v6", "tt"), 1)}


def passing():
    """Figures exactly at every limit, with every bit right."""
    figures = {key: {row: float(limits[column]) for row, limits in LIMITS.items()} for key, column in PLACES.values()}
    figures[("compare", "tt")] = {"det_wrong": 0.0, "dff_wrong": 0.0}
    figures[("compare", "ss")] = {"det_wrong": 0.0, "dff_wrong": 0.0}
    figures[("energy", "tt")] = {"det_wrong_bits": 0.0, "dff_wrong_bits": 0.0}
    return figures


def test_figures_at_every_limit_pass():
    assert detff_sizing.failures(passing()) == []


@pytest.mark.parametrize("where", list(PLACES))
@pytest.mark.parametrize("row", list(LIMITS))
def test_a_figure_just_over_its_limit_is_listed(row, where):
    key, column = PLACES[where]
    figures = passing()
    figures[key][row] = LIMITS[row][column] + 0.01
    assert detff_sizing.failures(figures) == [f"{row}/{where}"]


@pytest.mark.parametrize("row, where, limit", [
    ("crowbar_fc", "tt", 5), ("crowbar_fc", "ss", 5), ("crowbar_fc", "0v6", 5),
    ("gap_ps", "tt", 200), ("gap_ps", "ss", 200), ("gap_ps", "0v6", 1500),
    ("keeper_ps", "ss", 250), ("keeper_ps", "0v6", 1000),
    ("dip_pct", "tt", 25), ("tcq_fall_ps", "0v6", 4000), ("wrong", "ss", 0),
])
def test_limits_by_hand(row, where, limit):
    key, _ = PLACES[where]
    figures = passing()
    figures[key][row] = limit - 0.01
    assert detff_sizing.failures(figures) == []
    figures[key][row] = limit + 0.01
    assert detff_sizing.failures(figures) == [f"{row}/{where}"]


def test_the_0v6_rows_are_not_judged_by_the_1v2_limits_or_the_other_way():
    figures = passing()
    figures[("topology_0v6", "tt")]["gap_ps"] = 1000
    figures[("topology", "tt")]["keeper_ps"] = 251
    figures[("topology", "ss")]["keeper_ps"] = 249
    assert detff_sizing.failures(figures) == ["keeper_ps/tt"]


@pytest.mark.parametrize("key, figure, listed", [
    (("compare", "tt"), "det_wrong", "compare_wrong/tt"),
    (("compare", "ss"), "det_wrong", "compare_wrong/ss"),
    (("compare", "ss"), "dff_wrong", "compare_wrong/ss"),
    (("energy", "tt"), "det_wrong_bits", "wrong_bits/tt"),
    (("energy", "tt"), "dff_wrong_bits", "wrong_bits/tt"),
])
def test_a_wrong_bit_on_another_bench_is_listed(key, figure, listed):
    figures = passing()
    figures[key][figure] = 1.0
    assert detff_sizing.failures(figures) == [listed]


@pytest.mark.parametrize("key, figure", [
    (("topology_0v6", "tt"), "gap_ps"), (("topology", "ss"), "wrong"),
    (("compare", "tt"), "det_wrong"), (("energy", "tt"), "dff_wrong_bits"),
])
def test_a_missing_figure_raises(key, figure):
    figures = passing()
    del figures[key][figure]
    with pytest.raises(StudyError, match=f"no {figure} figure"):
        detff_sizing.failures(figures)


def test_a_wrong_bit_does_not_hide_a_missing_one():
    figures = passing()
    figures[("compare", "tt")]["det_wrong"] = 1.0
    del figures[("compare", "tt")]["dff_wrong"]
    with pytest.raises(StudyError, match="no dff_wrong figure"):
        detff_sizing.failures(figures)


def test_a_missing_run_raises():
    figures = passing()
    del figures[("topology", "ss")]
    with pytest.raises(StudyError, match="no wrong figure"):
        detff_sizing.failures(figures)


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.0"], ids=["nan", "inf", "text"])
def test_a_garbled_figure_raises(value):
    figures = passing()
    figures[("topology", "tt")]["dip_pct"] = value
    with pytest.raises(StudyError, match="dip_pct"):
        detff_sizing.failures(figures)


def test_limits_and_the_0v6_run_are_the_sign_off_specs():
    with open(SPECS, "rb") as file:
        specs = [spec for spec in tomllib.load(file)["spec"] if spec["figure"].startswith("detff.")]
    found = {}
    for spec in specs:
        found.setdefault(spec["figure"].removeprefix("detff."), [None, None])[1 if "at" in spec else 0] = spec["max"]
    assert {row: tuple(limits) for row, limits in found.items()} == LIMITS
    settings = {tuple(sorted(run[3].items())) for run in detff_sizing.RUNS if run[3]}
    assert settings == {tuple(sorted(spec["at"].items())) for spec in specs if "at" in spec}
    assert len(settings) == 1


# The committed choice

def test_the_committed_schematic_is_the_chosen_candidate():
    committed = devices(CELL.read_text())
    chosen = devices(detff_sizing.candidate(CANDIDATES[CHOSEN]))
    assert len(committed) == 40
    assert committed == chosen


def test_the_committed_schematic_is_not_the_minimum_one():
    assert devices(CELL.read_text()) != devices(detff_sizing.candidate(Sizing("minimum")))


def test_an_edit_on_either_side_is_seen():
    chosen = CANDIDATES[CHOSEN]
    committed = devices(CELL.read_text())
    edited = replace(chosen, q_wp=0.70 if chosen.q_wp != 0.70 else 0.60)
    assert committed != devices(detff_sizing.candidate(edited))

    line = next(line for line in CELL.read_text().splitlines() if line.startswith("MN10 "))
    name, drain, gate, source, *rest = line.split()
    for changed in (" ".join([name, source, gate, drain, *rest]), line.replace(" w=", " w=1")):
        text = CELL.read_text().replace(line, changed)
        assert devices(text) != devices(detff_sizing.candidate(chosen))


# Candidate descriptions

def test_describe_gives_a_short_stable_text():
    sizing = Sizing("every", turned=("ctn", "ctp", "out"), q_wn=0.77, widths={"out": (0.77, 0.74), "uin": (0.42, 0.3)},
                    fingers={"ctp": 2}, dropped=("MN9", "MP18"))
    assert detff_sizing.describe(sizing) == ("N 0.42, P 0.60; turned ctn ctp out; q N 0.77 P 0.74; out N 0.77 P 0.74; "
                                             "uin N 0.42 P 0.30; ctp x2; without MN9 MP18")
    assert detff_sizing.describe(sizing) == detff_sizing.describe(replace(sizing, name="other"))
    assert detff_sizing.describe(Sizing("minimum")) == "N 0.42, P 0.60"
    assert detff_sizing.describe(Sizing("q", q_wp=0.60)) == "N 0.42, P 0.60; q N 0.42 P 0.60"
