"""The Cadmux7T KLayout library: one PCell per cell, drawn from the leaf generators.

Default parameters give the released cells. library() registers the library with KLayout, so the
same source serves a batch build and the KLayout editor.
"""

import klayout.db as db

from cadmux import tech
from cadmux.cells.draw import EPSILON, GRID, Canvas, dims, snap
from cadmux.cells.leaves import (
    LayoutError, check_width, diffusion_n, diffusion_p, frame, gate_line, gate_span,
    inverter_column, metal1_area_box, pin, poly_contact, stacked_inverter, via_landing, well_tie,
)

LIBRARY_NAME = "Cadmux7T"
ERRORS = []


def _clear(d, name, low_edge, high_edge):
    """Raise unless two Metal1 edges keep M1.b."""
    if high_edge - low_edge < d.metal1_space - EPSILON:
        raise LayoutError(f"{name}: Metal1 space {high_edge - low_edge:.3f} um is under M1.b")


def draw_inv(canvas, d, wn, wp, sites=3):
    check_width(d, "wn", wn, d.n_bottom, d.n_top)
    check_width(d, "wp", wp, d.p_bottom, d.p_top)
    width = frame(canvas, d, sites)
    n = diffusion_n(d, wn)
    p = diffusion_p(d, wp)

    # Device column, drain against the right edge
    x_gate = snap(width - d.edge_x - d.cont_end - d.gate_to_cont)
    if x_gate - d.gate_to_cont - d.cont_end < d.edge_x - EPSILON:
        raise LayoutError("INV column does not fit the cell")
    x_drain, drain_n, drain_p = inverter_column(canvas, d, x_gate, n, p)

    # Output Y on the last Metal2 track
    x_y = d.metal2_x(sites - 1)
    y_strap = (snap(x_drain - d.metal1_width / 2), drain_n[0],
               snap(max(x_drain + d.metal1_width / 2, x_y + d.via_short / 2)), drain_p[1])
    canvas.box("Metal1", *y_strap)
    via_landing(canvas, d, x_y, d.track_y(3))
    pin(canvas, "Y", [y_strap], (x_y, d.track_y(3)))

    # Input A on the track before it, gate contact on track 3
    x_a = d.metal2_x(sites - 2)
    y3, y4 = d.track_y(3), d.track_y(4)
    _clear(d, "A to Y", x_a + d.via_short / 2, y_strap[0])
    poly_contact(canvas, d, x_a, y3)
    canvas.box("GatPoly", x_a, y3 - d.poly_pad / 2, x_gate + d.gate / 2, y3 + d.poly_pad / 2)
    a_box = (snap(x_a - d.via_short / 2), snap(y3 - d.via_long / 2),
             snap(x_a + d.via_short / 2), snap(y4 + d.via_long / 2))
    canvas.box("Metal1", *a_box)
    pin(canvas, "A", [a_box], (x_a, y3))


def _einv_origin(d, sites):
    """Gate x of the enable inverter, chosen so that EN_N, A and Y land on three Metal2 tracks.

    EN_N's via pad must clear the EN strap on its left and A's pad (one track on) must clear the Y
    strap, which bounds the track's offset from the gate from both sides. Y's pad (two tracks on)
    must not start left of the Y strap, which keeps it M1.b from A's contact.
    """
    g = d.gate_to_cont
    half_pad = d.via_short / 2
    reach = 3 * g + d.gate + d.gate_space - d.metal1_width / 2
    low = max(-g + d.metal1_width / 2 + d.metal1_space + half_pad,
              reach + half_pad - 2 * d.site)
    high = 3 * g + d.gate + d.gate_space - d.metal1_width / 2 - d.metal1_space - half_pad - d.site
    width = sites * d.site
    extent_left = g + d.cont_end
    extent_right = 3 * g + d.gate + d.gate_space + d.cont_end
    centred = (width - extent_right + extent_left) / 2
    best = None
    for k in range(sites - 2):
        track = d.metal2_x(k)
        lowest = max(track - high, d.edge_x + extent_left)
        highest = min(track - low, width - d.edge_x - extent_right)
        if lowest > highest + EPSILON:
            continue
        x1 = snap(min(max(centred, lowest), highest))
        if x1 < lowest - EPSILON:
            x1 = snap(x1 + GRID)
        if x1 > highest + EPSILON:
            continue
        margin = min(x1 - extent_left, width - x1 - extent_right)
        if best is None or margin > best[0]:
            best = (margin, x1, k)
    if best is None:
        raise LayoutError(f"EINV does not fit in {sites} sites")
    return best[1], best[2]


