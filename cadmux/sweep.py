"""Variant cells at the corners and the middle of every PCell's parameter ranges, for sign-off.

Each cell that takes parameters is drawn at every corner of its parameter box and once with every
parameter at the middle of its range, which are read from the PCells on every run. Each variant gets
its own GDS, a copy of the cell's CDL with the device widths set to the variant's, and a macro in
one LEF beside the tap, all under build/sweep. With --config the sign-off configuration that judges
them is written instead.
"""

import argparse
import itertools
import shutil
import sys
from pathlib import Path

from cadmux import tech
from cadmux.build import build_cell
from cadmux.cells.draw import dims, snap
from cadmux.cells.leaves import LayoutError
from cadmux.cells.library import CELLS
from cadmux.lef import LefError, library_lef, pin_directions

TAP = "TAP"
OUT = Path("build/sweep")
CONFIG = Path("signoff/sweep.toml")
LEF_NAME = "cadmux7t_sweep.lef"

# Device models whose width the rewrite sets, and the PCell parameter that gives it
WIDTHS = {"sg13_lv_nmos": "wn", "sg13_lv_pmos": "wp"}

# Instance parameters a device line may carry. Areas and perimeters (as, ad, ps, pd) are refused
# because a new width would leave them stale.
DEVICE_PARAMETERS = ("m", "w", "l", "ng")


class SweepError(Exception):
    pass


def variant_name(cell, params):
    return "_".join([cell] + [f"{key.upper()}{round(value * 1000)}" for key, value in params.items()])


def variants(cells=None, d=None):
    """(variant, cell, params) for every corner and the middle of each cell's parameter box."""
    d = d or dims()
    found = {}
    for cell, pcell in (cells or CELLS).items():
        ranges = pcell.ranges(d)
        if not ranges:
            continue
        keys = list(ranges)
        points = [dict(zip(keys, ends)) for ends in itertools.product(*(ranges[key] for key in keys))]
        points.append({key: snap((low + high) / 2) for key, (low, high) in ranges.items()})
        for params in points:
            params = {key: round(value, 4) for key, value in params.items()}
            found.setdefault(variant_name(cell, params), (cell, params))
    return [(name, cell, params) for name, (cell, params) in found.items()]


def rewrite_cdl(text, cell, variant, params, source="CDL"):
    """The CDL of CELL with its subcircuit renamed VARIANT and each device width taken from PARAMS."""
    unknown = sorted(set(params) - set(WIDTHS.values()))
    if unknown:
        raise SweepError(f"{cell}: the CDL rewrite knows {' and '.join(WIDTHS.values())}, not {', '.join(unknown)}")

    lines = []
    inside = False
    renamed = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        words = line.split()
        head = words[0].upper() if words else ""

        # Comments, PININFO and blank lines
        if not words or line.lstrip().startswith("*"):
            lines.append(line)

        # Subcircuit bounds
        elif head == ".SUBCKT":
            if len(words) < 2:
                raise SweepError(f"{where}: .SUBCKT without a name")
            inside = words[1] == cell
            if inside:
                renamed = True
                words[1] = variant
            lines.append(" ".join(words))
        elif head == ".ENDS":
            if inside and len(words) > 1:
                words[1] = variant
            inside = False
            lines.append(" ".join(words))

        # Devices
        elif head.startswith("M"):
            lines.append(_device(words, params, where))
        else:
            raise SweepError(f"{where}: can't read {line.strip()!r}; only MOS devices are rewritten")

    if not renamed:
        raise SweepError(f"{source} has no subcircuit {cell}")
    return "\n".join(lines) + "\n"


def _device(words, params, where):
    # Name, drain, gate, source, bulk, model, then key=value pairs
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise SweepError(f"{where}: can't read device line {' '.join(words)!r}")
    model = words[5].lower()
    if model not in WIDTHS:
        raise SweepError(f"{where}: {words[0]} has model {words[5]}; the rewrite knows {', '.join(WIDTHS)}")
    key = WIDTHS[model]
    if key not in params:
        raise SweepError(f"{where}: {words[0]} is an {model} but the variant gives no {key}")

    out = words[:6]
    widths = 0
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise SweepError(f"{where}: {words[0]} has unreadable parameter {word!r}")
        if name.lower() not in DEVICE_PARAMETERS:
            raise SweepError(f"{where}: {words[0]} has parameter {name}; the rewrite knows {', '.join(DEVICE_PARAMETERS)}")
        if name.lower() == "w":
            widths += 1
            word = f"{name}={round(params[key] * 1000)}n"
        out.append(word)
    if widths != 1:
        raise SweepError(f"{where}: {words[0]} has {widths} w= parameters, not one")
    return " ".join(out)


