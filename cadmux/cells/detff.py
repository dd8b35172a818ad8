"""DETFF_X1 column plan on the placer, for the width and wiring estimates of the sizing study.

Every device of a candidate schematic sits on one gate column, N over P where the two share a
gate net. Each stage is laid out between its own two end contacts, the stages follow in the
schematic's order, and a stage with fingers repeats as mirrored copies. Neighbouring end contacts
merge where both bands agree, and where they cannot, an empty gate column breaks both diffusions
at Act.b. Routing is not planned, so the width is a floor and the wiring estimate counts only
each long net's Metal2 trunk.
"""

import argparse
import itertools
import re
from dataclasses import dataclass
from functools import cache

import klayout.db as db

from cadmux import detff_sizing, tech
from cadmux.cells.draw import Canvas, LayoutError, dims, nm, um
from cadmux.cells.placer import RAILS, Contact, Gate, Row
from cadmux.detff_sizing import PORTS, STAGES, TURNS, Sizing, StudyError

# Widest fingers of the committed schematic, in um; the site count does not depend on them
WN, WP = 0.77, 0.74

# Nets whose Metal2 trunks the benches load
WIRED = ("CLK", "D", "CTN", "CTP", "QB", "DCN", "DCP", "SCP", "SCN")

# Metal2 trunk 0.20 um wide over Metal1, from the kit's Magic extraction rules (metal2 to
# metal1): 67.225 aF/um2 x 0.20 um + 2 x 49.543 aF/um = 112.5 aF/um
CAP_PER_UM = 0.1125


@dataclass(frozen=True)
class Pair:
    """A gate column by the devices on its N and P halves."""

    n: str | None = None
    p: str | None = None


# Stages as the committed schematic lays them out: contacts as (N net, P net), gate columns as
# their devices. A band without a net at an end contact has no diffusion there, so that contact
# merges with any neighbour that agrees on the other band.
LAYOUTS = {
    # CTN = NAND(CLK, DCN), mirrored so that its VSS and VDD contacts meet the lower input stage
    "ctn": (("CTN", "VDD"), Pair("MN3", "MP3"), ("tn", "CTN"), Pair("MN2", "MP2"), ("VSS", "VDD")),
    # Lower input stage with the DCN keepers
    "lin": (("VSS", "VDD"), Pair("MN12", "MP12"), Pair("MN11", "MP13"), ("DCN", "DCN"), Pair("MN13", "MP14"),
            ("l3", "VDD"), Pair("MN14"), ("VSS", None)),
    # SCN = NOR(DCN, CTP), mirrored
    "scn": (("VSS", "SCN"), Pair("MN15", "MP16"), ("SCN", "l4"), Pair("MN16", "MP15"), ("VSS", "VDD")),
    # Lower output stage, QB, upper output stage
    "out": (("VSS", "VDD"), Pair("MN18", "MP17"), Pair("MN17", "MP18"), ("QB", "QB"), Pair("MN9", "MP11"),
            Pair("MN10", "MP10"), ("VSS", "VDD")),
    # SCP = NAND(DCP, CTN)
    "scp": (("VSS", "VDD"), Pair("MN8", "MP9"), ("u4", "SCP"), Pair("MN7", "MP8"), ("SCP", "VDD")),
    # Upper input stage with the DCP keepers, mirrored
    "uin": ((None, "VDD"), Pair(None, "MP4"), ("VSS", "u1"), Pair("MN6", "MP5"), ("DCP", "DCP"),
            Pair("MN4", "MP7"), Pair("MN5", "MP6"), ("VSS", "VDD")),
    # CTP = NOR(CLK, DCP)
    "ctp": (("VSS", "VDD"), Pair("MN0", "MP0"), ("CTP", "tp"), Pair("MN1", "MP1"), ("VSS", "CTP")),
    # Output inverter
    "q": (("VSS", "VDD"), Pair("MN19", "MP19"), ("Q", "Q")),
}


