"""Largest distance from a device diffusion to a well tie in a placed block (LU.a and LU.b).

The DEF's rows and placed components are read with each macro's size from the LEF and its Activ,
pSD and NWell from its GDS, and every Activ shape is sorted by those layers into P+ or N+ device
diffusion, NWell tie or substrate tie (SG13G2 Layout Rules, section 7.2.2). A P+ diffusion counts
only the NWell ties of its own row and of the row that shares its NWell (an N row and the FS row
right above it, which meet at their VDD edge), while an N+ diffusion counts the substrate ties of
every row. Besides the placed devices, every site that no tap covers is measured with the
template's diffusion bands, which tells where a device could still be placed.
"""

import argparse
import heapq
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from cadmux import gds, tech

P_DEVICE, N_DEVICE, NWELL_TIE, SUBSTRATE_TIE = "P+", "N+", "NWell tie", "substrate tie"

# Kind of an Activ shape by (inside pSD, inside NWell)
KINDS = {
    (True, True): P_DEVICE,
    (False, False): N_DEVICE,
    (False, True): NWELL_TIE,
    (True, False): SUBSTRATE_TIE,
}

# Orientations whose NWell is at the top edge, as in an N row
UPRIGHT = {"N": True, "FN": True, "FS": False, "S": False}

# Sections of a DEF that are skipped whole
SKIPPED = {
    "PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS", "PINS", "PINPROPERTIES",
    "BLOCKAGES", "SLOTS", "FILLS", "SPECIALNETS", "NETS", "SCANCHAINS", "GROUPS",
}

# Smallest part of a box that the search splits, in um
STOP = 0.001

RULE = (
    "a P+ diffusion counts the NWell ties of its own row and of the row sharing its NWell "
    "(an N row and the FS row right above it); an N+ diffusion counts the substrate ties of every row"
)


class TieError(Exception):
    pass


@dataclass
class Row:
    name: str
    site: str
    x: int
    y: int
    orient: str
    count: int
    step: int


@dataclass
class Frame:
    """A row in DEF units with its site size, its right end and the y of the VDD edge that names its NWell."""
    row: Row
    site_width: int
    height: int
    step: int
    end: int
    nwell: int


@dataclass
class Component:
    name: str
    macro: str
    x: int
    y: int
    orient: str


@dataclass
class Worst:
    distance: float
    point: tuple
    instance: str = ""
    kind: str = ""


@dataclass
class RowResult:
    name: str
    orient: str
    devices: Worst | None = None
    sites: Worst | None = None


@dataclass
class Result:
    rows: list
    limit: float
    devices: Worst | None = None
    sites: Worst | None = None
    passed: bool = field(init=False, default=False)

    def __post_init__(self):
        figures = [worst.distance for worst in (self.devices, self.sites) if worst is not None]
        self.passed = bool(figures) and all(value <= self.limit + tech.EPSILON for value in figures)


