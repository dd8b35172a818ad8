"""DETFF_X1 sizing study: candidate schematics through the comparison, energy and topology benches.

A candidate is the topology study's schematic at its minimum sizes with its widths set by stage,
whole stages repeated as fingers and series stacks turned round, so that every candidate keeps
the topology that the switch-level check proved. Each bench run is one ngspice process in its own folder, with the
extracted sg13g2_dfrbp_1 and INV_X1 that `signoff` would use and the wiring estimate of the
candidate's own column plan, and a pool keeps the cores busy.
"""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from cadmux import detff_study
from cadmux.detff_study import ROOT, StudyError

BASE = ROOT / "benches" / "detff_minimum.cdl"
BENCHES = ROOT / "benches"
KIT_CELL = ROOT / "build" / "kit" / "sg13g2_dfrbp_1.spice"
INVERTER = ROOT / "build" / "extracted" / "INV_X1.spice"

# Stages of the schematic, as the column plan groups them
STAGES = {
    "ctn": ("MP2", "MP3", "MN2", "MN3"),
    "lin": ("MP12", "MP13", "MN11", "MN12", "MP14", "MN13", "MN14"),
    "scn": ("MP15", "MP16", "MN15", "MN16"),
    "out": ("MP17", "MP18", "MN17", "MN18", "MP10", "MP11", "MN9", "MN10"),
    "scp": ("MP8", "MP9", "MN7", "MN8"),
    "uin": ("MP4", "MP5", "MN4", "MN5", "MN6", "MP6", "MP7"),
    "ctp": ("MP0", "MP1", "MN0", "MN1"),
    "q": ("MP19", "MN19"),
}

# Series pairs that a turned stage swaps, rail side first: the trigger gates then take CLK next
# to their output, and the output stacks take their clock or trigger device next to QB
TURNS = {
    "ctn": (("MN2", "MN3"),),
    "ctp": (("MP0", "MP1"),),
    "out": (("MN10", "MN9"), ("MP10", "MP11"), ("MP17", "MP18"), ("MN18", "MN17")),
}

PORTS = ("D", "CLK", "Q", "VDD", "VSS")

# Template limits on one finger, in um
N_LIMIT, P_LIMIT = 0.77, 0.74


@dataclass(frozen=True)
class Sizing:
    """A candidate: finger widths of the N and P bands, of the output inverter and of any stage
    that differs (`widths`, {stage: (N, P)}), stage fingers, turned stacks and dropped devices."""

    name: str
    wn: float = 0.42
    wp: float = 0.60
    q_wn: float = 0.42
    q_wp: float = 0.74
    widths: dict = field(default_factory=dict)
    fingers: dict = field(default_factory=dict)
    turned: tuple = ()
    dropped: tuple = ()

    def __hash__(self):
        return hash(self.name)


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str

    @property
    def band(self):
        return "p" if "pmos" in self.model else "n"


def read_devices(text):
    """The devices of the DETFF_X1 subcircuit, in order; anything else in it raises."""
    devices = []
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].upper()
        if keyword == ".SUBCKT":
            if fields[1:] != ["DETFF_X1", *PORTS]:
                raise StudyError(f"line {number}: expected .SUBCKT DETFF_X1 {' '.join(PORTS)}")
            inside = True
        elif keyword == ".ENDS":
            inside = False
        elif inside and keyword.startswith("M") and len(fields) >= 6:
            devices.append(Device(fields[0], *fields[1:6]))
        else:
            raise StudyError(f"line {number}: cannot read '{line.strip()}'")
    if not devices:
        raise StudyError("no DETFF_X1 devices found")
    return devices


def inner_nets(devices):
    """Nets that are neither ports nor gates: the middles of series stacks."""
    gates = {device.gate for device in devices}
    nets = {net for device in devices for net in (device.drain, device.source)}
    return nets - gates - set(PORTS)


