"""Drawing in integer database units, with every Metal1 shape checked against M1.b as it is added.

Generators work in nanometres (one database unit), so every coordinate is an exact integer on the
5 nm grid. Dims gathers the rule values and template choices under short names, converted once
here, so a generator never holds a number of its own. A Canvas keeps the boxes of one cell and
writes them, merged by layer, when the cell is finished.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from cadmux import tech

NM_PER_UM = round(1 / tech.DBU)
GRID_NM = round(tech.GRID * NM_PER_UM)


class LayoutError(Exception):
    pass


def nm(value_um):
    """A length in um as whole database units; a value off the drawing grid is an error."""
    units = round(value_um * NM_PER_UM)
    if abs(units - value_um * NM_PER_UM) > 1e-6 or units % GRID_NM:
        raise LayoutError(f"{value_um} um is not on the {tech.GRID} um grid")
    return units


def snap(value_um):
    """Nearest grid point of a length in um, as um."""
    return round(round(value_um / tech.GRID) * GRID_NM / NM_PER_UM, 4)


def um(units):
    return units / NM_PER_UM


@dataclass(frozen=True)
class Dims:
    gate: int
    gate_space: int
    gate_endcap: int
    gate_to_activ: int
    activ_space: int
    cont: int
    cont_activ_enclosure: int
    cont_poly_enclosure: int
    cont_poly_to_activ: int
    cont_to_gate: int
    cont_space: int
    metal1_width: int
    metal1_space: int
    metal1_endcap: int
    metal1_area: float
    via_short: int
    via_long: int
    xx_tracks: tuple
    yx_tracks: tuple
    site: int
    height: int
    track: int
    metal2_offset: int
    rail: int
    nwell_bottom: int
    nwell_margin: int
    nwell_tie_enclosure: int
    psd_space: int
    psd_tie_enclosure: int
    psd_width: int
    psd_to_nplus: int
    psd_bottom: int
    n_bottom: int
    n_top: int
    p_bottom: int
    p_top: int
    edge_x: int
    min_width: int

    @property
    def gate_to_cont(self):
        """Gate centre to the centre of a diffusion contact beside it."""
        return self.gate // 2 + self.cont_to_gate + self.cont // 2

    @property
    def gate_pitch(self):
        """Gate centre to gate centre across an uncontacted diffusion."""
        return self.gate + self.gate_space

    @property
    def poly_pad(self):
        return self.cont + 2 * self.cont_poly_enclosure

    @property
    def cont_end(self):
        """Contact centre to the diffusion's end."""
        return self.cont // 2 + self.cont_activ_enclosure

    @property
    def least_device(self):
        """Narrowest device that holds one diffusion contact."""
        return self.cont + 2 * self.cont_activ_enclosure

    def track_y(self, k):
        return k * self.track

    def metal2_x(self, k):
        return self.metal2_offset + k * self.site


def dims():
    rule = tech.rule
    template = tech.template()
    devices = template["devices"]
    return Dims(
        gate=nm(rule("Gat.a")),
        gate_space=nm(rule("Gat.b")),
        gate_endcap=nm(rule("Gat.c")),
        gate_to_activ=nm(rule("Gat.d")),
        activ_space=nm(rule("Act.b")),
        cont=nm(rule("Cnt.a")),
        cont_activ_enclosure=nm(rule("Cnt.c")),
        cont_poly_enclosure=nm(rule("Cnt.d")),
        cont_poly_to_activ=nm(rule("Cnt.e")),
        cont_to_gate=nm(rule("Cnt.f")),
        cont_space=nm(rule("Cnt.b")),
        metal1_width=nm(rule("M1.a")),
        metal1_space=nm(rule("M1.b")),
        metal1_endcap=nm(rule("M1.c1")),
        metal1_area=rule("M1.d") * NM_PER_UM * NM_PER_UM,
        via_short=nm(template["via_pad"]["short"]),
        via_long=nm(template["via_pad"]["long"]),
        xx_tracks=tuple(template["via_pad"]["xx_tracks"]),
        yx_tracks=tuple(template["via_pad"]["yx_tracks"]),
        site=nm(template["site"]["width"]),
        height=nm(template["site"]["height"]),
        track=nm(template["metal1"]["pitch"]),
        metal2_offset=nm(template["metal2"]["offset"]),
        rail=nm(template["rails"]["width"]),
        nwell_bottom=nm(template["nwell"]["bottom"]),
        nwell_margin=nm(template["nwell"]["overhang"]),
        nwell_tie_enclosure=nm(rule("NW.e")),
        psd_space=nm(rule("pSD.b")),
        psd_tie_enclosure=nm(rule("pSD.c1")),
        psd_width=nm(rule("pSD.a")),
        psd_to_nplus=nm(rule("pSD.d1")),
        psd_bottom=nm(template["psd"]["bottom"]),
        n_bottom=nm(devices["n_bottom"]),
        n_top=nm(devices["n_top"]),
        p_bottom=nm(devices["p_bottom"]),
        p_top=nm(devices["p_top"]),
        edge_x=nm(devices["edge_x"]),
        min_width=nm(devices["min_width"]),
    )