def columns(sizing=None):
    """Left to right: lower latch, the two output stages about QB, upper latch, output inverter.

    sizing is a detff_sizing.Sizing; None is the committed schematic.
    """
    sizing = sizing or detff_sizing.CANDIDATES[detff_sizing.CHOSEN]
    if set(LAYOUTS) != set(STAGES):
        raise LayoutError(f"the plan's stages {sorted(LAYOUTS)} are not the schematic's {sorted(STAGES)}")
    for stage in [*sizing.fingers, *sizing.turned]:
        if stage not in LAYOUTS:
            raise LayoutError(f"{sizing.name}: the plan has no stage {stage}")
    for stage, count in sizing.fingers.items():
        if count < 1:
            raise LayoutError(f"{sizing.name}: stage {stage} needs at least one finger, not {count}")
    try:
        devices = detff_sizing.read_devices(detff_sizing.candidate(sizing))
    except StudyError as error:
        raise LayoutError(str(error)) from error
    named = {device.name: device for device in devices}
    middles = _middles(devices)

    # Each stage's copies, the first fitted or searched and the others renamed from it
    copies = {stage: {} for stage in STAGES}
    stage_of = {name: stage for stage, names in STAGES.items() for name in names}
    for device in devices:
        base, copy = re.fullmatch(r"(.+?)(?:_(\d+))?", device.name).groups()
        if base not in stage_of:
            raise LayoutError(f"{sizing.name}: device {device.name} belongs to no stage")
        copies[stage_of[base]].setdefault(int(copy or 1), {})[base] = device
    blocks = []
    for stage in STAGES:
        if not copies[stage]:
            blocks.append([])
            continue
        first = copies[stage][1]
        items = _fitted(stage, stage in sizing.turned, first, middles)
        if items is None:
            items = _search(list(first.values()), middles)
        block = []
        for copy in sorted(copies[stage]):
            renamed = _renamed(items, first, copies[stage][copy])
            problem = _misfit(renamed, list(copies[stage][copy].values()), middles)
            if problem:
                raise LayoutError(f"{sizing.name}: stage {stage} copy {copy}: {problem}")
            block.append((stage if copy == 1 else f"{stage}_{copy}", renamed))
        blocks.append(block)

    # Each stage either way round: the shortest row, then the fewest stages mirrored
    best = None
    for flips in itertools.product((False, True), repeat=len(blocks)):
        pieces = []
        for block, flip in zip(blocks, flips):
            for index, (prefix, items) in enumerate(block):
                pieces.append((prefix, items[::-1] if (index % 2 == 1) != flip else items))
        plan = _compose(pieces, named)
        key = (_positions(plan)[-1], sum(flips), flips)
        if best is None or key < best[0]:
            best = (key, plan)
    return best[1]


def _middles(devices):
    """Stack middles: nets that are neither ports nor gates, joining two devices of one band."""
    gates = {device.gate for device in devices}
    ends = {}
    for device in devices:
        for net in (device.drain, device.source):
            ends.setdefault(net, []).append(device.band)
    return {net for net, bands in ends.items()
            if net not in gates and net not in PORTS and len(bands) == 2 and bands[0] == bands[1]}


def _gates(items):
    return [index for index, item in enumerate(items) if isinstance(item, Pair)]


def _splits(items, named):
    """Gate columns whose N and P halves take different nets."""
    return sum(1 for item in items if isinstance(item, Pair) and item.n and item.p
               and named[item.n].gate != named[item.p].gate)