def candidate(sizing, text=None):
    """The candidate's schematic as CDL text."""
    devices = read_devices(BASE.read_text() if text is None else text)
    named = {device.name: device for device in devices}
    stage_of = {name: stage for stage, names in STAGES.items() for name in names}
    for device in devices:
        if device.name not in stage_of:
            raise StudyError(f"device {device.name} belongs to no stage")
    for stage in [*sizing.widths, *sizing.fingers, *sizing.turned]:
        if stage not in STAGES:
            raise StudyError(f"{sizing.name}: no stage {stage}")
    for stage in sizing.turned:
        if stage not in TURNS:
            raise StudyError(f"{sizing.name}: stage {stage} has no stack to turn")
        missing = sorted({name for pair in TURNS[stage] for name in pair} - set(named))
        if missing:
            raise StudyError(f"{sizing.name}: no device {missing[0]} to turn")
    for stage, count in sizing.fingers.items():
        if count < 1:
            raise StudyError(f"{sizing.name}: stage {stage} needs at least one finger, not {count}")
    bands = {stage: (sizing.wn, sizing.wp) for stage in STAGES} | {"q": (sizing.q_wn, sizing.q_wp)} | sizing.widths
    for width, limit, what in [(n, N_LIMIT, "N") for n, _ in bands.values()] + \
                              [(p, P_LIMIT, "P") for _, p in bands.values()]:
        if not 0.15 <= width <= limit:
            raise StudyError(f"{sizing.name}: a {what} finger of {width} um is outside 0.15 to {limit} um")

    # Turned stacks swap their drain and source pairs
    for stage in sizing.turned:
        for rail_side, output_side in TURNS[stage]:
            first, second = named[rail_side], named[output_side]
            (first.drain, first.source), (second.drain, second.source) = \
                (second.drain, second.source), (first.drain, first.source)

    # Dropped devices leave their two nets joined, the stack middle taking the other's name
    middles = inner_nets(devices)
    for name in sizing.dropped:
        device = named.pop(name, None)
        if device is None:
            raise StudyError(f"{sizing.name}: no device {name} to drop")
        devices.remove(device)
        keep, lose = (device.source, device.drain) if device.drain in middles else (device.drain, device.source)
        if lose not in middles:
            raise StudyError(f"{sizing.name}: {name} is not in a series stack")
        for other in devices:
            other.drain = keep if other.drain == lose else other.drain
            other.source = keep if other.source == lose else other.source

    # Widths, then each extra finger as a copy of its stage with its own stack middles
    middles = inner_nets(devices)
    lines = [f"* DETFF_X1 sizing candidate {sizing.name}, written by python -m cadmux.detff_sizing",
             f".SUBCKT DETFF_X1 {' '.join(PORTS)}"]
    for device in devices:
        width = bands[stage_of[device.name]][device.band == "p"]
        for copy in range(1, sizing.fingers.get(stage_of[device.name], 1) + 1):
            suffix = "" if copy == 1 else f"_{copy}"
            drain, source = (net + suffix if net in middles else net for net in (device.drain, device.source))
            lines.append(f"{device.name}{suffix} {drain} {device.gate} {source} {device.bulk} {device.model} "
                         f"m=1 w={round(width * 1000)}n l=130n ng=1")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def total_width(text):
    """Total device width in um and the finger count of a CDL text."""
    widths = [float(match) for match in re.findall(r"(?m)^M\S+ .* w=(\d+)n", text)]
    return sum(widths) / 1000, len(widths)


# Bench runs: (bench, deck, corner, settings)
RUNS = (
    ("compare", "detff_vs_dfrbp.sp", "tt", {}),
    ("compare", "detff_vs_dfrbp.sp", "ss", {}),
    ("energy", "detff_energy.sp", "tt", {}),
    ("topology", "detff_topology.sp", "tt", {}),
    ("topology", "detff_topology.sp", "ss", {}),
    ("topology_0v6", "detff_topology.sp", "tt", {"vdd": 0.6, "half": "12n"}),
)

# Topology rows and their limits at 1.2 V (tt, ss) and at 0.6 V, as signoff/cadmux.toml has them
LIMITS = {"wrong": (0, 0), "overlap_ps": (0, 0), "crowbar_fc": (5, 5), "idd_ua": (1, 1), "gap_ps": (200, 1500),
          "dip_pct": (25, 25), "keeper_ps": (250, 1000), "tcq_rise_ps": (500, 4000), "tcq_fall_ps": (500, 4000)}


