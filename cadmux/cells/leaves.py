"""Leaf generators under the placer: the row frame and the well ties, in database units."""

from cadmux.cells.draw import GRID_NM, LayoutError

__all__ = ["LayoutError", "frame", "well_tie"]


def frame(canvas, d, sites, psd=True):
    """Rails, NWell, pSD and boundary of a cell that is `sites` wide; returns its width."""
    width = sites * d.site
    half_rail = d.rail // 2

    # Rails
    for net, y in (("VSS", 0), ("VDD", d.height)):
        rail = canvas.metal1(net, 0, y - half_rail, width, y + half_rail)
        canvas.pin_shape(rail)
        canvas.text(net, width // 2, y)

    # Wells; the NWell overhangs the cell so that a lone cell keeps NW.c round its P devices
    canvas.box("NWell", -d.nwell_margin, d.nwell_bottom, width + d.nwell_margin, d.height + d.nwell_margin)
    if psd:
        canvas.box("pSD", 0, d.psd_bottom, width, d.height)
    canvas.box("prBoundary", 0, 0, width, d.height)
    return width


def well_tie(canvas, d, x_left, x_right, band, net):
    """A tie diffusion with a column of contacts, strapped to its rail (VSS below, VDD above)."""
    low, high = band
    canvas.box("Activ", x_left, low, x_right, high)
    x = (x_left + x_right) // 2
    x -= x % GRID_NM
    pitch = d.cont + d.cont_space
    inner_low = low + d.cont_activ_enclosure
    inner_high = high - d.cont_activ_enclosure
    count = (inner_high - inner_low + d.cont_space) // pitch
    if count < 1:
        raise LayoutError(f"tie from {low} to {high} nm is too narrow for a contact")
    first = (inner_low + inner_high) // 2 - (count - 1) * pitch // 2 - d.cont // 2
    first -= first % GRID_NM
    if first < inner_low:
        first += GRID_NM
    half = d.cont // 2
    for index in range(count):
        bottom = first + index * pitch
        canvas.box("Cont", x - half, bottom, x + half, bottom + d.cont)
    bottom = first - d.metal1_endcap
    top = first + (count - 1) * pitch + d.cont + d.metal1_endcap
    if net == "VSS":
        bottom = 0
    else:
        top = d.height
    canvas.metal1(net, x - d.metal1_width // 2, bottom, x + d.metal1_width // 2, top)