def _fitted(stage, turned, devices, middles):
    """The committed layout of a stage, turned as the candidate's stacks are; None if it no longer fits."""
    items = list(LAYOUTS[stage])
    where = {getattr(items[index], band): (index, band) for index in _gates(items) for band in ("n", "p")
             if getattr(items[index], band)}
    if not set(where) <= set(devices):
        return None
    if turned:
        for rail_side, output_side in TURNS.get(stage, ()):
            if rail_side in where and output_side in where:
                (first, band), (second, _) = where[rail_side], where[output_side]
                items[first] = _with(items[first], band, output_side)
                items[second] = _with(items[second], band, rail_side)

    # Parallel devices of a band change places where that joins a split gate
    improved = True
    while improved:
        improved = False
        for first, second in itertools.combinations(_gates(items), 2):
            for band in ("n", "p"):
                one, other = getattr(items[first], band), getattr(items[second], band)
                if not (one and other and one in devices and other in devices):
                    continue
                if {devices[one].drain, devices[one].source} != {devices[other].drain, devices[other].source}:
                    continue
                swapped = list(items)
                swapped[first], swapped[second] = _with(items[first], band, other), _with(items[second], band, one)
                if _splits(swapped, devices) < _splits(items, devices):
                    items, improved = swapped, True
    return None if _misfit(items, list(devices.values()), middles) else tuple(items)


def _with(pair, band, device):
    return Pair(device, pair.p) if band == "n" else Pair(pair.n, device)


def _misfit(items, devices, middles):
    """Why a stage layout does not hold exactly these devices; None when it does."""
    named = {device.name: device for device in devices}
    placed = [getattr(item, band) for item in items if isinstance(item, Pair) for band in ("n", "p")
              if getattr(item, band)]
    if sorted(placed) != sorted(named):
        return f"its gate columns hold {sorted(placed)}, not {sorted(named)}"
    if isinstance(items[0], Pair) or isinstance(items[-1], Pair):
        return "it does not start and end on a contact"
    contacted = {net for item in items if not isinstance(item, Pair) for net in item}
    for band, side in (("n", 0), ("p", 1)):
        wrong = [getattr(item, band) for item in items if isinstance(item, Pair)
                 and getattr(item, band) and named[getattr(item, band)].band != band]
        if wrong:
            return f"{wrong[0]} sits on the {band.upper()} band"
        contacts = [index for index, item in enumerate(items) if not isinstance(item, Pair)]
        for left, right in zip(contacts, contacts[1:]):
            run = [getattr(item, band) for item in items[left + 1:right]]
            if not run:
                return "two contacts have no gate between them"
            if not any(run):
                continue
            if not all(run):
                return f"{band.upper()} diffusion runs under a gate without an {band.upper()} half"
            net = items[left][side]
            for number, name in enumerate(run):
                device = named[name]
                if net not in (device.drain, device.source):
                    return f"{name} does not reach {net}"
                net = device.source if net == device.drain else device.drain
                if number < len(run) - 1 and (net not in middles or net in contacted):
                    return f"{name} and {run[number + 1]} meet on {net}, which is not an uncontacted stack middle"
            if net != items[right][side]:
                return f"{run[-1]} does not reach {items[right][side]}"

        # A contacted stack middle needs its two devices on either side of it
        for index in contacts:
            net = items[index][side]
            if net in middles:
                beside = [items[index + step] for step in (-1, 1) if 0 <= index + step < len(items)]
                if len([item for item in beside if getattr(item, band)]) != 2:
                    return f"stack middle {net} is contacted at an end of its stack"
    return None