def wiring(sizing):
    """Wiring capacitors of the candidate's column plan, as the decks' c_ parameters."""
    from cadmux.cells import detff
    return {name: f"{value:.4g}f" for name, value in detff.wiring(detff.columns(sizing)).items()}


def cells_text(sizing):
    for path in (KIT_CELL, INVERTER):
        if not path.is_file():
            raise StudyError(f"{path} is missing; make kit-extract and make extract CELLS=INV_X1 write it")
    return "\n".join([detff_study.spice_cell(candidate(sizing)), KIT_CELL.read_text(), INVERTER.read_text()])


def run_one(job):
    sizing, bench, deck, corner, settings, folder = job
    params = wiring(sizing) | settings
    values = detff_study.simulate((BENCHES / deck).read_text(), cells_text(sizing), corner, folder, params)
    return sizing.name, bench, corner, values


def study(sizings, out, jobs=None):
    """Every bench run of every candidate; {candidate: {(bench, corner): figures}}."""
    work = [(sizing, bench, deck, corner, settings, out / sizing.name / f"{bench}_{corner}")
            for sizing in sizings for bench, deck, corner, settings in RUNS]
    results = {sizing.name: {} for sizing in sizings}
    with ProcessPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        for name, bench, corner, values in pool.map(run_one, work):
            results[name][(bench, corner)] = values
            print(f"{name} {bench} {corner}: done", flush=True)
    return results


def failures(figures):
    """Topology rows that a candidate's figures miss, as 'row/where' names."""
    def figure(key, row):
        value = figures.get(key, {}).get(row)
        if value is None:
            raise StudyError(f"no {row} figure from the {key[0]} run at {key[1]}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{row} from the {key[0]} run at {key[1]} is {value!r}, not a number")
        return value

    missed = []
    for where, key, column in (("tt", ("topology", "tt"), 0), ("ss", ("topology", "ss"), 0),
                               ("0v6", ("topology_0v6", "tt"), 1)):
        for row, limits in LIMITS.items():
            if figure(key, row) > limits[column]:
                missed.append(f"{row}/{where}")
    for corner in ("tt", "ss"):
        if any([figure(("compare", corner), name) for name in ("det_wrong", "dff_wrong")]):
            missed.append(f"compare_wrong/{corner}")
    if any([figure(("energy", "tt"), name) for name in ("det_wrong_bits", "dff_wrong_bits")]):
        missed.append("wrong_bits/tt")
    return missed


# Width sets of the candidates, {stage: (N, P)}: the stages off the clock-to-Q path at 0.42 um
# (LEAN), their P at 0.30 um (LEANER), the input stages wholly at 0.30 um (LEANEST), and the
# widest single fingers on the path (WIDE)
LEAN = {"uin": (0.42, 0.42), "lin": (0.42, 0.42), "scp": (0.42, 0.42), "scn": (0.42, 0.42)}
LEANER = {"uin": (0.42, 0.30), "lin": (0.42, 0.30), "scp": (0.42, 0.42), "scn": (0.42, 0.42)}
LEANEST = {"uin": (0.30, 0.30), "lin": (0.30, 0.30), "scp": (0.42, 0.42), "scn": (0.42, 0.42)}
SC30 = {"scp": (0.30, 0.42), "scn": (0.30, 0.42)}
WIDE = {"out": (0.77, 0.74), "ctn": (0.77, 0.60), "ctp": (0.77, 0.74)}
TURNED = ("ctn", "ctp", "out")
MN9_MP18 = ("MN9", "MP18")