def _text(path):
    path = Path(path)
    if not path.is_file():
        raise TieError(f"{path} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TieError(f"{path} can't be read: {error}") from error


def _statements(path):
    """(line, words) of each DEF statement, the words up to a ';' or an END line; skipped sections left out."""
    words, start, skipping = [], 0, None
    for number, line in enumerate(_text(path).splitlines(), 1):
        if skipping:
            if line.split()[:2] == ["END", skipping]:
                skipping = None
            continue
        for word in line.split("#", 1)[0].split():
            if not words:
                start = number
            if word != ";":
                words.append(word)
            elif words[0] in SKIPPED:
                break
            else:
                yield start, words
                words = []
        if words and words[0] in SKIPPED:
            skipping, words = words[0], []
        elif words and words[0] == "END":
            yield start, words
            words = []
    if skipping:
        raise TieError(f"{path}: ends inside {skipping}")
    if words:
        yield start, words + ["<end of file>"]


def _row(words):
    name, site, x, y, orient = words[1:6]
    x, y = int(x), int(y)
    rest = words[6:]
    count, high, step = 1, 1, None
    if rest[:1] == ["DO"]:
        if rest[2] != "BY":
            raise ValueError
        count, high = int(rest[1]), int(rest[3])
        rest = rest[4:]
        if rest[:1] == ["STEP"]:
            step, _ = int(rest[1]), int(rest[2])
            rest = rest[3:]
    if rest and rest[0] != "+" or count < 1 or high != 1 or orient not in UPRIGHT:
        raise ValueError
    return Row(name, site, x, y, orient, count, step)


def _component(words):
    """Name, macro and placement (status, x, y, orientation) of a COMPONENTS entry, or None for none."""
    if len(words) < 3 or words[0] != "-" or "+" in words[1:3] or words[3:4] not in ([], ["+"]):
        raise ValueError
    options = []
    for word in words[3:]:
        if word == "+":
            options.append([])
        else:
            options[-1].append(word)
    statuses = [option for option in options if option[:1] in (["PLACED"], ["FIXED"], ["COVER"], ["UNPLACED"])]
    if len(statuses) > 1 or [] in options:
        raise ValueError
    if not statuses or statuses[0] == ["UNPLACED"]:
        return words[1], words[2], None
    status = statuses[0]
    if len(status) != 6 or status[1] != "(" or status[4] != ")":
        raise ValueError
    return words[1], words[2], (status[0], int(status[2]), int(status[3]), status[5])


def read_def(path):
    """UNITS, ROWs and COMPONENTS of a DEF; returns (units per um, rows, components)."""
    units, rows, components = None, [], []
    declared, section, ended = None, None, False
    for number, words in _statements(path):
        where = f"{path}:{number}"
        if section == "COMPONENTS":
            if words[:2] == ["END", "COMPONENTS"]:
                if len(components) != declared:
                    raise TieError(f"{where}: COMPONENTS says {declared} but lists {len(components)}")
                section = None
                continue
            if words[0] == "END":
                raise TieError(f"{where}: COMPONENTS has no END COMPONENTS before {' '.join(words)}")
            try:
                name, macro, placement = _component(words)
            except (ValueError, IndexError):
                raise TieError(f"{where}: can't read COMPONENTS entry: {' '.join(words)}") from None
            if placement is None:
                raise TieError(f"{where}: component {name} ({macro}) is not placed")
            status, x, y, orient = placement
            if status == "COVER":
                raise TieError(f"{where}: component {name} is COVER, not PLACED or FIXED")
            if orient not in UPRIGHT:
                raise TieError(f"{where}: component {name} has orientation {orient}, not N, FS, S or FN")
            components.append(Component(name, macro, x, y, orient))
        elif words[0] == "COMPONENTS":
            if declared is not None or len(words) != 2 or not words[1].isdigit():
                raise TieError(f"{where}: can't read {' '.join(words)}")
            declared, section = int(words[1]), "COMPONENTS"
        elif words[0] == "ROW":
            try:
                rows.append(_row(words))
            except (ValueError, IndexError):
                raise TieError(f"{where}: can't read ROW: {' '.join(words)}") from None
            if any(row.name == rows[-1].name for row in rows[:-1]):
                raise TieError(f"{where}: row {rows[-1].name} is defined twice")
        elif words[0] == "UNITS":
            if words[1:3] != ["DISTANCE", "MICRONS"] or len(words) != 4 or not words[3].isdigit():
                raise TieError(f"{where}: can't read {' '.join(words)}")
            units = int(words[3])
        elif words[:2] == ["END", "DESIGN"]:
            ended = True
            break

    if section is not None:
        raise TieError(f"{path}: ends inside {section}")
    if not ended:
        raise TieError(f"{path} has no END DESIGN")
    if not units:
        raise TieError(f"{path} has no UNITS DISTANCE MICRONS above zero")
    if not rows:
        raise TieError(f"{path} has no ROW")
    if declared is None:
        raise TieError(f"{path} has no COMPONENTS")
    return units, rows, components


def read_lef(paths):
    """SIZE (and ORIGIN) of every MACRO and SIZE of every SITE in the LEF files, in um."""
    macros, sites = {}, {}
    for path in paths:
        # A LEF block opens on a line without ';', so the file is read line by line
        block = None
        for number, line in enumerate(_text(path).splitlines(), 1):
            words = line.split("#", 1)[0].split()
            where = f"{path}:{number}"
            if not words:
                continue
            if block is None:
                if words[0] in ("MACRO", "SITE") and len(words) == 2:
                    block = (words[0], words[1], {"ORIGIN": (0.0, 0.0)}, number)
                continue
            kind, name, values, _ = block
            if words == ["END", name]:
                if "SIZE" not in values:
                    raise TieError(f"{where}: {kind} {name} has no SIZE")
                table = macros if kind == "MACRO" else sites
                if name in table and table[name] != values:
                    raise TieError(f"{where}: {kind} {name} differs from its earlier definition")
                table[name] = values
                block = None
            elif words[0] in ("SIZE", "ORIGIN"):
                try:
                    if words[-1] != ";" or len(words) != (5 if words[0] == "SIZE" else 4):
                        raise ValueError
                    if words[0] == "SIZE" and words[2] != "BY":
                        raise ValueError
                    values[words[0]] = (float(words[1]), float(words[-2]))
                except ValueError:
                    raise TieError(f"{where}: can't read {' '.join(words)}") from None
        if block is not None:
            raise TieError(f"{path}: {block[0]} {block[1]} from line {block[3]} has no END")
    return macros, sites


def read_cell(path, name, origin):
    """Activ boxes of cell NAME by kind, in um from the lower-left of its LEF box."""
    layout = gds.read(path, TieError)
    cell = layout.cell(name)
    if cell is None:
        raise TieError(f"{path} has no cell {name}")

    regions = {}
    for layer in ("Activ", "pSD", "NWell"):
        index = layout.find_layer(*tech.LAYERS[layer])
        regions[layer] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    shapes = {kind: [] for kind in KINDS.values()}
    for polygon in regions["Activ"].each():
        piece = db.Region(polygon)
        inside = []
        for layer in ("pSD", "NWell"):
            if (piece - regions[layer]).is_empty():
                inside.append(True)
            elif (piece & regions[layer]).is_empty():
                inside.append(False)
            else:
                raise TieError(f"{name}: Activ {polygon} is partly inside {layer}")
        if not polygon.is_rectilinear():
            raise TieError(f"{name}: Activ {polygon} is not rectilinear")
        for part in polygon.decompose_trapezoids():
            box = part.bbox()
            shapes[KINDS[tuple(inside)]].append(tuple(
                value * layout.dbu + shift
                for value, shift in zip((box.left, box.bottom, box.right, box.top), origin * 2)
            ))
    return shapes


def place(box, orient, origin, size):
    """BOX of a cell of SIZE placed with its lower-left at ORIGIN in orientation ORIENT."""
    x0, y0, x1, y1 = box
    width, height = size
    if orient in ("FN", "S"):
        x0, x1 = width - x1, width - x0
    if orient in ("FS", "S"):
        y0, y1 = height - y1, height - y0
    return (origin[0] + x0, origin[1] + y0, origin[0] + x1, origin[1] + y1)


def _gap(point, box):
    dx = max(box[0] - point[0], 0.0, point[0] - box[2])
    dy = max(box[1] - point[1], 0.0, point[1] - box[3])
    return math.hypot(dx, dy)


def _clearance(box, tie):
    dx = max(tie[0] - box[2], 0.0, box[0] - tie[2])
    dy = max(tie[1] - box[3], 0.0, box[1] - tie[3])
    return math.hypot(dx, dy)


def _corners(box):
    return ((box[0], box[1]), (box[2], box[1]), (box[0], box[3]), (box[2], box[3]))


def farthest(box, ties, floor=-1.0):
    """Largest distance from a point of BOX to its nearest tie, and that point.

    The distance to one tie is convex, so when one tie is nearest to all four corners of a part
    the part's largest distance is at a corner. Other parts are split in four, largest bound
    first, down to STOP, where the half-diagonal is added as a bound. A result at or below
    FLOOR may be short of the true value, because parts that can't beat FLOOR are dropped.
    """
    if not ties:
        return math.inf, (box[0], box[1])

    best, where = -1.0, None
    parts, order = [], 0
    pending = [box]
    while True:
        for part in pending:
            corners = _corners(part)
            gaps = [[_gap(corner, tie) for corner in corners] for tie in ties]
            nearest = [min(column) for column in zip(*gaps)]
            upper = max(nearest)
            if upper > best:
                best, where = upper, corners[nearest.index(upper)]
            if any(all(gap <= least + tech.EPSILON for gap, least in zip(row, nearest)) for row in gaps):
                continue

            # Only ties that can be nearest somewhere in the part go on with it
            reach = min(max(row) for row in gaps)
            near = [tie for tie in ties if _clearance(part, tie) <= reach]
            bound = upper + math.hypot(part[2] - part[0], part[3] - part[1]) / 2
            order += 1
            heapq.heappush(parts, (-bound, order, part, near))
        if not parts or -parts[0][0] <= max(best, floor):
            return best, where

        # Split the part of largest bound, or take its bound when it is down to STOP
        bound, _, part, ties = heapq.heappop(parts)
        width, height = part[2] - part[0], part[3] - part[1]
        if width <= STOP and height <= STOP:
            return -bound, ((part[0] + part[2]) / 2, (part[1] + part[3]) / 2)
        xs = (part[0], (part[0] + part[2]) / 2, part[2]) if width > STOP else (part[0], part[2])
        ys = (part[1], (part[1] + part[3]) / 2, part[3]) if height > STOP else (part[1], part[3])
        pending = [(left, bottom, right, top) for left, right in zip(xs, xs[1:]) for bottom, top in zip(ys, ys[1:])]


def _worse(current, candidate):
    if candidate is None:
        return current
    return candidate if current is None or candidate.distance > current.distance else current


def measure(def_path, lef_paths, gds_dir, empty=False):
    """Worst tie distance of the placed devices and of the free sites of a DEF, by row."""
    units, rows, components = read_def(def_path)
    macros, sites = read_lef(lef_paths)
    gds_dir = Path(gds_dir)
    if not gds_dir.is_dir():
        raise TieError(f"{gds_dir} is missing")
    template = tech.template()
    bands = template["devices"]
    limit = float(template["tap"]["max_distance"])

    def dbu(value):
        return round(value * units)

    # Cells of the macros in use
    cells = {}
    for component in components:
        if component.macro in cells:
            continue
        if component.macro not in macros:
            raise TieError(f"macro {component.macro} of {component.name} has no SIZE in the LEF")
        origin = macros[component.macro]["ORIGIN"]
        cells[component.macro] = read_cell(gds_dir / f"{component.macro}.gds", component.macro, origin)

    # Row frames
    frames = []
    for row in rows:
        if row.site not in sites:
            raise TieError(f"site {row.site} of row {row.name} has no SIZE in the LEF")
        site_width, height = (dbu(value) for value in sites[row.site]["SIZE"])
        step = site_width if row.step is None else row.step
        end = row.x + (row.count - 1) * step + site_width
        nwell = row.y + height if UPRIGHT[row.orient] else row.y
        frames.append(Frame(row, site_width, height, step, end, nwell))

    # Instances on their rows, their diffusions placed
    members = {row.name: [] for row in rows}
    nwell_ties, substrate_ties = {}, []
    for component in components:
        width, height = macros[component.macro]["SIZE"]
        right = component.x + dbu(width)
        found = [frame for frame in frames
                 if frame.row.y == component.y and frame.row.x <= component.x and right <= frame.end]
        if not found:
            raise TieError(f"{component.name} ({component.macro}) at ({component.x} {component.y}) is on no ROW")
        row, nwell = found[0].row, found[0].nwell
        if dbu(height) != found[0].height:
            raise TieError(f"{component.macro} is {height} um high, row {row.name} is {found[0].height / units} um")
        if UPRIGHT[component.orient] != UPRIGHT[row.orient]:
            raise TieError(f"{component.name} has orientation {component.orient} in row {row.name} ({row.orient})")
        origin = (component.x / units, component.y / units)
        placed = {kind: [place(box, component.orient, origin, (width, height)) for box in boxes]
                  for kind, boxes in cells[component.macro].items()}
        members[row.name].append((component, placed))
        nwell_ties.setdefault(nwell, []).extend(placed[NWELL_TIE])
        substrate_ties.extend(placed[SUBSTRATE_TIE])

    devices = [component for placements in members.values() for component, placed in placements
               if placed[P_DEVICE] or placed[N_DEVICE]]
    if empty and devices:
        raise TieError(f"--empty, but {devices[0].name} ({devices[0].macro}) has device diffusion")
    if not empty and not devices:
        raise TieError("the block has no device diffusion; a core of taps and fill needs --empty")

    results = []
    for frame in frames:
        row = frame.row
        result = RowResult(row.name, row.orient)
        ties = {P_DEVICE: nwell_ties.get(frame.nwell, []), N_DEVICE: substrate_ties}

        # Placed devices
        for component, placed in members[row.name]:
            for kind in (P_DEVICE, N_DEVICE):
                for box in placed[kind]:
                    floor = result.devices.distance if result.devices else -1.0
                    distance, point = farthest(box, ties[kind], floor)
                    result.devices = _worse(result.devices, Worst(distance, point, component.name, kind))

        # Free sites, merged into runs, with the template's bands across them
        taps = [(component.x, component.x + dbu(macros[component.macro]["SIZE"][0]))
                for component, placed in members[row.name] if placed[NWELL_TIE] or placed[SUBSTRATE_TIE]]
        runs = []
        for index in range(row.count):
            left = row.x + index * frame.step
            right = left + frame.site_width
            if any(left < tap_right and tap_left < right for tap_left, tap_right in taps):
                continue
            if runs and runs[-1][1] == left:
                runs[-1][1] = right
            else:
                runs.append([left, right])
        row_height = frame.height / units
        for kind, low, high in ((N_DEVICE, bands["n_bottom"], bands["n_top"]),
                                (P_DEVICE, bands["p_bottom"], bands["p_top"])):
            if not UPRIGHT[row.orient]:
                low, high = row_height - high, row_height - low
            for left, right in runs:
                box = (left / units, row.y / units + low, right / units, row.y / units + high)
                floor = result.sites.distance if result.sites else -1.0
                distance, point = farthest(box, ties[kind], floor)
                result.sites = _worse(result.sites, Worst(distance, point, "", kind))
        results.append(result)

    largest = {}
    for figure in ("devices", "sites"):
        for result in results:
            largest[figure] = _worse(largest.get(figure), getattr(result, figure))
    return Result(results, limit, largest["devices"], largest["sites"])


def _figure(worst):
    return "none" if worst is None else f"{worst.distance:.2f} um"


def _where(worst):
    if worst is None:
        return ""
    tie = "" if math.isfinite(worst.distance) else ", no tie counts"
    owner = f"{worst.kind} of {worst.instance}" if worst.instance else f"{worst.kind} band"
    return f" ({owner} at {worst.point[0]:.3f} {worst.point[1]:.3f}{tie})"


def report(result):
    lines = [f"rule: {RULE}"]
    for row in result.rows:
        lines.append(f"{row.name} {row.orient} devices {_figure(row.devices)}{_where(row.devices)}"
                     f" sites {_figure(row.sites)}{_where(row.sites)}")
    figures = (_figure(result.devices), _figure(result.sites), f"{result.limit:.2f} um")
    lines.append("largest: devices {}, sites {}, limit {}".format(*figures))
    lines.append("TIES PASS" if result.passed else "TIES FAIL")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("--lef", action="append", required=True, help="LEF with the SITE and MACRO sizes")
    parser.add_argument("--gds-dir", required=True, help="folder of MACRO.gds files")
    parser.add_argument("--empty", action="store_true", help="a core of taps and fill, with no device")
    args = parser.parse_args(argv)
    try:
        result = measure(args.def_path, args.lef, args.gds_dir, args.empty)
    except (TieError, tech.TechError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(report(result))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
