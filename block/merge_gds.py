"""GDS of a routed block: the DEF's wires and pins through the kit's layer map, with each
cell's own GDS in place of its LEF abstract.

KLayout reads the DEF with the technology LEF and the library LEF, which gives every macro
a cell that holds only its abstract. Those cells are emptied and the cells' GDS is read
into the same layout, so each instance takes the drawn cell of its name. A macro that no
GDS fills, or a GDS cell that no instance uses, is an error.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db


class MergeError(Exception):
    pass


def merge(def_path, lef_paths, gds_paths, layer_map, top, out_path):
    for path in [def_path, layer_map, *lef_paths, *gds_paths]:
        if not Path(path).is_file():
            raise MergeError(f"{path} is missing")

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map)
    config.lef_files = [str(Path(path).resolve()) for path in lef_paths]
    config.read_lef_with_def = False
    config.produce_cell_outlines = False
    config.macro_resolution_mode = 1
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(str(def_path), options)
    top_cell = layout.cell(top)
    if top_cell is None:
        raise MergeError(f"{def_path} holds no design named {top}")

    # Macros placed by the DEF, to be filled from the cells' GDS
    macros = set()
    for instance in top_cell.each_inst():
        name = instance.cell.name
        if not name.startswith("VIA"):
            macros.add(name)
    # A macro that the LEF lacks is read as an empty dummy, placed without its size
    abstract_only = sorted(name for name in macros if layout.cell(name).is_empty())
    if abstract_only:
        raise MergeError(f"the LEF has no macro for {', '.join(abstract_only)}")
    for name in macros:
        layout.cell(name).clear()

    drawn = set()
    for path in gds_paths:
        cells_before = {cell.name for cell in layout.each_cell()}
        layout.read(str(path))
        for cell in layout.each_cell():
            if cell.name == Path(path).stem:
                drawn.add(cell.name)
        new_tops = [cell.name for cell in layout.top_cells()
                    if cell.name != top and cell.name not in cells_before]
        if new_tops:
            raise MergeError(f"{path} brings cells that no instance uses: {', '.join(new_tops)}")

    empty = sorted(name for name in macros if layout.cell(name).is_empty())
    if empty:
        raise MergeError(f"no GDS was given for {', '.join(empty)}")

    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(top).copy_tree(top_cell)
    result.write(str(out_path))
    return sorted(macros)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("--top", required=True)
    parser.add_argument("--lef", action="append", required=True)
    parser.add_argument("--gds", action="append", required=True)
    parser.add_argument("--map", required=True, dest="layer_map")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        macros = merge(args.def_path, args.lef, args.gds, args.layer_map, args.top, args.out)
    except (MergeError, RuntimeError) as error:
        print(f"merge_gds: {error}", file=sys.stderr)
        return 2
    print(f"merge_gds: {args.out} with {', '.join(macros)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