def _search(devices, middles):
    """The stage laid out again from its devices: fewest pitches, fewest split gates, rail ends.

    A layout is a row of runs, each a series chain in one or both bands between two contacts.
    """
    d = dims()
    named = {device.name: device for device in devices}
    by_band = {band: sorted((device for device in devices if device.band == band), key=lambda device: device.name)
               for band in ("n", "p")}

    def chains(band, used, start):
        """Every chain of unused devices from the start net, or from any net but a middle."""
        found = []

        def extend(first, chain, net):
            for device in by_band[band]:
                if device.name in used or device.name in chain or net not in (device.drain, device.source):
                    continue
                other = device.source if net == device.drain else device.drain
                found.append((first, chain + (device.name,), other))
                if other in middles:
                    extend(first, chain + (device.name,), other)

        if start is not None:
            extend(start, (), start)
        else:
            nets = sorted({net for device in by_band[band] if device.name not in used
                           for net in (device.drain, device.source)} - middles)
            for net in nets:
                extend(net, (), net)
        return found

    def off_rail(n_net, p_net):
        return (n_net not in (RAILS["n"], None)) + (p_net not in (RAILS["p"], None))

    @cache
    def best(used, n_net, p_net):
        if len(used) == len(devices):
            if n_net in middles or p_net in middles:
                return None
            return (0, 0, off_rail(n_net, p_net)), ()
        found = None
        n_options = chains("n", used, n_net) + ([] if n_net in middles else [None])
        p_options = chains("p", used, p_net) + ([] if p_net in middles else [None])
        for n_chain, p_chain in itertools.product(n_options, p_options):
            if n_chain is None and p_chain is None:
                continue
            if n_chain is not None and p_chain is not None and len(n_chain[1]) != len(p_chain[1]):
                continue
            count = len((n_chain or p_chain)[1])
            run = (n_chain, p_chain)
            halves = list(itertools.zip_longest(n_chain[1] if n_chain else (), p_chain[1] if p_chain else ()))
            splits = sum(1 for n, p in halves if n and p and named[n].gate != named[p].gate)
            rest = best(used | {name for chain in run if chain for name in chain[1]},
                        n_chain[2] if n_chain else None, p_chain[2] if p_chain else None)
            if rest is None:
                continue
            start = off_rail(n_chain[0] if n_chain else None, p_chain[0] if p_chain else None) if not used else 0
            cost = (rest[0][0] + 2 * d.gate_to_cont + (count - 1) * d.gate_pitch, rest[0][1] + splits,
                    rest[0][2] + start)
            if found is None or cost < found[0]:
                found = cost, (run, *rest[1])
        return found

    result = best(frozenset(), None, None)
    if result is None:
        raise LayoutError(f"devices {', '.join(sorted(named))} cannot share one row of gate columns")

    # Contacts between the runs take the nets that either neighbour brings
    runs = result[1]
    items = []
    for index, (n_chain, p_chain) in enumerate(runs):
        before = runs[index - 1] if index else (None, None)
        items.append(tuple(previous[2] if previous else (chain[0] if chain else None)
                           for previous, chain in zip(before, (n_chain, p_chain))))
        items += [Pair(n, p) for n, p in itertools.zip_longest(n_chain[1] if n_chain else (),
                                                               p_chain[1] if p_chain else ())]
    items.append(tuple(chain[2] if chain else None for chain in runs[-1]))
    return tuple(items)


def _renamed(items, first, copy):
    """A stage layout for another copy, its devices and stack middles as the candidate names them."""
    names = {base: device.name for base, device in copy.items()}
    nets = {}
    for base, device in first.items():
        for net, renamed in ((device.drain, copy[base].drain), (device.source, copy[base].source)):
            if nets.setdefault(net, renamed) != renamed:
                raise LayoutError(f"net {net} becomes both {nets[net]} and {renamed} in copy {copy[base].name}")
    return tuple(Pair(names.get(item.n), names.get(item.p)) if isinstance(item, Pair)
                 else tuple(nets.get(net, net) for net in item) for item in items)


def _compose(pieces, named):
    """Placer columns of the stage copies in a row, end contacts merged or broken apart."""
    plan = []
    previous = None
    for prefix, items in pieces:
        row = []
        gates = 0
        for item in items:
            if isinstance(item, Pair):
                n, p = (named[item.n].gate if item.n else None), (named[item.p].gate if item.p else None)
                name = f"{prefix}_g{gates}"
                row.append(Gate(name, net=n) if n == p else Gate(name, n=n, p=p))
                gates += 1
            else:
                row.append(Contact(f"{prefix}_c{gates}", n=item[0], p=item[1]))
        if plan:
            last, first = plan[-1], row[0]
            if all(getattr(last, band) in (None, getattr(first, band)) or getattr(first, band) is None
                   for band in ("n", "p")):
                plan[-1] = Contact(first.name, n=first.n or last.n, p=first.p or last.p)
                row = row[1:]
            else:
                plan.append(Gate(f"{previous}_break"))
        plan += row
        previous = prefix
    return plan


