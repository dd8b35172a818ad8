"""Leaf generators at the edges of their limits: the frame and the well ties."""

import re

import klayout.db as db
import pytest

from cadmux import tech
from cadmux.cells.draw import Canvas, LayoutError, dims
from cadmux.cells.leaves import frame, well_tie

D = dims()


def new_canvas():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return Canvas(layout, layout.create_cell("TIE"), D)


# Frame

@pytest.mark.parametrize("sites", [1, 6])
def test_frame_rails_and_wells(sites):
    canvas = new_canvas()
    width = frame(canvas, D, sites)
    assert width == sites * D.site
    half = D.rail // 2
    assert canvas.net_boxes("VSS") == [(0, -half, width, half)]
    assert canvas.net_boxes("VDD") == [(0, D.height - half, width, D.height + half)]
    assert canvas.boxes["NWell"] == [(-D.nwell_margin, D.nwell_bottom, width + D.nwell_margin,
                                      D.height + D.nwell_margin)]
    assert canvas.boxes["pSD"] == [(0, D.psd_bottom, width, D.height)]


def test_frame_without_psd():
    canvas = new_canvas()
    frame(canvas, D, 3, psd=False)
    assert "pSD" not in canvas.boxes


# Well ties

ONE = D.cont + 2 * D.cont_activ_enclosure
TWO = ONE + D.cont + D.cont_space

# The substrate tie of TAP starts at n_bottom and its NWell tie NW.e above the NWell edge
TIES = [
    pytest.param(D.n_bottom, "VSS", id="substrate"),
    pytest.param(D.nwell_bottom + D.nwell_tie_enclosure, "VDD", id="nwell"),
]

def draw_tie(bottom, height, net):
    canvas = new_canvas()
    frame(canvas, D, 3)
    well_tie(canvas, D, 180, 420, (bottom, bottom + height), net)
    canvas.finish()
    return canvas


def check_strap(canvas, bottom, height, net):
    strap = canvas.net_boxes(net)[-1]
    contacts = canvas.boxes["Cont"]
    assert all(strap[0] <= box[0] and box[2] <= strap[2] and strap[1] <= box[1] and box[3] <= strap[3]
               for box in contacts)
    assert all(bottom + D.cont_activ_enclosure <= box[1] and box[3] <= bottom + height - D.cont_activ_enclosure
               for box in contacts)
    if net == "VDD":
        assert strap[3] == D.height
    else:
        assert strap[1] == 0


@pytest.mark.parametrize("height, count", [(ONE, 1), (TWO - 5, 1), (TWO, 2)], ids=["one", "just_under_two", "two"])
@pytest.mark.parametrize("bottom, net", TIES)
def test_well_tie_contacts(bottom, net, height, count):
    canvas = draw_tie(bottom, height, net)
    assert len(canvas.boxes["Cont"]) == count
    check_strap(canvas, bottom, height, net)


# A band away from TAP's own, where a floor division once dropped the second contact
def test_well_tie_two_contacts_off_template():
    canvas = draw_tie(500, TWO, "VSS")
    assert len(canvas.boxes["Cont"]) == 2
    check_strap(canvas, 500, TWO, "VSS")


@pytest.mark.parametrize("bottom, net", TIES)
def test_well_tie_too_narrow(bottom, net):
    height = ONE - 5
    message = f"tie from {bottom} to {bottom + height} nm is too narrow for a contact"
    with pytest.raises(LayoutError, match=f"^{re.escape(message)}$"):
        draw_tie(bottom, height, net)
