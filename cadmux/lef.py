"""LEF abstracts of the built cells, with the site.

Pin shapes are the merged Metal1 polygons that carry a pin's label. Every other Metal1 shape goes
under OBS. The rails are pins with SHAPE ABUTMENT. Pin directions come from the CDL's PININFO and
each macro's class from its PCell. A variant cell (a PCell drawn with other parameters under its own
name) takes the class of the library cell it is drawn from.
"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from cadmux import gds, tech
from cadmux.cells.library import CELLS, LIBRARY_NAME

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
GENERATOR = "make lef (python -m cadmux.lef) from build/gds and cells/*.cdl"


class LefError(Exception):
    pass


def pin_directions(cdl_path, cell):
    text = Path(cdl_path).read_text()
    match = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise LefError(f"{cdl_path} has no subcircuit {cell}")
    ports = match.group(1).split()
    info = re.search(r"^\*\.PININFO\s+(.*)$", text[match.end():], re.MULTILINE)
    if not info:
        raise LefError(f"{cdl_path}: {cell} has no *.PININFO line")
    directions = {}
    for item in info.group(1).split():
        name, _, kind = item.partition(":")
        if kind not in DIRECTIONS:
            raise LefError(f"{cdl_path}: bad PININFO entry {item}")
        directions[name] = DIRECTIONS[kind]
    missing = [port for port in ports if port not in directions]
    if missing:
        raise LefError(f"{cdl_path}: no direction for {' '.join(missing)}")
    return ports, directions


def _rectangles(polygon):
    parts = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids) if not polygon.is_box() else [polygon]
    boxes = []
    for part in parts:
        if not part.is_box():
            raise LefError(f"Metal1 shape {part} is not Manhattan")
        boxes.append(part.bbox())
    return boxes


def _rect(box, dbu):
    return "RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def _layer(layout, top, gds_path, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None or top.begin_shapes_rec(index).at_end():
        layer, datatype = tech.LAYERS[name]
        raise LefError(f"{gds_path} has no {name} ({layer}/{datatype})")
    return index


def macro(gds_path, cdl_path, site, source=None):
    layout = gds.read(gds_path, LefError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds_path} has {len(tops)} top cells, not one")
    top = tops[0]
    name = top.name
    dbu = layout.dbu
    if source is None and name not in CELLS:
        raise LefError(f"{gds_path}: {name} is not a cell of {LIBRARY_NAME}")
    if source is not None and source not in CELLS:
        raise LefError(f"{gds_path}: {name} is drawn from {source}, which is not a cell of {LIBRARY_NAME}")
    lef_class = CELLS[source or name].lef_class
    ports, directions = pin_directions(cdl_path, name)

    size = db.Region(top.begin_shapes_rec(_layer(layout, top, gds_path, "prBoundary"))).bbox()
    metal = db.Region(top.begin_shapes_rec(_layer(layout, top, gds_path, "Metal1"))).merged()
    texts = _layer(layout, top, gds_path, "Metal1.text")

    pins = {}
    for shape in top.shapes(texts).each():
        label = shape.text.string
        if label not in ports:
            raise LefError(f"{name}: label {label} is not a port of its subcircuit")
        point = db.Point(shape.text.x, shape.text.y)
        hits = [polygon for polygon in metal.each() if polygon.inside(point)]
        if not hits:
            raise LefError(f"{name}: label {label} is on no Metal1")
        pins.setdefault(label, []).extend(hits)
    missing = [port for port in ports if port not in pins]
    if missing:
        raise LefError(f"{name}: no label for port {' '.join(missing)}")

    lines = [f"MACRO {name}", f"  CLASS {lef_class} ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;", f"  SIZE {size.width() * dbu:.3f} BY {size.height() * dbu:.3f} ;",
             "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    pinned = db.Region()
    for port in ports:
        lines += [f"  PIN {port}", f"    DIRECTION {directions[port]} ;"]
        if port in ("VDD", "VSS"):
            lines += [f"    USE {'POWER' if port == 'VDD' else 'GROUND'} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines.append("    USE SIGNAL ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for polygon in pins[port]:
            pinned.insert(polygon)
            lines += [f"        {_rect(box, dbu)}" for box in _rectangles(polygon)]
        lines += ["    END", f"  END {port}"]
    obstruction = metal - pinned
    if not obstruction.is_empty():
        lines += ["  OBS", "    LAYER Metal1 ;"]
        for polygon in obstruction.each():
            lines += [f"      {_rect(box, dbu)}" for box in _rectangles(polygon)]
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines)


def library_lef(cells, gds_dir, cdl_dir, sources=None, generator=GENERATOR):
    """LEF of CELLS. SOURCES maps each variant cell to the library cell it is drawn from."""
    sources = sources or {}
    unknown = [cell for cell in cells if sources.get(cell, cell) not in CELLS]
    if unknown:
        raise LefError(f"unknown cell {' '.join(unknown)}; cells are {' '.join(CELLS)}")
    template = tech.template()
    site = template["site"]
    header = [
        f"# Generated by {generator}; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"SITE {site['name']}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {site['width']:.3f} BY {site['height']:.3f} ;",
        f"END {site['name']}",
        "",
    ]
    body = [macro(Path(gds_dir) / f"{cell}.gds", Path(cdl_dir) / f"{cell}.cdl", site["name"], sources.get(cell)) + "\n"
            for cell in cells]
    return "\n".join(header + body) + "END LIBRARY\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--cdl", default="cells")
    parser.add_argument("--out", default="build/lef/cadmux7t.lef")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    try:
        text = library_lef(args.cells, args.gds, args.cdl)
    except (LefError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
