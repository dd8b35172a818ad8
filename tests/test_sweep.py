"""Sweep of the PCell parameter ranges."""

import itertools
import re
import shutil

import klayout.db as db
import pytest

from cadmux import tech
from cadmux.build import build_cell
from cadmux.cells.draw import dims
from cadmux.cells.leaves import LayoutError
from cadmux.cells.library import CELLS
from cadmux.sweep import LEF_NAME, TAP, SweepError, config_text, main, rewrite_cdl, variant_name, variants

CASES = tech.ROOT / "tests" / "cases" / "sweep"
RANGES = {name: cell.ranges(dims()) for name, cell in CELLS.items() if cell.ranges(dims())}


def exactly(message):
    return f"^{re.escape(message)}$"


def on_grid(value):
    steps = value / tech.GRID
    return abs(steps - round(steps)) < 1e-6


# Variant list

def test_every_cell_with_parameters_is_swept():
    assert sorted({cell for _, cell, _ in variants()}) == sorted(RANGES)


@pytest.mark.parametrize("cell", list(RANGES))
def test_variants_hold_every_corner_and_the_middle(cell):
    ranges = RANGES[cell]
    points = [tuple(params[key] for key in ranges) for _, source, params in variants() if source == cell]
    corners = list(itertools.product(*ranges.values()))
    assert points[:len(corners)] == corners
    middle = points[-1]
    assert len(points) == len(corners) + 1
    for value, (low, high) in zip(middle, ranges.values()):
        assert on_grid(value) and abs(value - (low + high) / 2) <= tech.GRID / 2 + tech.EPSILON


def changed_ranges(monkeypatch, ranges):
    monkeypatch.setattr(CELLS["INV_X1"], "ranges", classmethod(lambda cls, d: ranges))
    return [name for name, cell, _ in variants() if cell == "INV_X1"]


def test_a_changed_range_changes_the_list(monkeypatch):
    before = [name for name, cell, _ in variants() if cell == "INV_X1"]
    after = changed_ranges(monkeypatch, {"wn": (0.3, 0.5), "wp": (0.3, 0.74)})
    assert after == ["INV_X1_WN300_WP300", "INV_X1_WN300_WP740", "INV_X1_WN500_WP300",
                     "INV_X1_WN500_WP740", "INV_X1_WN400_WP520"]
    assert after != before


def test_middle_off_the_grid_is_snapped(monkeypatch):
    # 0.5375 um lies between two grid points
    assert changed_ranges(monkeypatch, {"wn": (0.3, 0.775)})[-1] in ("INV_X1_WN535", "INV_X1_WN540")


def test_middle_on_a_corner_is_listed_once(monkeypatch):
    assert changed_ranges(monkeypatch, {"wn": (0.3, 0.305)}) == ["INV_X1_WN300", "INV_X1_WN305"]


def test_names():
    assert variant_name("INV_X1", {"wn": 0.3, "wp": 0.74}) == "INV_X1_WN300_WP740"
    assert variant_name("EINV_X1", {"wn": 0.535, "wp": 0.52}) == "EINV_X1_WN535_WP520"
    names = [name for name, _, _ in variants()]
    assert len(set(names)) == len(names) and not set(names) & set(CELLS)


# CDL rewrite

def test_rewrite_sets_widths_and_renames():
    text = rewrite_cdl((CASES / "parallel.cdl").read_text(), "INV_X1", "INV_X1_WN300_WP740",
                       {"wn": 0.3, "wp": 0.74})
    lines = text.splitlines()
    assert ".SUBCKT INV_X1_WN300_WP740 A Y VDD VSS" in lines
    assert "*.PININFO A:I Y:O VDD:B VSS:B" in lines and lines[-1] == ".ENDS INV_X1_WN300_WP740"
    widths = {line.split()[0]: re.search(r" w=(\S+)", line).group(1) for line in lines if line.startswith("M")}
    assert widths == {"MN0": "300n", "MN1": "300n", "MP0": "740n", "MP1": "740n"}
    assert "MN1 Y A VSS VSS SG13_LV_NMOS m=1 w=300n l=130n ng=1" in lines


