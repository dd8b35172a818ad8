"""Block GDS merge: drawn cells in place of their abstracts, and refusal of missing views."""

import importlib.util
import os

import klayout.db as db
import pytest

from cadmux import tech
from cadmux.build import build_cell

CASES = tech.ROOT / "tests" / "cases" / "block"
CELL_LEF = tech.ROOT / "views" / "lef" / "cadmux7t.lef"

spec = importlib.util.spec_from_file_location("merge_gds", tech.ROOT / "block" / "merge_gds.py")
merge_gds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_gds)


@pytest.fixture(scope="module")
def kit():
    root = tech.pdk_root() / "ihp-sg13g2"
    return {
        "lef": root / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef",
        "map": root / "libs.tech" / "klayout" / "tech" / "sg13g2.map",
    }


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    for name in ("INV_X1", "TAP", "MUX2_X1"):
        build_cell(name, out)
    return out


def run(kit, gds, out, cells=("INV_X1", "TAP"), lefs=None, def_path=CASES / "pair.def"):
    lefs = [kit["lef"], CELL_LEF] if lefs is None else lefs
    return merge_gds.merge(def_path, lefs, [gds / f"{cell}.gds" for cell in cells],
                           kit["map"], "pair", out)


def test_cells_take_their_drawn_layout(kit, gds, tmp_path):
    out = tmp_path / "pair.gds"
    assert run(kit, gds, out) == ["INV_X1", "TAP"]
    merged = db.Layout()
    merged.read(str(out))
    drawn = db.Layout()
    drawn.read(str(gds / "INV_X1.gds"))
    activ = merged.layer(*tech.LAYERS["Activ"])
    assert merged.cell("INV_X1").bbox() == drawn.top_cell().bbox()
    assert (merged.cell("INV_X1").shapes(activ).size()
            == drawn.top_cell().shapes(drawn.layer(*tech.LAYERS["Activ"])).size())

    # The tap is placed FN at x = 1.44 um, so its mirrored outline still spans 1.44 to 2.88 um
    outline = merged.layer(*tech.LAYERS["prBoundary"])
    boxes = {inst.cell.name: inst.cell.bbox_per_layer(outline).transformed(inst.cplx_trans)
             for inst in merged.top_cell().each_inst()}
    assert boxes["TAP"] == db.Box(1440, 0, 2880, 2940)
    assert boxes["INV_X1"] == db.Box(0, 0, 1440, 2940)
    assert [inst.trans.is_mirror() for inst in merged.top_cell().each_inst()
            if inst.cell.name == "TAP"] == [True]


def test_macro_without_gds_fails(kit, gds, tmp_path):
    with pytest.raises(merge_gds.MergeError, match="no GDS was given for TAP"):
        run(kit, gds, tmp_path / "pair.gds", cells=("INV_X1",))


def test_macro_missing_from_lef_fails(kit, gds, tmp_path):
    with pytest.raises(merge_gds.MergeError, match="the LEF has no macro for INV_X1, TAP"):
        run(kit, gds, tmp_path / "pair.gds", lefs=[kit["lef"]])


def test_unused_gds_cell_fails(kit, gds, tmp_path):
    with pytest.raises(merge_gds.MergeError, match="cells that no instance uses: MUX2_X1"):
        run(kit, gds, tmp_path / "pair.gds", cells=("INV_X1", "TAP", "MUX2_X1"))


def test_missing_def_fails(kit, gds, tmp_path):
    with pytest.raises(merge_gds.MergeError, match="absent.def is missing"):
        run(kit, gds, tmp_path / "pair.gds", def_path=tmp_path / "absent.def")


def test_garbled_def_exits_2(kit, gds, tmp_path, capsys):
    out = tmp_path / "pair.gds"
    argv = [str(CASES / "garbled.def"), "--top", "pair", "--map", str(kit["map"]),
            "--lef", str(kit["lef"]), "--lef", str(CELL_LEF),
            "--gds", str(gds / "INV_X1.gds"), "--gds", str(gds / "TAP.gds"), "--out", str(out)]
    assert merge_gds.main(argv) == 2
    assert "merge_gds:" in capsys.readouterr().err
    assert not os.path.exists(out)
