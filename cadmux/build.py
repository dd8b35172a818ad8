"""Write each cell of the Cadmux7T library to build/gds/CELL.gds, one top cell per file."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from cadmux import tech
from cadmux.cells.leaves import LayoutError
from cadmux.cells.library import CELLS, ERRORS, LIBRARY_NAME, check_parameters, library


def build_cell(name, out_dir, params=None, top=None):
    """Write cell NAME to OUT_DIR/TOP.gds with its top cell named TOP (by default NAME)."""
    # Refuse bad parameters here, before KLayout prints its own trace of a failing PCell
    if name not in CELLS:
        raise LayoutError(f"{name} is not a cell of {LIBRARY_NAME}")
    top = name if top is None else top
    if not isinstance(top, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", top):
        raise LayoutError(f"{name}: top cell name {top!r} is not a plain cell name")
    if top != name and top in CELLS:
        raise LayoutError(f"{name}: top cell name {top} belongs to another cell of {LIBRARY_NAME}")
    check_parameters(name, params or {})
    library()
    ERRORS.clear()
    layout = db.Layout()
    layout.dbu = tech.DBU
    variant = layout.create_cell(name, LIBRARY_NAME, params or {})
    if ERRORS or variant.is_empty():
        raise LayoutError("; ".join(ERRORS) or f"{name} came out empty")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() != static.cell_index()]:
        layout.delete_cell(index)
    static.name = top
    path = Path(out_dir) / f"{top}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        print(f"error: unknown cell {' '.join(unknown)}; cells are {' '.join(CELLS)}", file=sys.stderr)
        return 2
    try:
        for name in args.cells:
            print(f"wrote {build_cell(name, args.out)}")
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
