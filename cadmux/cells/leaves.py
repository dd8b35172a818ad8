"""Leaf generators: the row frame, device columns, gate contacts, well ties and pins.

Every leaf draws into a Canvas at positions given in um and takes its sizes from Dims. The
cells in cadmux.cells.library place the leaves and choose where each pin lands.
"""

import math

from cadmux.cells.draw import EPSILON, GRID, snap


class LayoutError(Exception):
    pass


def frame(canvas, d, sites, psd=True):
    """Rails, NWell, pSD and boundary of a cell that is `sites` wide."""
    width = snap(sites * d.site)

    # Rails
    canvas.box("Metal1", 0, -d.rail / 2, width, d.rail / 2)
    canvas.box("Metal1", 0, d.height - d.rail / 2, width, d.height + d.rail / 2)
    canvas.box("Metal1.pin", 0, -d.rail / 2, width, d.rail / 2)
    canvas.box("Metal1.pin", 0, d.height - d.rail / 2, width, d.height + d.rail / 2)
    canvas.text("VSS", width / 2, 0)
    canvas.text("VDD", width / 2, d.height)

    # Wells; the NWell overhangs the cell so that a lone cell keeps NW.c round its P devices
    canvas.box("NWell", -d.nwell_margin, d.nwell_bottom, width + d.nwell_margin, d.height + d.nwell_margin)
    if psd:
        canvas.box("pSD", 0, d.psd_bottom, width, d.height)
    canvas.box("prBoundary", 0, 0, width, d.height)
    return width


def diffusion_n(d, width):
    return d.n_bottom, snap(d.n_bottom + width)


def diffusion_p(d, width):
    return d.p_bottom, snap(d.p_bottom + width)


def check_width(d, name, width, limit_low, limit_high):
    if width < d.min_width - EPSILON:
        raise LayoutError(f"{name} = {width} um is under the minimum device width {d.min_width} um")
    if snap(limit_low + width) > limit_high + EPSILON:
        raise LayoutError(f"{name} = {width} um does not fit below {limit_high} um")


def activ(canvas, x_left, x_right, band):
    canvas.box("Activ", x_left, band[0], x_right, band[1])


def diffusion_contact(canvas, d, x, band):
    """One Cont in a diffusion band with its Metal1, returning the Metal1 box's y range."""
    low, high = band
    span = high - low - 2 * d.cont_activ_enclosure
    if span < d.cont - EPSILON:
        raise LayoutError(f"diffusion {low}..{high} is too narrow for a contact")
    y = snap((low + high) / 2)
    canvas.centred("Cont", x, y, d.cont, d.cont)
    reach = d.cont / 2 + d.metal1_endcap
    canvas.box("Metal1", x - d.metal1_width / 2, y - reach, x + d.metal1_width / 2, y + reach)
    return snap(y - reach), snap(y + reach)


def rail_strap(canvas, d, x, contact_range, to_top):
    """Metal1 from a diffusion contact to its rail."""
    if to_top:
        canvas.box("Metal1", x - d.metal1_width / 2, contact_range[0], x + d.metal1_width / 2, d.height)
    else:
        canvas.box("Metal1", x - d.metal1_width / 2, 0, x + d.metal1_width / 2, contact_range[1])


def gate_line(canvas, d, x, y_low, y_high):
    canvas.box("GatPoly", x - d.gate / 2, y_low, x + d.gate / 2, y_high)


def gate_span(d, band):
    """Poly extent of a gate over one diffusion band, end caps included."""
    return snap(band[0] - d.gate_endcap), snap(band[1] + d.gate_endcap)


def poly_contact(canvas, d, x, y, upright=True):
    """A Cont on GatPoly with its poly pad and Metal1 cover, end caps up and down or to the sides."""
    canvas.centred("GatPoly", x, y, d.poly_pad, d.poly_pad)
    canvas.centred("Cont", x, y, d.cont, d.cont)
    long = d.cont + 2 * d.metal1_endcap
    if upright:
        canvas.centred("Metal1", x, y, d.metal1_width, long)
    else:
        canvas.centred("Metal1", x, y, long, d.metal1_width)


