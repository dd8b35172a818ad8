"""Via1 landings of a routed block, counted by the Metal1 track of the cell they land on.

Every Via1 cut of the block is taken into the frame of the placed cell under it, so a
landing in a flipped row is counted on the cell's own track. The count tells which tracks
the router actually used, and whether each cut sits on a Metal2 track at a site centre.
Cuts on a cell's lower or upper edge are the power grid's, on the rails.
"""

import argparse
import sys
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from cadmux import gds, tech


class LandingError(Exception):
    pass


@dataclass
class Landings:
    tracks: Counter = field(default_factory=Counter)
    cells: Counter = field(default_factory=Counter)
    off_track: list = field(default_factory=list)
    off_centre: list = field(default_factory=list)
    rails: int = 0


def _nm(um):
    return round(um / tech.DBU)


def count(gds_path, top):
    """Landings of every Via1 cut in `top`, read from the block's GDS."""
    layout = gds.read(gds_path, LandingError)
    if layout.dbu != tech.DBU:
        raise LandingError(f"{gds_path} has a database unit of {layout.dbu} um, not {tech.DBU}")
    block = layout.cell(top)
    if block is None:
        raise LandingError(f"{gds_path} has no cell named {top}")

    template = tech.template()
    pitch = _nm(template["metal1"]["pitch"])
    site = _nm(template["site"]["width"])
    offset = _nm(template["metal2"]["offset"])
    outline = layout.layer(*tech.LAYERS["prBoundary"])
    via = layout.layer(*tech.LAYERS["Via1"])

    # Placed cells, by their outline in the block
    placed = []
    for instance in block.each_inst():
        box = instance.cell.bbox_per_layer(outline)
        if not box.empty():
            placed.append((box.transformed(instance.trans), instance))
    if not placed:
        raise LandingError(f"{top} places no cell with an outline")

    result = Landings()
    cuts = db.Region(db.RecursiveShapeIterator(layout, block, via))
    for cut in cuts.each():
        centre = cut.bbox().center()
        under = [instance for box, instance in placed if _inside(box, centre)]
        if not under and any(_on_rail(box, centre) for box, instance in placed):
            result.rails += 1
            continue
        if len(under) != 1:
            where = f"({centre.x * tech.DBU:.3f}, {centre.y * tech.DBU:.3f})"
            raise LandingError(f"the Via1 cut at {where} lies in {len(under)} placed cells, not one")
        instance = under[0]
        local = instance.trans.inverted() * centre
        label = f"{instance.cell.name} at ({centre.x * tech.DBU:.3f}, {centre.y * tech.DBU:.3f})"
        if local.y % pitch:
            result.off_track.append(label)
            continue
        result.tracks[local.y // pitch] += 1
        result.cells[instance.cell.name] += 1
        if (local.x - offset) % site:
            result.off_centre.append(label)
    if not result.tracks and not result.off_track:
        raise LandingError(f"{top} has no Via1 cut")
    return result


def _inside(box, point):
    return box.left < point.x < box.right and box.bottom < point.y < box.top


def _on_rail(box, point):
    """On a cell's lower or upper edge, where the rows share a rail."""
    return box.left <= point.x <= box.right and point.y in (box.bottom, box.top)


def report(result):
    lines = ["track  landings"]
    for track in range(1, tech.template()["metal1"]["tracks"]):
        lines.append(f"{track:5d}  {result.tracks[track]:8d}")
    lines.append(f"Via1 on signal tracks: {sum(result.tracks.values())}, on rails: {result.rails}, "
                 f"off a Metal1 track: {len(result.off_track)}")
    lines.append(f"Via1 off a site centre (Metal2 track): {len(result.off_centre)}")
    for label in result.off_track:
        lines.append(f"off track: {label}")
    for label in result.off_centre:
        lines.append(f"off centre: {label}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", required=True)
    args = parser.parse_args(argv)
    try:
        result = count(args.gds, args.top)
    except (LandingError, tech.TechError) as error:
        print(f"landings: {error}", file=sys.stderr)
        return 2
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
