"""Via1 landings by cell track, in upright and flipped rows, and refusal of bad input."""

import klayout.db as db
import pytest

from cadmux import tech
from cadmux.landings import LandingError, count, main, report

HEIGHT = 2940
CUT = 95


def block(path, cuts, cells=((0, 0, False), (0, 2 * HEIGHT, True))):
    """Cells of 3 sites at (x, y), upright or flipped (FS), with Via1 cuts in a sub-cell."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("blk")
    cell = layout.create_cell("C")
    cell.shapes(layout.layer(*tech.LAYERS["prBoundary"])).insert(db.Box(0, 0, 1440, HEIGHT))
    for x, y, flipped in cells:
        trans = db.Trans(db.Trans.M0, x, y) if flipped else db.Trans(x, y)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
    vias = layout.create_cell("VIA_cuts")
    via = layout.layer(*tech.LAYERS["Via1"])
    for x, y in cuts:
        vias.shapes(via).insert(db.Box(x - CUT, y - CUT, x + CUT, y + CUT))
    top.insert(db.CellInstArray(vias.cell_index(), db.Trans()))
    layout.write(str(path))
    return path


def test_tracks_in_upright_and_flipped_rows(tmp_path):
    # Upright cell: track 1 at y = 0.42 and track 3 at 1.26 um. Flipped cell from 2.94 to
    # 5.88 um: y = 3.36 um is 0.42 above its lower edge, which is its own track 6.
    path = block(tmp_path / "blk.gds", [(240, 420), (720, 1260), (240, 3360)])
    result = count(path, "blk")
    assert dict(result.tracks) == {1: 1, 3: 1, 6: 1}
    assert result.cells == {"C": 3}
    assert (result.rails, result.off_track, result.off_centre) == (0, [], [])


def test_rail_off_track_and_off_centre(tmp_path):
    # A cut on the shared rail, one between tracks, one between site centres
    path = block(tmp_path / "blk.gds", [(240, HEIGHT), (240, 500), (480, 840), (240, 840)])
    result = count(path, "blk")
    assert result.rails == 1
    assert result.off_track == ["C at (0.240, 0.500)"]
    assert result.off_centre == ["C at (0.480, 0.840)"]
    assert dict(result.tracks) == {2: 2}
    text = report(result)
    assert "Via1 on signal tracks: 2, on rails: 1, off a Metal1 track: 1" in text
    assert "Via1 off a site centre (Metal2 track): 1" in text


def test_cut_outside_every_cell_fails(tmp_path):
    path = block(tmp_path / "blk.gds", [(240, 420), (3000, 420)])
    with pytest.raises(LandingError, match=r"at \(3.000, 0.420\) lies in 0 placed cells"):
        count(path, "blk")


def test_block_without_cuts_fails(tmp_path):
    with pytest.raises(LandingError, match="blk has no Via1 cut"):
        count(block(tmp_path / "blk.gds", []), "blk")


def test_missing_and_garbled_input_exit_2(tmp_path, capsys):
    assert main([str(tmp_path / "absent.gds"), "--top", "blk"]) == 2
    assert "absent.gds is missing" in capsys.readouterr().err

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert main([str(garbled), "--top", "blk"]) == 2
    assert "can't be read" in capsys.readouterr().err

    path = block(tmp_path / "blk.gds", [(240, 420)])
    assert main([str(path), "--top", "other"]) == 2
    assert "has no cell named other" in capsys.readouterr().err