def subcircuit_ports(cdl_path, cell):
    ports, _ = pin_directions(cdl_path, cell)
    return ports


def _cells(listed):
    """Names of the variants and the tap, and the library cell each is drawn from."""
    names = [name for name, _, _ in listed] + [TAP]
    sources = {name: cell for name, cell, _ in listed}
    return names, sources


def config_text(cdl_dir=None, out=OUT):
    """The sign-off configuration of the variants and the tap, judged as drawn."""
    cdl_dir = Path(cdl_dir or tech.ROOT / "cells")
    out = Path(out)
    names, sources = _cells(variants())
    sources[TAP] = TAP

    lines = [
        "# Generated by make sweep-config (python -m cadmux.sweep --config) from the PCell ranges; do not edit.",
        'kind = "cells"',
        'kit = "ihp-sg13g2"',
        "",
        "[library]",
        "cells = [",
        *[f'  "{name}",' for name in names],
        "]",
        f'layout = "{out.as_posix()}/gds/{{cell}}.gds"',
        f'schematic = "{out.as_posix()}/cdl/{{cell}}.cdl"',
        f'lef = ["{out.as_posix()}/lef/{LEF_NAME}"]',
        f'tap = "{TAP}"',
        'joined = ["VDD", "VSS"]',
    ]
    for name in names:
        ports = subcircuit_ports(cdl_dir / f"{sources[name]}.cdl", sources[name])
        lines += ["", "[[cell]]", f'name = "{name}"', f'ports = "{" ".join(ports)}"']
    return "\n".join(lines) + "\n"


def build(out=OUT, cdl_dir=None):
    cdl_dir = Path(cdl_dir or tech.ROOT / "cells")
    out = Path(out)
    if TAP not in CELLS:
        raise SweepError(f"the tap {TAP} is not a cell of the library")
    listed = variants()

    # Schematics first, so that a CDL the rewrite refuses stops the sweep before any layout is drawn
    schematics = {}
    for name, cell, params in listed:
        path = cdl_dir / f"{cell}.cdl"
        if not path.is_file():
            raise SweepError(f"{path} is missing")
        schematics[name] = rewrite_cdl(path.read_text(), cell, name, params, str(path))
    tap_cdl = cdl_dir / f"{TAP}.cdl"
    if not tap_cdl.is_file():
        raise SweepError(f"{tap_cdl} is missing")

    # Stale variants of earlier ranges must not stay beside the new ones
    for folder in ("gds", "cdl", "lef"):
        shutil.rmtree(out / folder, ignore_errors=True)
    (out / "cdl").mkdir(parents=True)

    # Layouts and schematics
    for name, cell, params in listed:
        print(f"wrote {build_cell(cell, out / 'gds', params, top=name)}")
        (out / "cdl" / f"{name}.cdl").write_text(schematics[name])
    print(f"wrote {build_cell(TAP, out / 'gds')}")
    shutil.copyfile(tap_cdl, out / "cdl" / f"{TAP}.cdl")

    # One LEF for the variants and the tap
    names, sources = _cells(listed)
    generator = f"make sweep (python -m cadmux.sweep) from {out.as_posix()}/gds and {out.as_posix()}/cdl"
    lef = out / "lef" / LEF_NAME
    lef.parent.mkdir(parents=True)
    lef.write_text(library_lef(names, out / "gds", out / "cdl", sources, generator))
    print(f"wrote {lef}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(OUT), help="folder of the variants' GDS, CDL and LEF")
    parser.add_argument("--cdl", default=None, help="folder of the hand-written CDL (default: cells)")
    parser.add_argument("--config", nargs="?", const=str(CONFIG), default=None,
                        help=f"write the sign-off configuration (default {CONFIG}) and build nothing")
    args = parser.parse_args(argv)
    try:
        if args.config:
            text = config_text(args.cdl, args.out)
            Path(args.config).write_text(text)
            print(f"wrote {args.config}")
        else:
            build(args.out, args.cdl)
    except (SweepError, LayoutError, LefError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
