"""Template test cell: Via1 pads on Metal1 pin shapes at the Metal1 and Metal2 track crossings.

The cell has the library cells' own frame (rails, NWell, pSD and boundary), a Via1 cut at every crossing of the
chosen Metal1 tracks with the Metal2 grid, and a Metal2 stripe on every Metal2 track standing for
the router's wire. Each cut sits on a piece of pin Metal1, as it would in a real cell: with the
Via1_XX pad the pads of a track are joined into one bar along it, and a Via1_YX pad is stretched
vertically just far enough to meet M1.d. Rows are stacked N, FS, N so that they share their rails
and NWell as a placed block does.
"""

import dataclasses

import klayout.db as db

from cadmux import tech
from cadmux.cells.draw import GRID, Canvas, dims
from cadmux.cells.leaves import frame

# Metal2 routing WIDTH of the kit's tech LEF
METAL2_WIDTH = 0.20

# Test variants: pad shape, Metal1 tracks and rail width (None takes the template's)
VARIANTS = {
    "XX": ("XX", (1, 2, 3, 4, 5, 6), None),
    "YX_even": ("YX", (2, 4), None),
    "YX_odd": ("YX", (3, 5), None),
    "rail0p28": ("XX", (1, 2, 3, 4, 5, 6), 0.28),
    "YX_track1": ("YX", (1,), None),
}


def nm(value):
    return round(value * 1000)


def nm2(value):
    return round(value * 1e6)


def box(x_left, y_bottom, x_right, y_top):
    return db.Box(nm(x_left), nm(y_bottom), nm(x_right), nm(y_top))


def centred(x, y, width, height):
    return box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def metal2_tracks(sites):
    template = tech.template()
    pitch = template["metal2"]["pitch"]
    count = round(sites * template["site"]["width"] / pitch)
    return [template["metal2"]["offset"] + pitch * k for k in range(count)]


def via_pad():
    """Via1 cut, and the pad's long (V1.c1 end caps) and short (V1.c) sides, in um."""
    cut = tech.rule("V1.a")
    return cut, cut + 2 * tech.rule("V1.c1"), cut + 2 * tech.rule("V1.c")


def pin_height(width):
    """Least height in um that gives a Metal1 pin `width` um wide the area M1.d.

    The pin is centred on its track, so the height is rounded up to twice the grid to keep
    both edges on the grid.
    """
    step = 2 * nm(GRID)
    area = nm2(tech.rule("M1.d"))
    return -(-area // (nm(width) * step)) * step / 1000


def pin_shapes(pad, tracks, sites):
    """Metal1 pin shapes carrying the Via1 pads of `tracks`."""
    template = tech.template()
    _, long, short = via_pad()
    columns = metal2_tracks(sites)
    shapes = []
    for track in tracks:
        if track not in template["metal1"]["signal_tracks"]:
            raise ValueError(f"Metal1 track {track} is not a signal track")
        y = template["metal1"]["pitch"] * track
        if pad == "XX":
            shapes.append(box(columns[0] - long / 2, y - short / 2,
                              columns[-1] + long / 2, y + short / 2))
        elif pad == "YX":
            height = pin_height(short)
            shapes.extend(centred(x, y, short, height) for x in columns)
        else:
            raise ValueError(f"pad must be XX or YX, not {pad!r}")
    for shape in shapes:
        if shape.area() < nm2(tech.rule("M1.d")):
            raise ValueError(f"Metal1 pin {shape} is under M1.d")
    return shapes


def build_template_cell(layout, name, sites=8, pad="XX", tracks=(1, 2, 3, 4, 5, 6),
                        rail_width=None):
    template = tech.template()
    height = template["site"]["height"]
    pins = pin_shapes(pad, tracks, sites)
    cell = layout.create_cell(name)

    def shapes(layer_name):
        return cell.shapes(layer(layout, layer_name))

    # Rails, wells and boundary
    frame_dims = dims() if rail_width is None else dataclasses.replace(dims(), rail=rail_width)
    canvas = Canvas(layout, cell)
    frame(canvas, frame_dims, sites)
    canvas.finish()

    # Pins and Via1 cuts
    for pin in pins:
        shapes("Metal1").insert(pin)
    cut = via_pad()[0]
    for track in tracks:
        y = template["metal1"]["pitch"] * track
        for x in metal2_tracks(sites):
            shapes("Via1").insert(centred(x, y, cut, cut))

    # Metal2 stripes
    for x in metal2_tracks(sites):
        shapes("Metal2").insert(box(x - METAL2_WIDTH / 2, 0, x + METAL2_WIDTH / 2, height))
    return cell


def build_rows(layout, cell, columns=3, name=None):
    """Rows N, FS and N of `columns` abutted copies, sharing VDD and then VSS."""
    top = layout.create_cell(name or f"{cell.name}_rows")
    width = cell.bbox_per_layer(layer(layout, "prBoundary")).width()
    height = nm(tech.template()["site"]["height"])
    rows = [db.Trans(db.Trans.R0, 0, 0),
            db.Trans(db.Trans.M0, 0, 2 * height),
            db.Trans(db.Trans.R0, 0, 2 * height)]
    for row in rows:
        for column in range(columns):
            place = db.Trans(column * width, 0) * row
            top.insert(db.CellInstArray(cell.cell_index(), place))
    return top


def write_variant(variant, path, sites=8, columns=3):
    """Write one variant's rows to `path`; the top cell is named as the file."""
    pad, tracks, rail_width = VARIANTS[variant]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = build_template_cell(layout, f"{path.stem}_cell", sites, pad, tracks, rail_width)
    build_rows(layout, cell, columns, name=path.stem)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