def via_landing(canvas, d, x, y, upright=True):
    """Metal1 of a Via1 pad (the kit's Via1_YX when upright, else Via1_XX) at a track crossing."""
    if upright:
        canvas.centred("Metal1", x, y, d.via_short, d.via_long)
    else:
        canvas.centred("Metal1", x, y, d.via_long, d.via_short)


def pin(canvas, name, boxes, label_at):
    """Pin shapes on Metal1 (drawn already) repeated on the pin layer, and the label."""
    for box in boxes:
        canvas.box("Metal1.pin", *box)
    canvas.text(name, *label_at)


def inverter_column(canvas, d, x_gate, n, p, source_left=True):
    """One gate over an N and a P device, sources strapped to the rails.

    Returns the drain x and the Metal1 ranges of the N and P drain contacts.
    """
    step = d.gate_to_cont if source_left else -d.gate_to_cont
    x_source = snap(x_gate - step)
    x_drain = snap(x_gate + step)
    left, right = sorted((x_source, x_drain))
    for band in (n, p):
        activ(canvas, left - d.cont_end, right + d.cont_end, band)
    gate_line(canvas, d, x_gate, gate_span(d, n)[0], gate_span(d, p)[1])
    rail_strap(canvas, d, x_source, diffusion_contact(canvas, d, x_source, n), to_top=False)
    rail_strap(canvas, d, x_source, diffusion_contact(canvas, d, x_source, p), to_top=True)
    return x_drain, diffusion_contact(canvas, d, x_drain, n), diffusion_contact(canvas, d, x_drain, p)


def stacked_inverter(canvas, d, x_supply, n, p, split_outer=False):
    """Two P and two N in series, supply contacts on the left, output on the right.

    The inner gate (next to the output) is one line over both devices. The outer gate is one
    line too, unless split_outer leaves it to the caller, for stages whose N and P enables differ.
    Returns the x of the outer gate, inner gate and output, and the output contacts' Metal1 ranges.
    """
    x_outer = snap(x_supply + d.gate_to_cont)
    x_inner = snap(x_outer + d.gate + d.gate_space)
    x_out = snap(x_inner + d.gate_to_cont)
    for band in (n, p):
        activ(canvas, x_supply - d.cont_end, x_out + d.cont_end, band)
    gate_line(canvas, d, x_inner, gate_span(d, n)[0], gate_span(d, p)[1])
    if not split_outer:
        gate_line(canvas, d, x_outer, gate_span(d, n)[0], gate_span(d, p)[1])
    rail_strap(canvas, d, x_supply, diffusion_contact(canvas, d, x_supply, n), to_top=False)
    rail_strap(canvas, d, x_supply, diffusion_contact(canvas, d, x_supply, p), to_top=True)
    out_n = diffusion_contact(canvas, d, x_out, n)
    out_p = diffusion_contact(canvas, d, x_out, p)
    return x_outer, x_inner, x_out, out_n, out_p


def metal1_area_box(d, x1, y1, x2, y2, grow_down=True):
    """Stretch a Metal1 box vertically until it meets M1.d."""
    need = math.ceil(d.metal1_area / (x2 - x1) / GRID - 1e-6) * GRID
    if y2 - y1 >= need - EPSILON:
        return x1, y1, x2, y2
    if grow_down:
        return x1, snap(y2 - need), x2, y2
    return x1, y1, x2, snap(y1 + need)


def well_tie(canvas, d, x_left, x_right, band, to_top):
    """A tie diffusion with a column of contacts strapped to its rail."""
    activ(canvas, x_left, x_right, band)
    x = snap((x_left + x_right) / 2)
    pitch = d.cont + d.cont_space
    low = band[0] + d.cont_activ_enclosure
    high = band[1] - d.cont_activ_enclosure
    count = int((high - low + d.cont_space + EPSILON) // pitch)
    if count < 1:
        raise LayoutError(f"tie {band} is too narrow for a contact")
    first = snap((low + high) / 2 - (count - 1) * pitch / 2)
    for index in range(count):
        canvas.centred("Cont", x, snap(first + index * pitch), d.cont, d.cont)
    top = snap(first + (count - 1) * pitch + d.cont / 2 + d.metal1_endcap)
    bottom = snap(first - d.cont / 2 - d.metal1_endcap)
    rail_strap(canvas, d, x, (bottom, top), to_top)
    canvas.box("Metal1", x - d.metal1_width / 2, bottom, x + d.metal1_width / 2, top)
