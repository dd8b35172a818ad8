"""The Cadmux7T KLayout library: one PCell per cell, drawn by the column placer.

Default parameters give the released cells. library() registers the library with KLayout, so the
same source serves a batch build and the KLayout editor.
"""

import klayout.db as db

from cadmux import tech
from cadmux.cells.draw import Canvas, LayoutError, dims, nm, snap, um
from cadmux.cells.leaves import well_tie
from cadmux.cells.placer import Contact, Gate, Row, span_box

LIBRARY_NAME = "Cadmux7T"
ERRORS = []


def draw_inv(row, d):
    """One inverter column against the right margin, A on the second Metal2 track and Y on the third.

    The source contacts sit at the outer ends of their diffusions, which leaves A's pin room on
    tracks 2 and 3 whatever the device widths.
    """
    row.place(inverter("VSS", "VDD", "A", "Y"), align="right")

    # A: gate contact on track 3, out on a poly strip to its Metal2 track
    row.metal("A", *span_box([row.landing_box(1, track, upright=True) for track in (2, 3)]))
    row.gate_contact("A_gate", d.track_y(3), side=-1, x=d.metal2_x(1))
    row.pin("A", 1, 3)

    # Y: drain strap, widened over the last Metal2 track
    row.strap("Y")
    row.metal("Y", *span_box([row.landing_box(2, track, upright=True) for track in (2, 3, 4, 5)]))
    row.pin("Y", 2, 3)


def inverter(ground, supply, gate, drain):
    """Sub-block: one gate over an N and a P device, sources on the left."""
    return [Contact("source", n=ground, p=supply, n_at="low", p_at="high"),
            Gate(f"{gate}_gate", net=gate),
            Contact(drain, n=drain, p=drain)]


def tristate_leg(enable, enable_n, data, out, prefix=""):
    """Sub-block: the stacked inverter's gates and output after a shared supply contact.

    The supply-side gate is split (enable on N, enable_n on P), the data gate is whole. The
    output contacts sit next to the middle of the cell, which leaves Metal1 room above and below.
    """
    return [Gate(f"{prefix}enable", n=enable, p=enable_n),
            Gate(f"{prefix}data", net=data),
            Contact(f"{prefix}out", n=out, p=out, n_at="high", p_at="low")]


def p_finger(enable_n, data, prefix=""):
    """Sub-block: a second P stack mirrored about the output, P only."""
    return [Gate(f"{prefix}data_2", p=data),
            Gate(f"{prefix}enable_2", p=enable_n),
            Contact(f"{prefix}supply_2", p="VDD", p_at="high")]


