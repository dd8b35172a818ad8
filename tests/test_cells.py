"""Built cells against the row template: size, rails, wells and pin access."""

import klayout.db as db
import pytest

from cadmux import tech
from cadmux.build import build_cell, main as build_main
from cadmux.cells.library import CELLS

TEMPLATE = tech.template()
SITE = TEMPLATE["site"]["width"]
HEIGHT = TEMPLATE["site"]["height"]
RAIL = TEMPLATE["rails"]["width"]
NWELL = TEMPLATE["nwell"]["bottom"]
PAD_LONG = TEMPLATE["via_pad"]["long"]
PAD_SHORT = TEMPLATE["via_pad"]["short"]
SUPPLIES = ("VDD", "VSS")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    cells = {}
    for name in CELLS:
        layout = db.Layout()
        layout.read(str(build_cell(name, out)))
        cells[name] = layout
    return cells


def region(layout, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def um_box(layout, x1, y1, x2, y2):
    dbu = layout.dbu
    return db.Region(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))


def width_of(layout):
    return region(layout, "prBoundary").bbox().width() * layout.dbu


def labels(layout):
    index = layout.find_layer(*tech.LAYERS["Metal1.text"])
    return [(s.text.string, s.text.x * layout.dbu, s.text.y * layout.dbu)
            for s in layout.top_cell().shapes(index).each()]


def covers(layout, layer, box):
    return (box - region(layout, layer)).is_empty()


@pytest.mark.parametrize("name", list(CELLS))
def test_width_is_whole_sites(built, name):
    layout = built[name]
    assert layout.top_cell().name == name
    sites = width_of(layout) / SITE
    assert abs(sites - round(sites)) < 1e-6 and round(sites) >= 1
    assert abs(region(layout, "prBoundary").bbox().height() * layout.dbu - HEIGHT) < 1e-6


@pytest.mark.parametrize("name", list(CELLS))
def test_rails(built, name):
    layout = built[name]
    width = width_of(layout)
    for y in (0, HEIGHT):
        rail = um_box(layout, 0, y - RAIL / 2, width, y + RAIL / 2)
        assert covers(layout, "Metal1", rail)
        # Nothing wider than the rail along the cell's edge
        wider = um_box(layout, 0, y - RAIL / 2 - 0.01, width, y + RAIL / 2 + 0.01)
        assert not covers(layout, "Metal1", wider)
    metal = region(layout, "Metal1")
    assert metal.bbox().bottom * layout.dbu == pytest.approx(-RAIL / 2)
    assert metal.bbox().top * layout.dbu == pytest.approx(HEIGHT + RAIL / 2)


@pytest.mark.parametrize("name", list(CELLS))
def test_wells(built, name):
    layout = built[name]
    width = width_of(layout)
    nwell = region(layout, "NWell")
    assert covers(layout, "NWell", um_box(layout, 0, NWELL, width, HEIGHT))
    assert nwell.bbox().bottom * layout.dbu == pytest.approx(NWELL)
    psd = region(layout, "pSD")
    if name == "TAP":
        # The NWell tie sits in an opening of the pSD
        assert not covers(layout, "pSD", um_box(layout, 0, NWELL, width, HEIGHT))
        assert (region(layout, "Activ") & nwell & psd).is_empty()
    else:
        assert covers(layout, "pSD", um_box(layout, 0, NWELL, width, HEIGHT))
        assert psd.bbox().bottom * layout.dbu == pytest.approx(NWELL)


@pytest.mark.parametrize("name", list(CELLS))
def test_pins_land_on_the_track_grid(built, name):
    layout = built[name]
    pitch1 = TEMPLATE["metal1"]["pitch"]
    pitch2 = TEMPLATE["metal2"]["pitch"]
    offset2 = TEMPLATE["metal2"]["offset"]
    signal = [name for name, _, _ in labels(layout) if name not in SUPPLIES]
    with open(f"cells/{name}.cdl") as handle:
        ports = next(line.split()[2:] for line in handle if line.upper().startswith(".SUBCKT"))
    assert sorted(signal + list(SUPPLIES)) == sorted(ports)
    for label, x, y in labels(layout):
        if label in SUPPLIES:
            continue
        track = y / pitch1
        column = (x - offset2) / pitch2
        assert abs(track - round(track)) < 1e-6 and 1 <= round(track) <= 6, (label, y)
        assert abs(column - round(column)) < 1e-6, (label, x)
        upright = um_box(layout, x - PAD_SHORT / 2, y - PAD_LONG / 2, x + PAD_SHORT / 2, y + PAD_LONG / 2)
        flat = um_box(layout, x - PAD_LONG / 2, y - PAD_SHORT / 2, x + PAD_LONG / 2, y + PAD_SHORT / 2)
        if covers(layout, "Metal1", upright):
            assert round(track) in TEMPLATE["via_pad"]["yx_tracks"], (label, "Via1_YX", track)
        else:
            assert covers(layout, "Metal1", flat), label
            assert round(track) in TEMPLATE["via_pad"]["xx_tracks"], (label, "Via1_XX", track)
        assert covers(layout, "Metal1.pin", um_box(layout, x - 0.01, y - 0.01, x + 0.01, y + 0.01)), label


def test_default_device_widths(built):
    activ = region(built["INV_X1"], "Activ")
    heights = sorted(round(polygon.bbox().height() * 0.001, 3) for polygon in activ.each())
    assert heights == [0.42, 0.60]


@pytest.mark.parametrize("params", [{"wn": 0.14}, {"wp": 0.80}, {"wn": 0.78}])
def test_bad_widths_fail_and_write_nothing(tmp_path, params):
    with pytest.raises(Exception) as error:
        build_cell("INV_X1", tmp_path, params)
    assert "width" in str(error.value) or "fit" in str(error.value)
    assert not list(tmp_path.iterdir())


def test_unknown_cell_is_refused(tmp_path, capsys):
    assert build_main(["--out", str(tmp_path), "NAND9_X1"]) == 2
    assert "unknown cell NAND9_X1" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