@pytest.mark.parametrize("case, line, message", [
    ("garbled_device.cdl", 4, "can't read device line 'MN0 Y A VSS sg13_lv_nmos m=1 w=420n l=130n ng=1'"),
    ("no_width.cdl", 4, "MN0 has 0 w= parameters, not one"),
    ("two_widths.cdl", 5, "MP0 has 2 w= parameters, not one"),
    ("unknown_model.cdl", 4, "MN0 has model sg13_hv_nmos; the rewrite knows sg13_lv_nmos, sg13_lv_pmos"),
    ("unknown_parameter.cdl", 4, "MN0 has parameter ad; the rewrite knows m, w, l, ng"),
    ("instance.cdl", 4, "can't read 'X0 A Y VDD VSS INV_CORE'; only MOS devices are rewritten"),
])
def test_unreadable_schematic_is_refused(case, line, message):
    path = CASES / case
    with pytest.raises(SweepError, match=exactly(f"{path}:{line}: {message}")):
        rewrite_cdl(path.read_text(), "INV_X1", "INV_X1_WN300_WP740", {"wn": 0.3, "wp": 0.74}, str(path))


def test_unknown_pcell_parameter_is_refused():
    with pytest.raises(SweepError, match=exactly("INV_X1: the CDL rewrite knows wn and wp, not l")):
        rewrite_cdl((CASES / "parallel.cdl").read_text(), "INV_X1", "INV_X1_L130", {"wn": 0.3, "l": 0.13})


def test_device_without_its_parameter_is_refused():
    with pytest.raises(SweepError, match=exactly("CDL:6: MP0 is an sg13_lv_pmos but the variant gives no wp")):
        rewrite_cdl((CASES / "parallel.cdl").read_text(), "INV_X1", "INV_X1_WN300", {"wn": 0.3})


def test_missing_subcircuit_is_refused():
    with pytest.raises(SweepError, match=exactly("CDL has no subcircuit EINV_X1")):
        rewrite_cdl((CASES / "parallel.cdl").read_text(), "EINV_X1", "EINV_X1_WN300_WP300", {"wn": 0.3, "wp": 0.3})


@pytest.mark.parametrize("case, message", [
    ("garbled_device.cdl", "can't read device line"),
    (None, "INV_X1.cdl is missing"),
])
def test_sweep_stops_on_a_bad_schematic(tmp_path, capsys, case, message):
    cdl = tmp_path / "cdl"
    cdl.mkdir()
    if case:
        shutil.copyfile(CASES / case, cdl / "INV_X1.cdl")
    out = tmp_path / "out"
    assert main(["--cdl", str(cdl), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and message in error
    assert not out.exists()


# Layouts, LEF and configuration

def test_variant_layout_has_its_own_top_cell(tmp_path):
    name, cell, params = variants()[0]
    path = build_cell(cell, tmp_path, params, top=name)
    assert path == tmp_path / f"{name}.gds"
    layout = db.Layout()
    layout.read(str(path))
    assert [top.name for top in layout.top_cells()] == [name]


@pytest.mark.parametrize("top, message", [
    ("TAP", "INV_X1: top cell name TAP belongs to another cell of Cadmux7T"),
    ("INV X1", "INV_X1: top cell name 'INV X1' is not a plain cell name"),
    ("", "INV_X1: top cell name '' is not a plain cell name"),
])
def test_bad_top_cell_name_is_refused(tmp_path, top, message):
    with pytest.raises(LayoutError, match=exactly(message)):
        build_cell("INV_X1", tmp_path, top=top)
    assert not list(tmp_path.iterdir())


def test_sweep_writes_every_view(tmp_path):
    assert main(["--out", str(tmp_path)]) == 0
    names = [name for name, _, _ in variants()] + [TAP]
    assert sorted(path.stem for path in (tmp_path / "gds").iterdir()) == sorted(names)
    assert sorted(path.stem for path in (tmp_path / "cdl").iterdir()) == sorted(names)
    lef = (tmp_path / "lef" / LEF_NAME).read_text()
    assert lef.startswith("# Generated by make sweep (python -m cadmux.sweep)")
    assert re.findall(r"^MACRO (\S+)$", lef, re.MULTILINE) == names


def test_committed_configuration_is_the_generated_one():
    assert (tech.ROOT / "signoff" / "sweep.toml").read_text() == config_text()
