"""Built cells against the row template: size, rails, wells and pin access."""

import re
import tomllib

import klayout.db as db
import pytest

from cadmux import tech
from cadmux.build import build_cell, main as build_main
from cadmux.cells.draw import dims
from cadmux.cells.leaves import LayoutError
from cadmux.cells.library import CELLS
from cadmux.pins import landings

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
    with open(tech.ROOT / "cells" / f"{name}.cdl") as handle:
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


@pytest.mark.parametrize("name, widths", [("INV_X1", [0.42, 0.74]), ("EINV_X1", [0.70, 0.74]), ("MUX2_X1", [0.42, 0.74])])
def test_default_device_widths(built, name, widths):
    activ = region(built[name], "Activ")
    dbu = built[name].dbu
    heights = sorted({round(polygon.bbox().height() * dbu, 3) for polygon in activ.each()})
    assert heights == widths


@pytest.mark.parametrize("name, sites", [("INV_X1", 3), ("EINV_X1", 6), ("MUX2_X1", 10), ("TAP", 3), ("FILL1", 1),
                                         ("FILL2", 2)])
def test_sites(built, name, sites):
    assert round(width_of(built[name]) / SITE) == sites


# Pin access

@pytest.mark.parametrize("name", list(CELLS))
def test_every_signal_pin_has_two_landings(built, name):
    signal = {label for label, _, _ in labels(built[name]) if label not in SUPPLIES}
    if not signal:
        return
    found = landings(built[name])
    assert set(found) == signal
    for pin, crossings in found.items():
        assert len(set(crossings)) >= 2, (name, pin, crossings)


def test_documented_landings_are_the_cells(built):
    text = (tech.ROOT / "doc" / "cells.rst").read_text(encoding="utf-8")
    section = text[text.index("Pin access"):]
    rows = re.findall(r"^(\w+)\s+(\w+)\s+(\d+)\s+(\S.*?)\s*$", section, re.MULTILINE)
    documented = {(name, pin): (int(count), crossings) for name, pin, count, crossings in rows if name in CELLS}
    actual = {}
    for name, layout in built.items():
        if not any(label not in SUPPLIES for label, _, _ in labels(layout)):
            continue
        for pin, crossings in landings(layout).items():
            actual[(name, pin)] = (len(crossings), ", ".join(f"{k}/{track}" for k, track in crossings))
    assert documented == actual


# Parameter ranges

RANGES = [(name, key, low, high) for name, cell in CELLS.items() for key, (low, high) in cell.ranges(dims()).items()]


@pytest.mark.parametrize("name, key, low, high", RANGES, ids=[f"{r[0]} {r[1]}" for r in RANGES])
def test_range_ends_build(tmp_path, name, key, low, high):
    for value in (low, high):
        layout = db.Layout()
        layout.read(str(build_cell(name, tmp_path / f"{value}", {key: value})))
        assert not layout.top_cell().is_empty()


@pytest.mark.parametrize("name", ["INV_X1", "EINV_X1", "MUX2_X1"])
@pytest.mark.parametrize("end", [0, 1], ids=["all lowest", "all highest"])
def test_every_parameter_at_one_end_builds(tmp_path, name, end):
    params = {key: bounds[end] for key, bounds in CELLS[name].ranges(dims()).items()}
    assert build_cell(name, tmp_path, params).is_file()


@pytest.mark.parametrize("name, key, low, high", RANGES, ids=[f"{r[0]} {r[1]}" for r in RANGES])
@pytest.mark.parametrize("side", ["below", "above"])
def test_past_range_end_is_refused(tmp_path, name, key, low, high, side):
    value = round(low - tech.GRID, 3) if side == "below" else round(high + tech.GRID, 3)
    message = f"{name}: {key} = {value:g} um is outside its range, {low:.2f} to {high:.2f} um"
    with pytest.raises(LayoutError, match=f"^{re.escape(message)}$"):
        build_cell(name, tmp_path, {key: value})
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("name, params, message", [
    ("INV_X1", {"wx": 0.42}, "INV_X1 has no parameter wx; it takes wn, wp"),
    ("TAP", {"wn": 0.42}, "TAP has no parameter wn; it takes no parameters"),
    ("INV_X1", {"wn": "0.42"}, "INV_X1: wn = '0.42' is not a number"),
    ("EINV_X1", {"wp": True}, "EINV_X1: wp = True is not a number"),
])
def test_bad_parameters_are_refused(tmp_path, name, params, message):
    with pytest.raises(LayoutError, match=f"^{re.escape(message)}$"):
        build_cell(name, tmp_path, params)
    assert not list(tmp_path.iterdir())


def test_documented_ranges_are_the_pcells():
    text = (tech.ROOT / "doc" / "cells.rst").read_text(encoding="utf-8")
    rows = re.findall(r"^(\w+)\s+(w[np])\s+([\d.]+)\s+([\d.]+) to ([\d.]+)\s*$", text, re.MULTILINE)
    documented = {(name, key): (float(default), float(low), float(high)) for name, key, default, low, high in rows}
    actual = {(name, key): (CELLS[name].defaults[key], round(low, 3), round(high, 3))
              for name, key, low, high in RANGES}
    assert documented == actual


def test_signoff_configuration_lists_the_library():
    """Every PCell, and the cells not drawn yet, whose rows are judged on the schematic."""
    with open(tech.ROOT / "signoff" / "cadmux.toml", "rb") as handle:
        configuration = tomllib.load(handle)
    undrawn = [cell["name"] for cell in configuration["cell"] if cell.get("layout") == ""]
    assert undrawn == ["DETFF_X1"]
    assert [name for name in configuration["library"]["cells"] if name not in undrawn] == list(CELLS)
    assert [cell["name"] for cell in configuration["cell"] if cell["name"] not in undrawn] == list(CELLS)


def test_unknown_cell_is_refused(tmp_path, capsys):
    assert build_main(["--out", str(tmp_path), "NAND9_X1"]) == 2
    assert "unknown cell NAND9_X1" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())