def draw_einv(row, d):
    """Enable inverter, then the tri-state leg with its P stack in two fingers mirrored about Y.

    Only poly and one Metal1 jumper cross the Y strap. The data gates join over the P diffusion,
    and EN_N reaches the second finger's enable gate on track 6, above Y's P contact. A lands on
    the right of Y, in the room that the single N stack leaves below the second finger.
    """
    columns = [Contact("EN", n="EN", p="EN"), Gate("EN_N_gate", net="EN_N"),
               Contact("supply", n="VSS", p="VDD", n_at="low", p_at="high")]
    columns += tristate_leg("EN", "EN_N", "A", "Y") + p_finger("EN_N", "A")
    row.place(columns, align=("out", 3))
    half_wire = d.metal1_width // 2
    half_pad = d.poly_pad // 2
    y4, y6 = d.track_y(4), d.track_y(6)

    # Poly joins over the P diffusion
    row.bridge("EN_N_gate", "enable", row.above("p"), second_band="p")
    row.bridge("data", "data_2", row.above("p"))

    # Y: stack drains strapped, three landings on its own Metal2 track
    row.strap("out")
    row.metal("Y", *span_box([row.landing_box(3, track, upright=True) for track in (2, 3, 4)]))
    row.pin("Y", 3, 3)

    # EN: inverter drains strapped, then across to the split gate's N half
    strap = row.strap("EN")
    enable = row.gate_contact("enable", row.above("n") + half_pad, side=-1, band="n", upright=False)
    row.metal("EN", strap[0], enable[1], enable[2], enable[3])

    # EN_N: inverter gate on track 4, across to a drop left of Y, over Y on track 6 and down
    # right of Y to the second enable gate, also on track 4
    gate = row.gate_contact("EN_N_gate", y4, side=+1)
    drop_left = row.contact_box("supply", "p")[2] + d.metal1_space
    drop = row.metal("EN_N", drop_left, y4 - half_wire, drop_left + d.metal1_width, y6)
    row.metal("EN_N", gate[0], y4 - half_wire, drop[2], y4 + half_wire)
    row.landing("EN_N", 2, 4, upright=False)
    second = row.gate_contact("enable_2", y4, side=+1, upright=False)
    drop_right = row.contact_box("supply_2", "p")[0] - d.metal1_space
    row.metal("EN_N", drop_right - d.metal1_width, second[1], second[2], second[3])
    row.metal("EN_N", drop_right - d.metal1_width, y4 - half_wire, drop_right, y6)
    jumper = row.landing_box(3, 6, upright=False)
    row.metal("EN_N", drop[0], jumper[1], drop_right, jumper[3])
    row.landing("EN_N", 4, 4, upright=False)
    row.pin("EN_N", 2, 4)

    # A: contact on the second data gate, Gat.b below the second enable gate's pad
    y_contact = y4 - 2 * half_pad - d.gate_space
    short = row.above("n") - (y_contact - half_pad)
    if short > 0:
        raise LayoutError(f"A's gate contact is {um(short):.3f} um short of Gat.d above the N diffusion")
    contact = row.gate_contact("data_2", y_contact, side=+1, x=d.metal2_x(4))
    low = row.landing_box(4, 1, upright=False)
    middle = row.landing_box(4, 2, upright=True)
    row.metal("A", middle[0], low[1], middle[2], contact[3])
    row.metal("A", low[0], low[1], row.landing_box(5, 1, upright=False)[2], low[3])
    row.pin("A", 4, 2)