def draw_einv(canvas, d, wn, wp, sites=5):
    """Enable inverter (EN_N to EN) beside a tri-state stack whose supply-side gates are the enables.

    Columns from the left: EN drain, enable inverter gate (EN_N), shared supply contact, split
    enable gate (EN on the N side, EN_N on the P side), stack middle, A gate, Y drain. The split
    gate's P half joins the inverter gate through a poly bridge above the P diffusion, so EN_N
    needs one contact and A can land between the two halves.
    """
    check_width(d, "wn", wn, d.n_bottom, d.n_top)
    check_width(d, "wp", wp, d.p_bottom, d.p_top)
    width = frame(canvas, d, sites)
    n = diffusion_n(d, wn)
    p = diffusion_p(d, wp)
    g = d.gate_to_cont
    pad = d.poly_pad
    m1 = d.metal1_width
    x1, track = _einv_origin(d, sites)
    t_en_n, t_a, t_y = d.metal2_x(track), d.metal2_x(track + 1), d.metal2_x(track + 2)

    # Enable inverter, its supply contact shared with the stack
    x_en, en_n, en_p = inverter_column(canvas, d, x1, n, p, source_left=False)
    x_supply = snap(x1 + g)
    x3, x2, x_out, out_n, out_p = stacked_inverter(canvas, d, x_supply, n, p, split_outer=True)

    # Split enable gate, its P half bridged to the inverter gate above the P diffusion
    n_low = gate_span(d, n)[0]
    p_low, p_high = gate_span(d, p)
    bridge_low = snap(p[1] + d.gate_to_activ)
    bridge_high = snap(bridge_low + d.gate)
    top = max(p_high, bridge_high)
    if top > p_high:
        gate_line(canvas, d, x1, p_high, top)
    gate_line(canvas, d, x3, p_low, top)
    canvas.box("GatPoly", x1 - d.gate / 2, bridge_low, x3 + d.gate / 2, bridge_high)

    # EN: inverter drains, strapped, and wired to the split gate's N half
    canvas.box("Metal1", x_en - m1 / 2, en_n[0], x_en + m1 / 2, en_p[1])
    offset = snap(m1 + d.metal1_space - g)
    y_en = snap(n[1] + d.cont_poly_to_activ + d.cont / 2)
    x_en_gate = snap(x3 - offset)
    poly_contact(canvas, d, x_en_gate, y_en, upright=False)
    gate_line(canvas, d, x3, n_low, y_en)
    canvas.box("Metal1", x_en - m1 / 2, y_en - d.cont / 2, x_en_gate, y_en + d.cont / 2)

    # EN_N: contact on the inverter gate, track 4
    y4 = d.track_y(4)
    x_en_n_gate = snap(x1 + offset)
    poly_contact(canvas, d, x_en_n_gate, y4)
    _clear(d, "EN_N to EN", x_en + m1 / 2, x_en_n_gate - m1 / 2)
    en_n_box = metal1_area_box(d, snap(x_en_n_gate - m1 / 2), snap(y4 - d.via_long / 2),
                               snap(t_en_n + d.via_short / 2), snap(y4 + d.via_long / 2))
    canvas.box("Metal1", *en_n_box)
    pin(canvas, "EN_N", [en_n_box], (t_en_n, y4))

    # A: contact between the split gate's halves, landing on track 4
    y_a = snap(y_en + pad / 2 + d.gate_space + pad / 2)
    if y_a + pad / 2 + d.gate_space > snap(p[0] - d.gate_endcap) + EPSILON:
        raise LayoutError("no room for the A contact between the split gate's halves")
    x_a_gate = snap(x2 - offset)
    poly_contact(canvas, d, x_a_gate, y_a)
    a_box = (snap(t_a - d.via_short / 2), snap(y_a - d.cont / 2 - d.metal1_endcap),
             snap(x_a_gate + m1 / 2), snap(y4 + d.via_long / 2))
    canvas.box("Metal1", *a_box)
    _clear(d, "EN_N to A", en_n_box[2], a_box[0])

    # Y: stack drains
    y3 = d.track_y(3)
    y_box = (snap(x_out - m1 / 2), out_n[0], snap(max(x_out + m1 / 2, t_y + d.via_short / 2)), out_p[1])
    canvas.box("Metal1", *y_box)
    via_landing(canvas, d, t_y, y3)
    _clear(d, "A to Y", a_box[2], y_box[0])
    pin(canvas, "A", [a_box], (t_a, y4))
    pin(canvas, "Y", [y_box], (t_y, y3))


