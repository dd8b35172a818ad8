import copy
import subprocess
import sys

import pytest

from cadmux import tech
from cadmux.template_check import TemplateError, check_template, main


@pytest.fixture(scope="module")
def template():
    return tech.template()


@pytest.fixture(scope="module")
def rules():
    return {name: row.value for name, row in tech.rule_table().items()}


def edited(base, changes):
    data = copy.deepcopy(base)
    for dotted, value in changes.items():
        section, key = dotted.split(".")
        data[section][key] = value
    return data


def has_message(messages, what, basis):
    """True when one message is about `what` and names `basis`; labels that begin alike stay apart."""
    return any(message.startswith(f"{what} is ") and basis in message for message in messages)


# Committed files

def test_committed_template_is_clean(template, rules):
    assert check_template(template, rules) == []


def test_module_runs_clean():
    result = subprocess.run([sys.executable, "-m", "cadmux.template_check"], cwd=tech.ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


# Template values just past a limit

VSS_PAD = "space from a Via1 pad on track 1 to the VSS rail"
VDD_PAD = "space from a Via1 pad on track 6 to the VDD rail"


@pytest.mark.parametrize("changes, what, basis", [
    pytest.param({"rails.width": 0.28}, VSS_PAD, "M1.b", id="rail 0.28 track 1"),
    pytest.param({"rails.width": 0.28}, VDD_PAD, "M1.b", id="rail 0.28 track 6"),
    pytest.param({"rails.width": 0.28}, "rail width", "over rails max_width", id="rail over its bound"),
    pytest.param({"rails.width": 0.15}, "rail width", "M1.a", id="rail 0.15"),
    pytest.param({"rails.max_width": 0.28}, "rails max_width", "M1.b", id="rail max 0.28"),
    pytest.param({"via_pad.short": 0.20}, "Via1 pad short side", "V1.a + 2 V1.c", id="pad short 0.20"),
    pytest.param({"via_pad.long": 0.28}, "Via1 pad long side", "V1.a + 2 V1.c1", id="pad long 0.28"),
    pytest.param({"via_pad.cut": 0.20}, "Via1 cut", "V1.a", id="cut 0.20"),
    pytest.param({"devices.n_top": 1.05}, "space from the N diffusion to the gate Cont on track 3", "Cnt.e",
                 id="N top 1.05"),
    pytest.param({"devices.p_bottom": 1.89}, "space from the gate Cont on track 4 to the P diffusion",
                 "Cnt.e", id="P bottom 1.89"),
    pytest.param({"devices.n_bottom": 0.26}, "N diffusion bottom", "Gat.c + Gat.b/2", id="N bottom 0.26"),
    pytest.param({"devices.p_top": 2.65}, "pSD enclosure of the PFET gate at the top edge", "pSD.i",
                 id="P top 2.65"),
    pytest.param({"devices.p_top": 2.68}, "space from the P diffusion to the top edge", "Gat.c + Gat.b/2",
                 id="P top 2.68"),
    pytest.param({"devices.n_max_width": 0.78}, "devices n_max_width", "n_top - n_bottom", id="N max 0.78"),
    pytest.param({"devices.p_max_width": 0.75}, "devices p_max_width", "p_top - p_bottom", id="P max 0.75"),
    pytest.param({"devices.min_width": 0.14}, "devices min_width", "Act.a", id="min width 0.14"),
    pytest.param({"devices.length": 0.12}, "devices length", "Gat.a", id="length 0.12"),
    pytest.param({"devices.edge_x": 0.17}, "devices edge_x (P diffusion to the cell's side edge)", "pSD.c",
                 id="edge_x 0.17"),
    pytest.param({"nwell.bottom": 1.60, "psd.bottom": 1.60}, "NWell enclosure of the P diffusion", "NW.c",
                 id="NWell 1.60"),
    pytest.param({"nwell.bottom": 1.34, "psd.bottom": 1.34}, "space from the N diffusion to the NWell", "NW.d",
                 id="NWell 1.34"),
    pytest.param({"psd.bottom": 1.50}, "psd bottom", "the NWell edge", id="pSD 1.50"),
    pytest.param({"psd.top": 2.90}, "psd top", "the top edge", id="pSD top 2.90"),
    pytest.param({"via_pad.yx_tracks": [1, 2, 3, 4, 5]}, "space from a Via1_YX pad on track 1 to the VSS rail",
                 "M1.b", id="YX on track 1"),
    pytest.param({"via_pad.yx_tracks": [2, 3, 4, 5, 6]}, "space from a Via1_YX pad on track 6 to the VDD rail",
                 "M1.b", id="YX on track 6"),
    pytest.param({"via_pad.xx_tracks": [0, 1]}, "via pad track 0", "not a signal track", id="XX on a rail track"),
    pytest.param({"nwell.overhang": 0.0}, "NWell enclosure of the P diffusion at the top edge", "NW.c",
                 id="no NWell overhang"),
    pytest.param({"nwell.overhang": 0.12}, "NWell enclosure of the P diffusion at a side edge", "NW.c",
                 id="overhang 0.12"),
    pytest.param({"tap.max_distance": 20.5}, "tap max_distance", "min(LU.a, LU.b)", id="tap 20.5"),
    pytest.param({"tap.rule_distance": 21.0}, "tap rule_distance", "min(LU.a, LU.b)", id="tap rule 21"),
    pytest.param({"site.height": 2.90}, "site height", "metal1 tracks x pitch", id="height 2.90"),
    pytest.param({"site.width": 0.46}, "site width", "the Metal2 pitch", id="site width 0.46"),
    pytest.param({"metal2.offset": 0.20}, "Metal2 offset", "half the Metal2 pitch", id="offset 0.20"),
    pytest.param({"gate_contacts.tracks": [3, 7]}, "gate contact track 7", "not a signal track",
                 id="gate track 7"),
    pytest.param({"metal1.signal_tracks": [0, 1, 2, 3, 4, 5, 6]}, "signal track 0", "not between",
                 id="signal track 0"),
    pytest.param({"metal1.signal_tracks": [1, 2, 3, 4, 5, 6, 7]}, "signal track 7",
                 "not between the rail tracks 0 and 7", id="signal track 7"),
])
def test_template_past_limit_fails(template, rules, changes, what, basis):
    messages = check_template(edited(template, changes), rules)
    assert has_message(messages, what, basis), messages


@pytest.mark.parametrize("changes", [
    pytest.param({"rails.width": 0.27}, id="rail 0.27"),
    pytest.param({"nwell.bottom": 1.35, "psd.bottom": 1.35}, id="NWell 1.35"),
    pytest.param({"nwell.bottom": 1.59, "psd.bottom": 1.59}, id="NWell 1.59"),
    pytest.param({"tap.max_distance": 20.0}, id="tap 20"),
])
def test_template_at_limit_passes(template, rules, changes):
    assert check_template(edited(template, changes), rules) == []


# Rule values just past the committed template

@pytest.mark.parametrize("changes, what, basis", [
    pytest.param({"M1.b": 0.22}, "space between Via1 pads on neighbouring Metal1 tracks", "M1.b",
                 id="M1.b across tracks"),
    pytest.param({"M1.b": 0.20}, "space between Via1 pads on neighbouring Metal2 tracks", "M1.b",
                 id="M1.b along a track"),
    pytest.param({"V1.b": 0.24}, "space between Via1 cuts on neighbouring Metal1 tracks", "V1.b",
                 id="V1.b across tracks"),
    pytest.param({"V1.b": 0.30}, "space between Via1 cuts on neighbouring Metal2 tracks", "V1.b",
                 id="V1.b along a track"),
    pytest.param({"M1.a": 0.22}, "Via1 pad short side", "M1.a", id="M1.a"),
    pytest.param({"Act.b": 0.56}, "N diffusion bottom", "Act.b/2", id="Act.b at the N bottom"),
    pytest.param({"Act.b": 0.62}, "space from the P diffusion to the top edge", "Act.b/2",
                 id="Act.b at the P top"),
    pytest.param({"Act.b": 0.37}, "devices edge_x", "Act.b/2", id="Act.b at the side edge"),
    pytest.param({"Act.c": 0.11}, "PFET gate to the cell edge (edge_x + Act.c)", "pSD.i", id="Act.c"),
    pytest.param({"pSD.c": 0.44}, "pSD enclosure of the P diffusion", "pSD.c", id="pSD.c at the NWell edge"),
    pytest.param({"pSD.c": 0.31}, "pSD enclosure of the P diffusion at the top edge", "pSD.c",
                 id="pSD.c at the top edge"),
    pytest.param({"pSD.i": 0.44}, "pSD enclosure of the PFET gate", "pSD.i", id="pSD.i at the NWell edge"),
    pytest.param({"pSD.d": 0.44}, "space from the N diffusion to the pSD", "pSD.d", id="pSD.d at the NWell edge"),
    pytest.param({"pSD.d": 0.19}, "devices edge_x (N diffusion to TAP's substrate pSD)", "pSD.d",
                 id="pSD.d at the side edge"),
    pytest.param({"pSD.j": 0.44}, "space from the NFET gate to the pSD", "pSD.j", id="pSD.j at the NWell edge"),
    pytest.param({"pSD.j": 0.42}, "NFET gate to the cell edge (edge_x + Act.c)", "pSD.j",
                 id="pSD.j at the side edge"),
    pytest.param({"pSD.a": 1.48}, "pSD height in a cell", "pSD.a", id="pSD.a"),
    pytest.param({"NW.a": 1.48}, "NWell height in a cell", "NW.a", id="NW.a"),
    pytest.param({"NW.b": 2.95}, "NWell space across a shared VSS rail", "NW.b", id="NW.b"),
    pytest.param({"Gat.d": 0.08}, "space from the N diffusion to the GatPoly around the Cont on track 3",
                 "Gat.d", id="Gat.d N"),
    pytest.param({"Gat.d": 0.08}, "space from the GatPoly around the Cont on track 4 to the P diffusion",
                 "Gat.d", id="Gat.d P"),
])
def test_rule_past_template_fails(template, rules, changes, what, basis):
    messages = check_template(template, {**rules, **changes})
    assert has_message(messages, what, basis), messages


@pytest.mark.parametrize("lu_a, lu_b", [(19.0, 20.0), (20.0, 19.0)])
def test_tie_distance_takes_the_nearer_rule(template, rules, lu_a, lu_b):
    near = edited(template, {"tap.rule_distance": 19.0, "tap.max_distance": 19.5})
    messages = check_template(near, {**rules, "LU.a": lu_a, "LU.b": lu_b})
    assert messages == ["tap max_distance is 19.5 um, over min(LU.a, LU.b) (19 um)"]


# Missing and garbled input

def without(base, section, key=None):
    data = copy.deepcopy(base)
    if key is None:
        del data[section]
    else:
        del data[section][key]
    return data


@pytest.mark.parametrize("make_template, make_rules, match", [
    pytest.param(lambda t: without(t, "rails", "width"), dict, r"\[rails\] has no width", id="no rail width"),
    pytest.param(lambda t: without(t, "devices"), dict, r"no \[devices\]", id="no devices"),
    pytest.param(lambda t: edited(t, {"rails.width": "0.26"}), dict, "not a number", id="rail string"),
    pytest.param(lambda t: edited(t, {"devices.edge_x": True}), dict, "not a number", id="edge_x bool"),
    pytest.param(lambda t: edited(t, {"gate_contacts.tracks": [3, "4"]}), dict, "track numbers",
                 id="track string"),
    pytest.param(copy.deepcopy, lambda r: {k: v for k, v in r.items() if k != "M1.b"}, "M1.b", id="no M1.b"),
    pytest.param(copy.deepcopy, lambda r: {**r, "Cnt.e": "0.14"}, "Cnt.e", id="Cnt.e string"),
])
def test_bad_input_raises(template, rules, make_template, make_rules, match):
    with pytest.raises(TemplateError, match=match):
        check_template(make_template(template), make_rules(rules))


@pytest.mark.parametrize("old, new, code", [
    pytest.param("", "", 0, id="committed"),
    pytest.param("width = 0.26\n", "width = 0.28\n", 1, id="rail 0.28"),
    pytest.param("width = 0.26\n", "", 2, id="no rail width"),
    pytest.param("width = 0.26\n", 'width = "0.26"\n', 2, id="rail string"),
    pytest.param("[rails]\n", "[rails\n", 2, id="garbled TOML"),
])
def test_main_exit_codes(tmp_path, capsys, old, new, code):
    path = tmp_path / "template.toml"
    text = tech.TEMPLATE_FILE.read_text(encoding="utf-8")
    assert old in text
    path.write_text(text.replace(old, new), encoding="utf-8")

    assert main(["--template", str(path)]) == code
    captured = capsys.readouterr()
    if code == 1:
        assert "M1.b" in captured.out
    if code == 2:
        assert captured.err.startswith("template check: ") and not captured.out


@pytest.mark.parametrize("option", ["--template", "--rules"])
def test_main_missing_file_exits_2(tmp_path, option):
    assert main([option, str(tmp_path / "missing.toml")]) == 2