def draw_mux2(row, d):
    """Output inverter, the two tri-state legs, then the select inverter, with a diffusion break
    on either side of the legs.

    The legs' gates are whole: A0, SN, A1 and S from left to right. The N stacks pair (A0, SN)
    and (A1, S) and the P stacks pair (SN, A1) and (S, A0), so the P stack of A0 has its inner
    node p0 at both ends of the legs, joined in Metal1 on track 6 over Z's P contact and on
    track 5 under the VDD contact. Z turns from its P contact at c1 to its N contact at c2 on
    track 3, so A0 and the output inverter are wired on its left and SN, A1 and S on its right.
    """
    columns = inverter("VSS", "VDD", "Z", "Y")[::-1]
    columns += [Gate("break_left"),
                Contact("c0", n="VSS", p="p0", n_at="low", p_at="high"),
                Gate("A0_gate", net="A0"),
                Contact("c1", n="n1", p="Z", n_at="bare", p_at="low"),
                Gate("SN_gate", net="SN"),
                Contact("c2", n="Z", p="p1", n_at="high", p_at="bare"),
                Gate("A1_gate", net="A1"),
                Contact("c3", n="n2", p="VDD", n_at="bare", p_at="high"),
                Gate("S_gate", net="S"),
                Contact("c4", n="VSS", p="p0", n_at="low", p_at="middle"),
                Gate("break_right"),
                Contact("select_supply", n="VSS", p="VDD", n_at="low", p_at="high"),
                Gate("select_gate", net="S"),
                Contact("SN", n="SN", p="SN")]
    row.place(columns, align="left")
    half_wire = d.metal1_width // 2
    y2, y3, y4, y5, y6 = (d.track_y(k) for k in (2, 3, 4, 5, 6))
    low = row.above("n") + d.poly_pad // 2

    # Y: drain strap, widened over the first Metal2 track
    row.strap("Y")
    row.metal("Y", *span_box([row.landing_box(0, track, upright=True) for track in (2, 3, 4, 5)]))
    row.pin("Y", 0, 3)

    # Z: down from its P contact at c1, along track 3 and down to its N contact at c2, and from
    # c1 along track 4 to the output inverter's gate, whose contact sits on the second Metal2 track
    x1, x2 = row.x["c1"], row.x["c2"]
    top = row.contact_box("c1", "p")[3]
    row.metal("Z", x1 - half_wire, y3 - half_wire, x1 + half_wire, top)
    row.metal("Z", x1 - half_wire, y3 - half_wire, x2 + half_wire, y3 + half_wire)
    row.metal("Z", x2 - half_wire, row.contact_box("c2", "n")[1], x2 + half_wire, y3 + half_wire)
    gate = row.gate_contact("Z_gate", y4, side=+1, x=d.metal2_x(1), upright=False)
    row.metal("Z", gate[0], y4 - half_wire, x1 + half_wire, y4 + half_wire)

    # p0: track 6 over Z's P contact, down at c2 where the P diffusion has no contact, track 5
    # under the VDD contact at c3
    x0, x4 = row.x["c0"], row.x["c4"]
    row.metal("p0", x0 - half_wire, row.contact_box("c0", "p")[1], x0 + half_wire, y6 + half_wire)
    row.metal("p0", x0 - half_wire, y6 - half_wire, x2 + half_wire, y6 + half_wire)
    row.metal("p0", x2 - half_wire, y5 - half_wire, x2 + half_wire, y6 + half_wire)
    row.metal("p0", x2 - half_wire, y5 - half_wire, x4 + half_wire, y5 + half_wire)
    row.metal("p0", x4 - half_wire, y5 - half_wire, x4 + half_wire, row.contact_box("c4", "p")[3])

    # A0: contact left of its gate on track 3, out to two landings on the left
    contact = row.gate_contact("A0_gate", y3, side=-1)
    first = row.landing_box(1, 3, upright=True)
    row.metal("A0", first[0], y3 - d.via_short // 2, contact[2], y3 + d.via_short // 2)
    row.metal("A0", *first)
    row.pin("A0", 2, 3)

    # SN: contact right of its gate on track 4, along track 4 to the select inverter's drains
    contact = row.gate_contact("SN_gate", y4, side=+1)
    strap = row.strap("SN")
    row.metal("SN", contact[0], y4 - half_wire, strap[2], y4 + half_wire)

    # A1: contact right of its gate on track 3, along track 3 to two landings
    contact = row.gate_contact("A1_gate", y3, side=+1)
    row.metal("A1", contact[0], y3 - half_wire, row.landing_box(7, 3, upright=False)[2], y3 + half_wire)
    for k in (6, 7):
        row.landing("A1", k, 3, upright=False)
    row.pin("A1", 6, 3)

    # S: the legs' S gate and the select inverter's gate joined in poly just above the N
    # diffusion, one contact on the select gate, landings on track 2
    row.bridge("S_gate", "select_gate", row.above("n"))
    contact = row.gate_contact("select_gate", max(low, y2), side=-1)
    row.metal("S", row.landing_box(6, 2, upright=False)[0], y2 - half_wire, contact[2], y2 + half_wire)
    row.metal("S", contact[0], y2 - half_wire, contact[2], contact[3])
    for k in (6, 7):
        row.landing("S", k, 2, upright=False)
    row.pin("S", 7, 2)


def draw_tap(row, d):
    """Ties in the middle of the cell, so that pSD keeps its width round the NWell tie's opening."""
    canvas = row.canvas
    width = row.width
    tie_left = d.edge_x + d.psd_width
    tie_right = width - tie_left

    # NWell tie, NW.e inside the NWell, in an opening of the pSD that runs to the NWell edge
    opening_top = d.height - d.psd_width
    nwell_tie = (d.nwell_bottom + d.nwell_tie_enclosure, opening_top - d.psd_to_nplus)
    well_tie(canvas, d, tie_left, tie_right, nwell_tie, "VDD")
    opening_left = tie_left - d.psd_to_nplus
    opening_right = tie_right + d.psd_to_nplus
    canvas.box("pSD", 0, d.psd_bottom, opening_left, d.height)
    canvas.box("pSD", opening_right, d.psd_bottom, width, d.height)
    canvas.box("pSD", 0, opening_top, width, d.height)

    # Substrate tie under its own pSD, which keeps pSD.b from the upper pSD and from a mirrored
    # TAP's across the shared rail
    psd_low = d.psd_space // 2
    psd_high = d.psd_bottom - d.psd_space
    canvas.box("pSD", 0, psd_low, width, psd_high)
    well_tie(canvas, d, tie_left, tie_right, (d.n_bottom, psd_high - d.psd_tie_enclosure), "VSS")


class _Cell(db.PCellDeclarationHelper):
    title = ""
    lef_class = "CORE"
    sites = 1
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
            params = {name: getattr(self, name) for name in self.ranges(d)}
            check_parameters(self.title, params, d)
            if self.layout.dbu != tech.DBU:
                raise LayoutError(f"the layout's database unit is {self.layout.dbu} um, not {tech.DBU} um")
            canvas = Canvas(self.layout, self.cell, d)
            self.draw(canvas, d, {name: nm(snap(value)) for name, value in params.items()})
            canvas.finish()
        except Exception as error:
            ERRORS.append(f"{self.title}: {error}")
            raise

    def draw(self, canvas, d, widths):
        row = Row(canvas, d, self.sites, **widths)
        self.draw_row(row, d)
        row.finish()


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
        if not low - tech.EPSILON <= value <= high + tech.EPSILON:
            raise LayoutError(f"{name}: {key} = {value:g} um is outside its range, {low:.2f} to {high:.2f} um")


def _device_ranges(d):
    """One diffusion contact across the narrowest device, the template's limits for the widest."""
    least = um(d.least_device)
    return {"wn": (least, um(d.n_top - d.n_bottom)), "wp": (least, um(d.p_top - d.p_bottom))}


def _p_floor(ranges, p_top, d):
    """The ranges with the P diffusion reaching at least up to `p_top`."""
    ranges["wp"] = (um(max(p_top - d.p_bottom, d.least_device)), ranges["wp"][1])
    return ranges


class Inv(_Cell):
    title = "INV_X1"
    sites = 3
    defaults = {"wn": 0.42, "wp": 0.74}

    @classmethod
    def ranges(cls, d):
        return _device_ranges(d)

    def draw_row(self, row, d):
        draw_inv(row, d)


class Einv(_Cell):
    title = "EINV_X1"
    sites = 6
    defaults = {"wn": 0.70, "wp": 0.74}

    @classmethod
    def ranges(cls, d):
        """EN_N's contact on track 4 bounds both devices.

        Below it the split gate's EN pad must keep Gat.b, which caps the N diffusion. Above it
        the supply's P contact must keep M1.b from its Metal1, which keeps a floor under the P
        diffusion.
        """
        ranges = _device_ranges(d)
        pad = d.poly_pad
        n_top = d.track_y(4) - pad // 2 - d.gate_space - pad - d.gate_to_activ
        metal_top = d.track_y(4) + d.cont // 2 + d.metal1_endcap
        p_top = metal_top + d.metal1_space + d.cont + d.cont_activ_enclosure
        ranges["wn"] = (ranges["wn"][0], um(min(n_top, d.n_top) - d.n_bottom))
        return _p_floor(ranges, p_top, d)

    def draw_row(self, row, d):
        draw_einv(row, d)


class Mux2(_Cell):
    title = "MUX2_X1"
    sites = 10
    defaults = {"wn": 0.42, "wp": 0.74}

    @classmethod
    def ranges(cls, d):
        """p0 runs on track 5 under the VDD contact at c3, which sits high in the P band, so the
        P diffusion must reach high enough for that contact's Metal1 to keep M1.b above it."""
        p_top = d.track_y(5) + d.metal1_width // 2 + d.metal1_space + d.cont // 2 + d.cont_end
        return _p_floor(_device_ranges(d), p_top, d)

    def draw_row(self, row, d):
        draw_mux2(row, d)


class Tap(_Cell):
    title = "TAP"
    lef_class = "CORE WELLTAP"
    sites = 3

    def draw(self, canvas, d, widths):
        row = Row(canvas, d, self.sites, psd=False)
        draw_tap(row, d)
        row.finish()


class Fill1(_Cell):
    title = "FILL1"
    lef_class = "CORE SPACER"
    sites = 1

    def draw_row(self, row, d):
        pass


class Fill2(Fill1):
    title = "FILL2"
    sites = 2


# The library's cells, in the order of every listing
CELLS = {cell.title: cell for cell in (Inv, Einv, Mux2, Tap, Fill1, Fill2)}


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
