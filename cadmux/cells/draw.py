"""Drawing primitives shared by the leaf generators.

A Canvas draws boxes in um on kit layers into one KLayout cell and merges each layer at the end.
Dims gathers every rule value and template choice that the generators use under short names, so a
generator never holds a number of its own.
"""

from dataclasses import dataclass

import klayout.db as db

from cadmux import tech
from cadmux.tech import EPSILON, GRID


def snap(value):
    return round(round(value / GRID) * GRID, 4)


@dataclass(frozen=True)
class Dims:
    gate: float
    gate_space: float
    gate_endcap: float
    gate_to_activ: float
    cont: float
    cont_activ_enclosure: float
    cont_poly_enclosure: float
    cont_poly_to_activ: float
    cont_to_gate: float
    cont_space: float
    metal1_width: float
    metal1_space: float
    metal1_endcap: float
    metal1_area: float
    via_short: float
    via_long: float
    via_cut: float
    site: float
    height: float
    track: float
    metal2_offset: float
    rail: float
    nwell_bottom: float
    nwell_margin: float
    nwell_tie_enclosure: float
    psd_space: float
    psd_tie_enclosure: float
    psd_width: float
    psd_to_nplus: float
    psd_bottom: float
    n_bottom: float
    n_top: float
    p_bottom: float
    p_top: float
    edge_x: float
    min_width: float
    length: float

    @property
    def gate_to_cont(self):
        """Gate centre to the centre of a diffusion contact beside it."""
        return self.gate / 2 + self.cont_to_gate + self.cont / 2

    @property
    def poly_pad(self):
        return self.cont + 2 * self.cont_poly_enclosure

    @property
    def cont_end(self):
        """Contact centre to the diffusion's end."""
        return self.cont / 2 + self.cont_activ_enclosure

    def track_y(self, k):
        return snap(k * self.track)

    def metal2_x(self, k):
        return snap(self.metal2_offset + k * self.site)


def dims():
    rule = tech.rule
    template = tech.template()
    devices = template["devices"]
    return Dims(
        gate=rule("Gat.a"),
        gate_space=rule("Gat.b"),
        gate_endcap=rule("Gat.c"),
        gate_to_activ=rule("Gat.d"),
        cont=rule("Cnt.a"),
        cont_activ_enclosure=rule("Cnt.c"),
        cont_poly_enclosure=rule("Cnt.d"),
        cont_poly_to_activ=rule("Cnt.e"),
        cont_to_gate=rule("Cnt.f"),
        cont_space=rule("Cnt.b"),
        metal1_width=rule("M1.a"),
        metal1_space=rule("M1.b"),
        metal1_endcap=rule("M1.c1"),
        metal1_area=rule("M1.d"),
        via_short=template["via_pad"]["short"],
        via_long=template["via_pad"]["long"],
        via_cut=template["via_pad"]["cut"],
        site=template["site"]["width"],
        height=template["site"]["height"],
        track=template["metal1"]["pitch"],
        metal2_offset=template["metal2"]["offset"],
        rail=template["rails"]["width"],
        nwell_bottom=template["nwell"]["bottom"],
        nwell_margin=template["nwell"]["overhang"],
        nwell_tie_enclosure=rule("NW.e"),
        psd_space=rule("pSD.b"),
        psd_tie_enclosure=rule("pSD.c1"),
        psd_width=rule("pSD.a"),
        psd_to_nplus=rule("pSD.d1"),
        psd_bottom=template["psd"]["bottom"],
        n_bottom=devices["n_bottom"],
        n_top=devices["n_top"],
        p_bottom=devices["p_bottom"],
        p_top=devices["p_top"],
        edge_x=devices["edge_x"],
        min_width=devices["min_width"],
        length=devices["length"],
    )


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.regions = {}
        self.texts = []

    def box(self, layer, x1, y1, x2, y2):
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} box ({x1}, {y1}, {x2}, {y2})")
        dbu = self.layout.dbu
        shape = db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))
        self.regions.setdefault(layer, db.Region()).insert(shape)

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def text(self, name, x, y):
        self.texts.append((name, x, y))

    def finish(self):
        for name, region in self.regions.items():
            index = self.layout.layer(*tech.LAYERS[name])
            self.cell.shapes(index).insert(region.merged())
        text_layer = self.layout.layer(*tech.LAYERS["Metal1.text"])
        dbu = self.layout.dbu
        for name, x, y in self.texts:
            self.cell.shapes(text_layer).insert(db.Text(name, db.Trans(round(x / dbu), round(y / dbu))))
