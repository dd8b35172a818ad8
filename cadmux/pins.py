"""Via1 landings offered by each signal pin of a built cell.

A landing is a crossing of a Metal2 track and a Metal1 track where the Metal1 of a Via1 pad
(Via1_YX or Via1_XX, each on the tracks that the template allows it) lies wholly on the pin's own
Metal1, so the router adds no Metal1 there. A crossing counts once, whichever pad fits.
"""

import argparse
import sys

import klayout.db as db

from cadmux import gds, tech

SUPPLIES = ("VDD", "VSS")


class PinError(Exception):
    pass


def _layer(layout, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        layer, datatype = tech.LAYERS[name]
        raise PinError(f"no {name} layer ({layer}/{datatype})")
    return index


def landings(layout):
    """Crossings (k, track) where a Via1 pad fits on each signal pin, by pin name."""
    template = tech.template()
    pad = template["via_pad"]
    dbu = layout.dbu

    def units(value):
        return round(value / dbu)

    site = units(template["site"]["width"])
    pitch1 = units(template["metal1"]["pitch"])
    offset2 = units(template["metal2"]["offset"])
    short, long = units(pad["short"]), units(pad["long"])

    tops = layout.top_cells()
    if len(tops) != 1:
        raise PinError(f"the layout has {len(tops)} top cells, not one")
    top = tops[0]
    boundary = db.Region(top.begin_shapes_rec(_layer(layout, "prBoundary"))).bbox()
    if boundary.empty():
        raise PinError(f"{top.name} has no prBoundary")
    metal = db.Region(top.begin_shapes_rec(_layer(layout, "Metal1"))).merged()
    texts = top.shapes(_layer(layout, "Metal1.text"))

    pins = {}
    for shape in texts.each():
        name = shape.text.string
        if name in SUPPLIES:
            continue
        point = db.Point(shape.text.x, shape.text.y)
        hits = [polygon for polygon in metal.each() if polygon.inside(point)]
        if not hits:
            raise PinError(f"{top.name}: label {name} is on no Metal1")
        pins.setdefault(name, db.Region()).insert(hits[0])
    if not pins:
        raise PinError(f"{top.name} has no signal pin label")

    columns = range(boundary.width() // site)
    result = {}
    for name, region in pins.items():
        found = []
        for k in columns:
            x = boundary.left + offset2 + k * site
            for track in template["metal1"]["signal_tracks"]:
                y = boundary.bottom + track * pitch1
                pads = []
                if track in pad["yx_tracks"]:
                    pads.append(db.Box(x - short // 2, y - long // 2, x + short // 2, y + long // 2))
                if track in pad["xx_tracks"]:
                    pads.append(db.Box(x - long // 2, y - short // 2, x + long // 2, y + short // 2))
                if any((db.Region(box) - region).is_empty() for box in pads):
                    found.append((k, track))
        result[name] = found
    return result


def read(path):
    return gds.read(path, PinError)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        for path in args.gds:
            for name, found in sorted(landings(read(path)).items()):
                crossings = " ".join(f"{k}/{track}" for k, track in found)
                print(f"{path} {name} {len(found)} {crossings}")
    except PinError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