CANDIDATES = {sizing.name: sizing for sizing in (
    Sizing("minimum"),
    Sizing("turned", turned=TURNED),
    Sizing("no_mn9_mp18", dropped=MN9_MP18),
    Sizing("triggers2", turned=TURNED, fingers={"ctn": 2, "ctp": 2}),
    Sizing("out2", turned=TURNED, fingers={"out": 2}),
    Sizing("triggers2_out2", turned=TURNED, fingers={"ctn": 2, "ctp": 2, "out": 2}),
    Sizing("q_n77", turned=TURNED, q_wn=0.77),
    Sizing("q2", turned=TURNED, fingers={"q": 2}),
    Sizing("wide_triggers", turned=TURNED, widths={"ctn": (0.77, 0.60), "ctp": (0.77, 0.74)}),
    Sizing("wide_triggers_q", turned=TURNED, q_wn=0.77, widths={"ctn": (0.77, 0.60), "ctp": (0.77, 0.74)}),
    Sizing("ctp2_ctn_q", turned=TURNED, q_wn=0.77, fingers={"ctp": 2}, widths={"ctn": (0.77, 0.60)}),
    Sizing("wide_out_q", turned=TURNED, q_wn=0.77, widths={"out": (0.77, 0.74)}),
    Sizing("wide_n_q", turned=TURNED, wn=0.77, q_wn=0.77),
    Sizing("turned_no_mn9_mp18", turned=TURNED, dropped=MN9_MP18),
    Sizing("wide_out", turned=TURNED, widths={"out": (0.77, 0.74)}),
    Sizing("wide_out_n", turned=TURNED, widths={"out": (0.77, 0.60)}),
    Sizing("wide_out_triggers", turned=TURNED, widths=WIDE),
    Sizing("lean", turned=TURNED, widths=LEAN),
    Sizing("lean_wide_out", turned=TURNED, widths=LEAN | {"out": (0.77, 0.74)}),
    Sizing("lean_wide_all", turned=TURNED, widths=LEAN | WIDE),
    Sizing("lean_ctp2", turned=TURNED, fingers={"ctp": 2},
           widths=LEAN | {"out": (0.77, 0.74), "ctn": (0.77, 0.60)}),
    Sizing("lean_wide_all_q", turned=TURNED, q_wn=0.77, widths=LEAN | WIDE),
    Sizing("lean_wide_triggers", turned=TURNED, widths=LEAN | {"ctn": (0.77, 0.60), "ctp": (0.77, 0.74)}),
    Sizing("lean_wide_all_no_mn9_mp18", turned=TURNED, dropped=MN9_MP18, widths=LEAN | WIDE),
    Sizing("leaner_wide_all", turned=TURNED,
           widths={"uin": (0.42, 0.30), "lin": (0.42, 0.30), "scp": (0.42, 0.30), "scn": (0.42, 0.30)} | WIDE),
    Sizing("lean_wide_all_out_p60", turned=TURNED, widths=LEAN | WIDE | {"out": (0.77, 0.60)}),
    Sizing("lean_wide_all_ctn_p74", turned=TURNED, widths=LEAN | WIDE | {"ctn": (0.77, 0.74)}),
    Sizing("leaner_in", turned=TURNED, widths=LEANER | WIDE),
    Sizing("leaner_in_ctp2", turned=TURNED, fingers={"ctp": 2}, widths=LEANER | WIDE | {"ctp": (0.42, 0.74)}),
    Sizing("leaner_in_no_mn9_mp18", turned=TURNED, dropped=MN9_MP18, widths=LEANER | WIDE),
    Sizing("leanest", turned=TURNED, widths=LEANEST | WIDE),
    Sizing("leaner_in_q55", turned=TURNED, q_wn=0.55, widths=LEANER | WIDE),
    Sizing("leanest_q55", turned=TURNED, q_wn=0.55, widths=LEANEST | WIDE),
    Sizing("leaner_in_ctn_p74", turned=TURNED, widths=LEANER | WIDE | {"ctn": (0.77, 0.74)}),
    Sizing("leanest_q65", turned=TURNED, q_wn=0.65, widths=LEANEST | WIDE),
    Sizing("leanest_sc30_q55", turned=TURNED, q_wn=0.55, widths=LEANEST | SC30 | WIDE),
    Sizing("leanest_q55_no_mn9_mp18", turned=TURNED, q_wn=0.55, dropped=MN9_MP18, widths=LEANEST | WIDE),
    Sizing("leanest_sc30_q55_trig2", turned=TURNED, q_wn=0.55, fingers={"ctn": 2, "ctp": 2},
           widths=LEANEST | SC30 | WIDE | {"ctn": (0.42, 0.42), "ctp": (0.42, 0.60)}),
    Sizing("leanest_sc30_q55_trig2w", turned=TURNED, q_wn=0.55, fingers={"ctn": 2, "ctp": 2},
           widths=LEANEST | SC30 | WIDE | {"ctn": (0.55, 0.42), "ctp": (0.55, 0.60)}),
)}


