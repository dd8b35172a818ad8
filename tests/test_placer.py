"""Column placer and canvas: spacing, alignment, diffusion runs, M1.b between nets, and refusals."""

import re

import klayout.db as db
import pytest

from cadmux import tech
from cadmux.cells.draw import Canvas, LayoutError, dims, nm
from cadmux.cells.library import CELLS
from cadmux.cells.placer import Contact, Gate, Row

D = dims()


def exactly(message):
    return f"^{re.escape(message)}$"


def new_canvas():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return Canvas(layout, layout.create_cell("TEST"), D)


def new_row(sites=3, wn=420, wp=740):
    return Row(new_canvas(), D, sites, wn=wn, wp=wp)


def inverter_columns():
    return [Contact("S", n="VSS", p="VDD"), Gate("G", net="A"), Contact("D", n="Y", p="Y")]


# Metal1 clearance between nets

def test_space_at_m1b_is_kept():
    canvas = new_canvas()
    canvas.metal1("A", 0, 1000, 200, 1200)
    canvas.metal1("B", 200 + D.metal1_space, 1000, 600, 1200)
    canvas.metal1("C", 0, 1200 + D.metal1_space, 200, 1600)


@pytest.mark.parametrize("second", [
    (200 + D.metal1_space - 5, 1000, 600, 1200),     # beside, one grid step short
    (0, 1200 + D.metal1_space - 5, 200, 1600),       # above, one grid step short
])
def test_space_under_m1b_is_refused(second):
    canvas = new_canvas()
    canvas.metal1("A", 0, 1000, 200, 1200)
    with pytest.raises(LayoutError, match="under M1.b"):
        canvas.metal1("B", *second)


def test_corner_distance_is_euclidean():
    canvas = new_canvas()
    canvas.metal1("A", 0, 0, 200, 200)
    # 130 nm both ways is 184 nm apart, 125 nm both ways is 177 nm
    canvas.metal1("B", 330, 330, 500, 500)
    with pytest.raises(LayoutError, match="0.177 um from A"):
        canvas.metal1("C", -325, -325, -125, -125)


def test_other_net_touching_is_a_short():
    canvas = new_canvas()
    canvas.metal1("A", 0, 0, 200, 200)
    with pytest.raises(LayoutError, match="shorts A"):
        canvas.metal1("B", 200, 0, 400, 200)


def test_same_net_corner_touch_is_refused():
    canvas = new_canvas()
    canvas.metal1("A", 0, 0, 200, 200)
    canvas.metal1("A", 200, 0, 400, 200)
    with pytest.raises(LayoutError, match="at a corner only"):
        canvas.metal1("A", 400, 200, 600, 400)


def test_net_in_two_pieces_is_refused():
    canvas = new_canvas()
    canvas.metal1("A", 0, 0, 200, 200)
    canvas.metal1("A", 300, 0, 500, 200)
    with pytest.raises(LayoutError, match=exactly("Metal1 of A is in 2 pieces")):
        canvas.finish()


@pytest.mark.parametrize("slot, fails", [(D.metal1_space, False), (D.metal1_space - 5, True)])
def test_slot_of_a_u_shape(slot, fails):
    canvas = new_canvas()
    canvas.metal1("A", 0, 0, 500 + slot, 200)
    canvas.metal1("A", 0, 200, 250, 600)
    canvas.metal1("A", 250 + slot, 200, 500 + slot, 600)
    if fails:
        with pytest.raises(LayoutError, match="notches under M1.b"):
            canvas.finish()
    else:
        canvas.finish()


@pytest.mark.parametrize("box", [(0, 0, 203, 200), (0, 0, 200.0, 200)])
def test_box_off_grid_or_not_whole_is_refused(box):
    with pytest.raises(LayoutError):
        new_canvas().metal1("A", *box)


def test_nm_refuses_a_length_off_grid():
    assert nm(0.42) == 420
    with pytest.raises(LayoutError, match="not on the 0.005 um grid"):
        nm(0.4225)


