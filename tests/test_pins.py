"""Via1 landing count on pins: whole pads only, each pad on its own tracks, bad layouts refused."""

import klayout.db as db
import pytest

from cadmux import tech
from cadmux.pins import PinError, landings, main, read

SITE, HEIGHT = 480, 2940
SHORT, LONG = 210, 290


def layout_of(metal, texts, sites=3, layers=("Metal1", "Metal1.text", "prBoundary")):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("PINS")
    index = {name: layout.layer(*tech.LAYERS[name]) for name in layers}
    if "prBoundary" in index:
        top.shapes(index["prBoundary"]).insert(db.Box(0, 0, sites * SITE, HEIGHT))
    for box in metal:
        top.shapes(index["Metal1"]).insert(db.Box(*box))
    for name, x, y in texts:
        top.shapes(index["Metal1.text"]).insert(db.Text(name, db.Trans(x, y)))
    return layout


def upright(k, track, grow=0):
    x, y = 240 + k * SITE, track * 420
    return x - SHORT // 2 - grow, y - LONG // 2 - grow, x + SHORT // 2 + grow, y + LONG // 2 + grow


def flat(k, track):
    x, y = 240 + k * SITE, track * 420
    return x - LONG // 2, y - SHORT // 2, x + LONG // 2, y + SHORT // 2


def test_one_whole_pad_is_one_landing():
    assert landings(layout_of([upright(1, 3)], [("A", 720, 1260)])) == {"A": [(1, 3)]}


def test_pad_short_by_one_grid_step_is_no_landing():
    box = list(upright(1, 3))
    box[3] -= 5
    assert landings(layout_of([tuple(box)], [("A", 720, 1260)])) == {"A": []}


def test_yx_pad_on_track_1_is_not_a_landing():
    assert landings(layout_of([upright(1, 1)], [("A", 720, 420)])) == {"A": []}
    assert landings(layout_of([flat(1, 1)], [("A", 720, 420)])) == {"A": [(1, 1)]}


def test_two_tracks_and_both_pads_at_one_crossing():
    box = (720 - LONG // 2, 840 - LONG // 2, 720 + LONG // 2, 1260 + LONG // 2)
    assert landings(layout_of([box], [("A", 720, 1000)])) == {"A": [(1, 2), (1, 3)]}


def test_other_nets_metal_does_not_count():
    metal = [upright(0, 3), upright(1, 3), upright(2, 3)]
    found = landings(layout_of(metal, [("A", 240, 1260), ("B", 720, 1260), ("VDD", 1200, 1260)]))
    assert found == {"A": [(0, 3)], "B": [(1, 3)]}


@pytest.mark.parametrize("metal, texts, layers, message", [
    ([upright(1, 3)], [("A", 100, 100)], ("Metal1", "Metal1.text", "prBoundary"), "label A is on no Metal1"),
    ([upright(1, 3)], [], ("Metal1", "Metal1.text", "prBoundary"), "has no signal pin label"),
    ([upright(1, 3)], [], ("Metal1", "prBoundary"), "no Metal1.text layer"),
    ([upright(1, 3)], [("A", 720, 1260)], ("Metal1", "Metal1.text"), "no prBoundary layer"),
])
def test_bad_layouts_are_refused(metal, texts, layers, message):
    with pytest.raises(PinError, match=message):
        landings(layout_of(metal, texts, layers=layers))


def test_two_top_cells_are_refused():
    layout = layout_of([upright(1, 3)], [("A", 720, 1260)])
    layout.create_cell("OTHER")
    with pytest.raises(PinError, match="2 top cells, not one"):
        landings(layout)


def test_garbled_file_is_refused(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(PinError, match="can't be read"):
        read(path)
    assert main([str(path)]) == 1
    assert "can't be read" in capsys.readouterr().err