def draw_tap(canvas, d, sites=3):
    """Ties in the middle of the cell, so that pSD keeps its width round the NWell tie's opening."""
    width = frame(canvas, d, sites, psd=False)
    tie_left = snap(d.edge_x + d.psd_width)
    tie_right = snap(width - tie_left)

    # NWell tie, NW.e inside the NWell, in an opening of the pSD that runs to the NWell edge
    opening_top = snap(d.height - d.psd_width)
    nwell_tie = (snap(d.nwell_bottom + d.nwell_tie_enclosure), snap(opening_top - d.psd_to_nplus))
    well_tie(canvas, d, tie_left, tie_right, nwell_tie, to_top=True)
    opening_left = snap(tie_left - d.psd_to_nplus)
    opening_right = snap(tie_right + d.psd_to_nplus)
    canvas.box("pSD", 0, d.psd_bottom, opening_left, d.height)
    canvas.box("pSD", opening_right, d.psd_bottom, width, d.height)
    canvas.box("pSD", 0, opening_top, width, d.height)

    # Substrate tie under its own pSD, which keeps pSD.b from the upper pSD and from a mirrored
    # TAP's across the shared rail
    psd_low = snap(d.psd_space / 2)
    psd_high = snap(d.psd_bottom - d.psd_space)
    canvas.box("pSD", 0, psd_low, width, psd_high)
    well_tie(canvas, d, tie_left, tie_right, (d.n_bottom, snap(psd_high - d.psd_tie_enclosure)), to_top=False)


def draw_fill(canvas, d, sites):
    frame(canvas, d, sites)


class _Cell(db.PCellDeclarationHelper):
    title = ""
    lef_class = "CORE"
    defaults = {}

    def __init__(self):
        super().__init__()
        d = dims()
        for name, (low, high) in self.ranges(d).items():
            description = f"{PARAMETERS[name]} (um), {low:.2f} to {high:.2f}"
            self.param(name, self.TypeDouble, description, default=self.defaults[name])

    @classmethod
    def ranges(cls, d):
        """Accepted range of each parameter in um, lowest and highest."""
        return {}

    def display_text_impl(self):
        return self.title

    def produce_impl(self):
        # KLayout reports a failing PCell and leaves it empty, so keep the error for the build.
        try:
            d = dims()
            check_parameters(self.title, {name: getattr(self, name) for name in self.ranges(d)}, d)
            canvas = Canvas(self.layout, self.cell)
            self.draw(canvas, d)
            canvas.finish()
        except Exception as error:
            ERRORS.append(f"{self.title}: {error}")
            raise


PARAMETERS = {"wn": "N width", "wp": "P width"}


def check_parameters(name, params, d=None):
    """Refuse an unknown parameter, a value that is not a number, or one outside its cell's range."""
    ranges = CELLS[name].ranges(d or dims())
    unknown = sorted(set(params) - set(ranges))
    if unknown:
        takes = ", ".join(ranges) or "no parameters"
        raise LayoutError(f"{name} has no parameter {', '.join(unknown)}; it takes {takes}")
    for key, value in params.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise LayoutError(f"{name}: {key} = {value!r} is not a number")
        low, high = ranges[key]
        if not low - EPSILON <= value <= high + EPSILON:
            raise LayoutError(f"{name}: {key} = {value:g} um is outside its range, {low:.2f} to {high:.2f} um")


def _device_ranges(d):
    # One diffusion contact must fit across the narrowest device
    least = snap(d.cont + 2 * d.cont_activ_enclosure)
    return {"wn": (least, snap(d.n_top - d.n_bottom)), "wp": (least, snap(d.p_top - d.p_bottom))}


class Inv(_Cell):
    title = "INV_X1"
    defaults = {"wn": 0.42, "wp": 0.60}

    @classmethod
    def ranges(cls, d):
        return _device_ranges(d)

    def draw(self, canvas, d):
        draw_inv(canvas, d, self.wn, self.wp)


class Einv(_Cell):
    title = "EINV_X1"
    defaults = {"wn": 0.42, "wp": 0.60}

    @classmethod
    def ranges(cls, d):
        """The A contact sits between the split gate's halves above the N diffusion, so wn stops there."""
        ranges = _device_ranges(d)
        a_contact_room = (d.p_bottom - d.gate_endcap - 2 * d.gate_space - 1.5 * d.poly_pad
                          - d.cont_poly_to_activ - d.cont / 2)
        ranges["wn"] = (ranges["wn"][0], snap(min(ranges["wn"][1], a_contact_room - d.n_bottom)))
        return ranges

    def draw(self, canvas, d):
        draw_einv(canvas, d, self.wn, self.wp)


class Tap(_Cell):
    title = "TAP"
    lef_class = "CORE WELLTAP"

    def draw(self, canvas, d):
        draw_tap(canvas, d)


class Fill1(_Cell):
    title = "FILL1"
    lef_class = "CORE SPACER"
    sites = 1

    def draw(self, canvas, d):
        draw_fill(canvas, d, self.sites)


class Fill2(Fill1):
    title = "FILL2"
    sites = 2


# The library's cells, in the order of every listing
CELLS = {cell.title: cell for cell in (Inv, Einv, Tap, Fill1, Fill2)}


class Cadmux7T(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "Cadmux 7-track cells for SG13G2"
        self.layout().dbu = tech.DBU
        for name, cell in CELLS.items():
            self.layout().register_pcell(name, cell())
        self.register(LIBRARY_NAME)


def library():
    existing = db.Library.library_by_name(LIBRARY_NAME)
    return existing if existing is not None else Cadmux7T()