def gaps(a, b):
    """Horizontal and vertical gaps between two boxes, zero where they overlap or touch."""
    return max(b[0] - a[2], a[0] - b[2], 0), max(b[1] - a[3], a[1] - b[3], 0)


def overlaps(a, b):
    """Overlap of two boxes along x and along y (negative where they are apart)."""
    return min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])


def describe(box):
    return "({:.3f}, {:.3f}; {:.3f}, {:.3f})".format(*(um(value) for value in box))


class Canvas:
    def __init__(self, layout, cell, d):
        self.layout = layout
        self.cell = cell
        self.d = d
        self.boxes = {}
        self.metal = []
        self.texts = []

    def box(self, layer, x1, y1, x2, y2):
        if layer in ("Metal1", "Metal1.pin"):
            raise LayoutError(f"{layer} is drawn through metal1(), with its net")
        self._add(layer, (x1, y1, x2, y2))

    def _add(self, layer, box):
        if not all(isinstance(value, int) for value in box):
            raise LayoutError(f"{layer} box {box} is not in whole database units")
        if box[2] <= box[0] or box[3] <= box[1]:
            raise LayoutError(f"empty {layer} box {describe(box)}")
        off_grid = [value for value in box if value % GRID_NM]
        if off_grid:
            raise LayoutError(f"{layer} box {describe(box)} is off the {tech.GRID} um grid")
        self.boxes.setdefault(layer, []).append(box)

    def clearance(self, net, box):
        """Raise unless a new Metal1 box keeps M1.b from the Metal1 of every other net.

        Shapes of one net may overlap or share an edge, which merges them, and may lie closer
        than M1.b where a later shape joins them; finish() checks that each net is one piece.
        Touching at a corner only is refused, because the merged shape would have no width there.
        """
        space = self.d.metal1_space
        for other, other_net in self.metal:
            along_x, along_y = overlaps(box, other)
            touching = along_x >= 0 and along_y >= 0
            if touching and other_net != net:
                raise LayoutError(f"Metal1 of {net} {describe(box)} shorts {other_net} {describe(other)}")
            if touching and along_x == 0 and along_y == 0:
                raise LayoutError(f"Metal1 of {net} {describe(box)} meets {describe(other)} at a corner only")
            if touching or other_net == net:
                continue
            gap = math.hypot(*gaps(box, other))
            if gap < space:
                raise LayoutError(f"Metal1 of {net} {describe(box)} is {um(gap):.3f} um from {other_net} "
                                  f"{describe(other)}, under M1.b ({um(space):.2f} um)")

    def metal1(self, net, x1, y1, x2, y2):
        box = (x1, y1, x2, y2)
        self.clearance(net, box)
        self._add("Metal1", box)
        self.metal.append((box, net))
        return box

    def pin_shape(self, box):
        self._add("Metal1.pin", box)

    def net_boxes(self, net):
        return [box for box, other in self.metal if other == net]

    def text(self, name, x, y):
        self.texts.append((name, x, y))

    def finish(self):
        for net in sorted({net for _, net in self.metal}):
            region = db.Region()
            for box in self.net_boxes(net):
                region.insert(db.Box(*box))
            region.merge()
            if region.count() != 1:
                raise LayoutError(f"Metal1 of {net} is in {region.count()} pieces")
            notches = region.notch_check(self.d.metal1_space)
            if not notches.is_empty():
                edges = next(iter(notches.each()))
                raise LayoutError(f"Metal1 of {net} has {notches.count()} notches under M1.b, "
                                  f"the first at {um(edges.first.p1.x):.3f}, {um(edges.first.p1.y):.3f} um")
        for name, boxes in self.boxes.items():
            region = db.Region()
            for box in boxes:
                region.insert(db.Box(*box))
            index = self.layout.layer(*tech.LAYERS[name])
            self.cell.shapes(index).insert(region.merged())
        text_layer = self.layout.layer(*tech.LAYERS["Metal1.text"])
        for name, x, y in self.texts:
            self.cell.shapes(text_layer).insert(db.Text(name, db.Trans(x, y)))