# Placement

def test_pitches():
    row = new_row(sites=4)
    row.place(inverter_columns()[:2] + [Gate("H", net="B"), Contact("D", n="Y", p="Y")], align="left")
    assert row.x["G"] - row.x["S"] == D.gate_to_cont == 255
    assert row.x["H"] - row.x["G"] == D.gate_pitch == 310
    assert row.x["S"] == D.edge_x + D.cont_end


def test_align_right_and_on_a_track():
    row = new_row()
    row.place(inverter_columns(), align="right")
    assert row.x["D"] == row.width - D.edge_x - D.cont_end
    row = new_row(sites=4)
    row.place(inverter_columns(), align=("D", 2))
    assert row.x["D"] == D.metal2_x(2)


# In 3 sites the row's origin may run from 0.33 to 0.60 um, and D sits 0.51 um from it
@pytest.mark.parametrize("track, past", [(0, 0.600), (2, 0.090)])
def test_align_past_the_margin_is_refused(track, past):
    row = new_row(sites=3)
    message = f"column D on Metal2 track {track} puts the row {past:.3f} um past its margin"
    with pytest.raises(LayoutError, match=exactly(message)):
        row.place(inverter_columns(), align=("D", track))


def test_row_too_long_is_refused():
    columns = [Contact("S", n="VSS", p="VDD")]
    for index in range(4):
        columns += [Gate(f"G{index}", net="A"), Contact(f"C{index}", n="Y", p="Y")]
    with pytest.raises(LayoutError, match="9 columns need 2.700 um, 3 sites give 1.440 um"):
        new_row(sites=3).place(columns)
    new_row(sites=6).place(columns)


@pytest.mark.parametrize("columns, message", [
    ([Contact("S", n="VSS", p="VDD"), Contact("D", n="Y", p="Y")], "contacts S and D have no gate between them"),
    ([Gate("G", net="A"), Contact("D", n="Y", p="Y")], "a row starts and ends with a diffusion contact"),
    ([Contact("S", n="VSS", p="VDD"), Gate("S", net="A"), Contact("D", n="Y", p="Y")], "column S is listed twice"),
    ([Contact("S", p="VDD"), Gate("G", net="A"), Contact("D", n="Y", p="Y")],
     "gate G has no N diffusion contact at S"),
    ([Contact("S", n="VSS", p="VDD"), Gate("G", net="A"), Gate("H", p="B"), Contact("D", n="Y", p="Y")],
     "N diffusion runs under gate H, which has no N half"),
])
def test_bad_columns_are_refused(columns, message):
    with pytest.raises(LayoutError, match=exactly(message)):
        new_row().place(columns)


def test_band_the_cell_lacks_is_refused():
    with pytest.raises(LayoutError, match="contact S is on the P band, which this cell lacks"):
        Row(new_canvas(), D, 3, wn=420).place(inverter_columns())


def test_separate_islands_need_no_gate_between():
    # The N diffusion ends at D; the P-only gate beyond it starts no N diffusion
    row = new_row(sites=4)
    row.place(inverter_columns() + [Gate("P2", p="A"), Contact("E", p="VDD")], align="left")
    activ = row.canvas.boxes["Activ"]
    n_boxes = [box for box in activ if box[1] == D.n_bottom]
    assert n_boxes == [(row.x["S"] - D.cont_end, D.n_bottom, row.x["D"] + D.cont_end, D.n_bottom + 420)]