# The sizing that cells/DETFF_X1.cdl holds
CHOSEN = "leanest_sc30_q55"


def describe(sizing):
    """The candidate in a few words, as the document's table gives it."""
    parts = [f"N {sizing.wn:.2f}, P {sizing.wp:.2f}"]
    if sizing.turned:
        parts.append("turned " + " ".join(sizing.turned))
    bands = {"q": (sizing.q_wn, sizing.q_wp)} | sizing.widths
    for stage, (wn, wp) in bands.items():
        if stage != "q" or (wn, wp) != (0.42, 0.74):
            parts.append(f"{stage} N {wn:.2f} P {wp:.2f}")
    for stage, count in sizing.fingers.items():
        parts.append(f"{stage} x{count}")
    if sizing.dropped:
        parts.append("without " + " ".join(sizing.dropped))
    return "; ".join(parts)


def table(sizings, results):
    """The candidates as the rows of an RST list-table."""
    from cadmux.cells import detff
    lines = []
    for sizing in sizings:
        figures = results[sizing.name]
        width, count = total_width(candidate(sizing))
        sites = detff.least_sites(detff.columns(sizing))
        compare = [figures[("compare", corner)] for corner in ("tt", "ss")]
        topology = [figures[key] for key in (("topology", "tt"), ("topology", "ss"), ("topology_0v6", "tt"))]
        missed = failures(figures)
        cells = [sizing.name, describe(sizing), f"{width:.1f} / {count}", str(sites),
                 " / ".join(f"{values['det_slowest_ps']:.0f}" for values in compare),
                 " / ".join(f"{values['tcq_ratio']:.3f}" for values in compare),
                 f"{figures[('energy', 'tt')]['energy_ratio']:.3f}",
                 " / ".join(f"{values['crowbar_fc']:.2f}" for values in topology),
                 " / ".join(f"{values['dip_pct']:.1f}" for values in topology),
                 " / ".join(f"{values['keeper_ps']:.0f}" for values in topology),
                 "all met" if not missed else ", ".join(missed)]
        lines.append("   * - " + "\n     - ".join(cells))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DETFF_X1 sizing study")
    parser.add_argument("names", nargs="*", help="candidates (default: every candidate)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "0")) or None)
    parser.add_argument("--rst", action="store_true", help="print the candidates as list-table rows")
    args = parser.parse_args(argv)
    try:
        unknown = sorted(set(args.names) - set(CANDIDATES))
        if unknown:
            raise StudyError(f"no candidate {', '.join(unknown)}")
        sizings = [CANDIDATES[name] for name in args.names or CANDIDATES]
        results = study(sizings, args.out, args.jobs)
    except (StudyError, OSError) as error:
        print(f"detff_sizing: {error}", file=sys.stderr)
        return 2
    for sizing in sizings:
        figures = results[sizing.name]
        width, count = total_width(candidate(sizing))
        row = [f"{sizing.name}: {width:.1f} um in {count} fingers"]
        for corner in ("tt", "ss"):
            compare = figures[("compare", corner)]
            row.append(f"{corner} slowest {compare['det_slowest_ps']:.0f} ps ratio {compare['tcq_ratio']:.3f}")
        row.append(f"energy_ratio {figures[('energy', 'tt')]['energy_ratio']:.3f}")
        for key in (("topology", "tt"), ("topology", "ss"), ("topology_0v6", "tt")):
            topology = figures[key]
            row.append(f"{key[0]} {key[1]} crowbar {topology['crowbar_fc']:.2f} fC dip {topology['dip_pct']:.1f} % "
                       f"keeper {topology['keeper_ps']:.0f} ps gap {topology['gap_ps']:.0f} ps")
        missed = failures(figures)
        row.append("every row met" if not missed else "misses " + ", ".join(missed))
        print("\n  ".join(row))
    if args.rst:
        print(table(sizings, results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