def devices(plan):
    """Each gate half as (gate net, band), for the count against the schematic."""
    halves = []
    for column in plan:
        if isinstance(column, Gate):
            halves += [(column.band_net(band), band) for band in ("n", "p") if column.band_net(band)]
    return sorted(halves)


def least_sites(plan, wn=WN, wp=WP, most=60):
    """The fewest sites in which the placer places the plan, tried upward from one."""
    d = dims()
    for sites in range(1, most + 1):
        layout = db.Layout()
        layout.dbu = tech.DBU
        canvas = Canvas(layout, layout.create_cell("DETFF_X1_plan"), d)
        row = Row(canvas, d, sites, wn=nm(wn), wp=nm(wp))
        try:
            row.place(plan, align="left")
        except LayoutError as error:
            if "columns need" in str(error):
                continue
            raise
        return sites
    raise LayoutError(f"the plan does not fit in {most} sites")


def _positions(plan):
    """Each column's distance from the first in nm, at the pitches the placer spaces them."""
    d = dims()
    positions = []
    for index, column in enumerate(plan):
        if not isinstance(column, (Contact, Gate)):
            raise LayoutError(f"column {index} ({column!r}) is neither a contact nor a gate")
        if index:
            pitch = d.gate_pitch if isinstance(plan[index - 1], Gate) and isinstance(column, Gate) else d.gate_to_cont
            positions.append(positions[-1] + pitch)
        else:
            positions.append(0)
    if not positions:
        raise LayoutError("the plan has no columns")
    return positions


def _nets(column):
    """Nets of a column in both bands: a contact's diffusion, a gate's poly."""
    if isinstance(column, Gate):
        return {column.band_net("n"), column.band_net("p")} - {None}
    return {column.n, column.p} - {None}


def trunks(plan):
    """Each wired net's trunk in um, from the first to the last column on it in either band."""
    spots = list(zip(plan, _positions(plan)))
    lengths = {}
    for net in WIRED:
        places = [x for column, x in spots if net in _nets(column)]
        if places:
            lengths[net] = um(max(places) - min(places))
    missing = [net for net in WIRED if net not in lengths]
    if missing:
        raise LayoutError(f"no column of the plan is on {', '.join(missing)}")
    return lengths


def wiring(plan):
    """Wiring capacitors in fF, named as the decks' c_ parameters."""
    return {f"c_{net.lower()}": length * CAP_PER_UM for net, length in trunks(plan).items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("candidate", nargs="?", choices=sorted(detff_sizing.CANDIDATES),
                        help="a sizing candidate (default: the committed schematic)")
    args = parser.parse_args(argv)
    sizing = detff_sizing.CANDIDATES[args.candidate or detff_sizing.CHOSEN]
    d = dims()
    plan = columns(sizing)
    bands = [(sizing.wn, sizing.wp), (sizing.q_wn, sizing.q_wp), *sizing.widths.values()]
    sites = least_sites(plan, max(n for n, _ in bands), max(p for _, p in bands))
    width = um(sites * d.site)
    print(f"columns {len(plan)}, gate halves {len(devices(plan))}")
    print(f"sites {sites}, width {width:.2f} um, area {width * um(d.height):.2f} um2")

    # Trunks, then the decks' parameter lines
    lengths = trunks(plan)
    capacitors = wiring(plan)
    for net in WIRED:
        print(f"{net:<4} trunk {lengths[net]:.3f} um, {capacitors['c_' + net.lower()]:.3f} fF")
    values = [f"{name}={value:.3f}f" for name, value in capacitors.items()]
    print(".param " + " ".join(values[:7]))
    print(".param " + " ".join(values[7:]))


if __name__ == "__main__":
    main()
