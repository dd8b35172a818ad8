"""Leaf generators at the edges of their limits: EINV origin, Metal1 area and well ties."""

import re

import klayout.db as db
import pytest

from cadmux import tech
from cadmux.cells.draw import Canvas, dims, snap
from cadmux.cells.leaves import LayoutError, metal1_area_box, well_tie
from cadmux.cells.library import _einv_origin

D = dims()
GRID = tech.GRID
EPSILON = tech.EPSILON


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


# EINV origin

def test_einv_five_sites():
    x1, k = _einv_origin(D, 5)
    assert on_grid(x1)
    assert k >= 0 and k + 2 < 5


def test_einv_fewest_sites():
    fewest = None
    for sites in range(1, 8):
        try:
            _einv_origin(D, sites)
        except LayoutError:
            continue
        fewest = sites
        break
    assert fewest == 5
    with pytest.raises(LayoutError, match="^EINV does not fit in 4 sites$"):
        _einv_origin(D, fewest - 1)


@pytest.mark.parametrize("sites", [5, 6, 7, 8])
def test_einv_tracks_clear_their_neighbours(sites):
    x1, k = _einv_origin(D, sites)
    g = D.gate / 2 + D.cont_to_gate + D.cont / 2
    half_pad = D.via_short / 2
    half_metal = D.metal1_width / 2
    track_en_n = D.metal2_offset + k * D.site
    track_a = track_en_n + D.site
    track_y = track_a + D.site

    # Columns: EN drain left of the gate, the stack's inner gate and its Y drain to the right
    x_en = x1 - g
    x_inner = x1 + 2 * g + D.gate + D.gate_space
    x_y = x_inner + g
    x_a_contact = x_inner - (D.metal1_width + D.metal1_space - g)

    # EN_N pad to the EN strap, A pad to the Y strap, Y pad to A's contact
    assert (track_en_n - half_pad) - (x_en + half_metal) >= D.metal1_space - EPSILON
    assert (x_y - half_metal) - (track_a + half_pad) >= D.metal1_space - EPSILON
    assert (track_y - half_pad) - (x_a_contact + half_metal) >= D.metal1_space - EPSILON

    # Both diffusions' ends keep edge_x from the cell edges
    cont_end = D.cont / 2 + D.cont_activ_enclosure
    assert x_en - cont_end >= D.edge_x - EPSILON
    assert x_y + cont_end <= sites * D.site - D.edge_x + EPSILON


# Metal1 area

def test_metal1_area_is_m1d():
    assert D.metal1_area == pytest.approx(0.09)


@pytest.mark.parametrize("box", [
    (0.5, 1.0, 0.8, 1.3),      # 0.30 x 0.30 = 0.09, exactly M1.d
    (0.5, 1.0, 0.71, 1.43),    # 0.21 x 0.43 = 0.0903, the least grid height for 0.21
    (0.5, 1.0, 0.71, 1.87),    # 0.21 x 0.87 = 0.1827
])
@pytest.mark.parametrize("grow_down", [True, False])
def test_metal1_area_box_kept(box, grow_down):
    assert metal1_area_box(D, *box, grow_down=grow_down) == pytest.approx(box)


@pytest.mark.parametrize("width, short, need", [
    (0.30, 0.295, 0.30),   # 0.0885 is under, 0.30 x 0.30 = 0.09
    (0.21, 0.425, 0.43),   # 0.08925 is under, 0.21 x 0.43 = 0.0903
])
@pytest.mark.parametrize("grow_down", [True, False])
def test_metal1_area_box_stretched(width, short, need, grow_down):
    assert width * short < 0.09 <= width * need
    assert width * (need - GRID) < 0.09
    x1, y1 = 0.5, 1.0
    x2, y2 = snap(x1 + width), snap(y1 + short)
    if grow_down:
        expected = (x1, snap(y2 - need), x2, y2)
    else:
        expected = (x1, y1, x2, snap(y1 + need))
    assert metal1_area_box(D, x1, y1, x2, y2, grow_down=grow_down) == pytest.approx(expected)


# Well ties

ONE = D.cont + 2 * D.cont_activ_enclosure
TWO = ONE + D.cont + D.cont_space

# The substrate tie of TAP starts at n_bottom and its NWell tie NW.e above the NWell edge
TIES = [
    pytest.param(D.n_bottom, False, id="substrate"),
    pytest.param(snap(D.nwell_bottom + D.nwell_tie_enclosure), True, id="nwell"),
]

# A band away from TAP's own, where a floor division of float lengths once dropped the second contact
OFF_TEMPLATE = pytest.param(0.5, False, id="off_template")


def draw_tie(bottom, height, to_top):
    layout = db.Layout()
    layout.dbu = tech.DBU
    canvas = Canvas(layout, layout.create_cell("TIE"))
    band = (bottom, snap(bottom + height))
    well_tie(canvas, D, 0.18, 0.42, band, to_top)
    return canvas


def check_strap(canvas, to_top):
    dbu = tech.DBU
    metal = canvas.regions["Metal1"].merged()
    assert metal.count() == 1
    assert (canvas.regions["Cont"] - metal).is_empty()
    box = metal.bbox()
    if to_top:
        assert box.top == round(D.height / dbu) and box.bottom > 0
    else:
        assert box.bottom == 0 and box.top < round(D.height / dbu)


def contacts(canvas):
    return canvas.regions["Cont"].merged().count()


@pytest.mark.parametrize("bottom, to_top", TIES)
def test_well_tie_one_contact(bottom, to_top):
    canvas = draw_tie(bottom, ONE, to_top)
    assert contacts(canvas) == 1
    check_strap(canvas, to_top)


@pytest.mark.parametrize("bottom, to_top", TIES)
def test_well_tie_too_narrow(bottom, to_top):
    height = snap(ONE - GRID)
    band = (bottom, snap(bottom + height))
    with pytest.raises(LayoutError, match=f"^tie {re.escape(str(band))} is too narrow for a contact$"):
        draw_tie(bottom, height, to_top)


@pytest.mark.parametrize("bottom, to_top", TIES + [OFF_TEMPLATE])
def test_well_tie_two_contacts(bottom, to_top):
    canvas = draw_tie(bottom, TWO, to_top)
    assert contacts(canvas) == 2
    check_strap(canvas, to_top)


@pytest.mark.parametrize("bottom, to_top", TIES)
def test_well_tie_just_under_two_contacts(bottom, to_top):
    canvas = draw_tie(bottom, snap(TWO - GRID), to_top)
    assert contacts(canvas) == 1
    check_strap(canvas, to_top)