def test_bare_band_runs_the_diffusion_without_a_contact():
    row = new_row(sites=4)
    row.place([Contact("S", n="VSS", p="VDD"), Gate("G", net="A"), Contact("M", n="m", p="Y", n_at="bare"),
               Gate("H", net="B"), Contact("D", n="Y", p="Y")], align="left")
    n_boxes = [box for box in row.canvas.boxes["Activ"] if box[1] == D.n_bottom]
    assert n_boxes == [(row.x["S"] - D.cont_end, D.n_bottom, row.x["D"] + D.cont_end, D.n_bottom + 420)]
    n_contacts = [box for box in row.canvas.boxes["Cont"] if box[3] <= D.n_bottom + 420]
    assert sorted((box[0] + box[2]) // 2 for box in n_contacts) == [row.x["S"], row.x["D"]]
    row.contact_box("M", "p")
    with pytest.raises(LayoutError, match=exactly("column M has no N contact")):
        row.contact_box("M", "n")


@pytest.mark.parametrize("middle, message", [
    (Contact("M", n="m", p="p", n_at="bare", p_at="bare"), "contact M contacts neither band"),
    (Contact("M", n="m", p="Y", p_at="side"), "contact M: p_at = 'side' is not low, middle, high or bare"),
])
def test_bad_contact_places_are_refused(middle, message):
    columns = [Contact("S", n="VSS", p="VDD"), Gate("G", net="A"), middle, Gate("H", net="B"),
               Contact("D", n="Y", p="Y")]
    with pytest.raises(LayoutError, match=exactly(message)):
        new_row(sites=4).place(columns, align="left")


@pytest.mark.parametrize("wn, message", [
    (D.least_device - 5, "wn = 0.295 um holds no diffusion contact (least 0.30 um)"),
    (D.n_top - D.n_bottom + 5, "wn = 0.775 um does not fit below 1.04 um"),
])
def test_band_past_the_template_is_refused(wn, message):
    with pytest.raises(LayoutError, match=exactly(message)):
        new_row(wn=wn)


# Wiring by anchor

def test_landing_only_on_its_tracks():
    row = new_row()
    row.landing("A", 1, 2, upright=True)
    with pytest.raises(LayoutError, match="a Via1_YX pad may not land on track 1"):
        row.landing("B", 0, 1, upright=True)
    row.landing("B", 0, 5, upright=False)


def test_pin_needs_its_metal_at_the_crossing():
    row = new_row()
    row.landing("A", 1, 3, upright=True)
    row.pin("A", 1, 3)
    with pytest.raises(LayoutError, match="pin A: no A Metal1 at Metal2 track 1, Metal1 track 5"):
        row.pin("A", 1, 5)


def test_gate_contact_sides():
    row = new_row()
    row.place(inverter_columns(), align="right")
    box = row.gate_contact("G", D.track_y(3), side=-1, x=D.metal2_x(1))
    assert (box[0] + box[2]) // 2 == D.metal2_x(1)
    with pytest.raises(LayoutError, match="on the gate's far side"):
        row.gate_contact("G", D.track_y(4), side=+1, x=D.metal2_x(1))


def test_bridge_joins_one_net_only():
    row = new_row(sites=4)
    row.place([Contact("S", n="VSS", p="VDD"), Gate("G", net="A"), Gate("H", n="B", p="A"),
               Contact("D", n="Y", p="Y")], align="left")
    row.bridge("G", "H", row.above("p"), second_band="p")
    with pytest.raises(LayoutError, match=exactly("bridge joins G (A) to H (B)")):
        row.bridge("G", "H", row.above("n"), second_band="n")
    with pytest.raises(LayoutError, match="gate H is split; name its half"):
        row.gate_net("H")


# Parameter ranges are the ranges the cells draw

def draw(name, widths):
    canvas = new_canvas()
    CELLS[name]().draw(canvas, D, widths)
    canvas.finish()


RANGES = [(name, key, low, high) for name, cell in CELLS.items() for key, (low, high) in cell.ranges(D).items()]


@pytest.mark.parametrize("name, key, low, high", RANGES, ids=[f"{r[0]} {r[1]}" for r in RANGES])
def test_one_step_past_each_end_does_not_draw(name, key, low, high):
    widths = {parameter: nm(value) for parameter, value in CELLS[name].defaults.items()}
    for end, step in ((low, -5), (high, +5)):
        draw(name, dict(widths, **{key: nm(end)}))
        with pytest.raises(LayoutError):
            draw(name, dict(widths, **{key: nm(end) + step}))
