"""DETFF_X1 topology study: minimum CLK pulse widths, the ideal-handover comparison and crossed enables.

Each run is one ngspice process on the hand-written schematic, in a folder of its own, with the
kit's .spiceinit copied beside the deck and the corner's section of the kit's MOS library. The
pulse search bisects the width of one short CLK phase to a 1 ps step, with a fixed count of
runs. The handover comparison runs the topology bench on the schematic and on copies whose output
stages are switched ideally at the CLK edge. The last study runs it on a variant whose output
stages take the other trigger as their enable.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "DETFF_X1.cdl"
TOPOLOGY = ROOT / "benches" / "detff_topology.sp"
PULSE = ROOT / "benches" / "detff_pulse.sp"
CROSSED = ROOT / "benches" / "detff_crossed_enables.cdl"
LIMITS = ROOT / "signoff" / "cadmux.limits.toml"

# Pulse search in ps: its floor lies just above the deck's 20 ps ramp, and it stops at 1 ps
NARROWEST, WIDEST, STEP = 25, 1000, 1
SHORTER = 0.7

# Handover comparison bound
HANDOVER_BOUND = 0.05

# Topology bench figures, as its [[spec]] rows name them
FIGURES = ("wrong", "overlap_ps", "crowbar_fc", "idd_ua", "gap_ps", "dip_pct", "keeper_ps", "tcq_rise_ps",
           "tcq_fall_ps")


class StudyError(Exception):
    pass


def corners():
    """The specification's corners as {name: (process, vdd, temp)}."""
    with open(LIMITS, "rb") as file:
        limits = tomllib.load(file)
    return {corner["name"]: (corner["process"], corner["vdd"], corner["temp"]) for corner in limits["corner"]}


def spice_cell(cdl):
    """The schematic as ngspice reads it: the kit's MOS models are subcircuits."""
    return re.sub(r"(?mi)^M", "XM", cdl)


def figures(log):
    """Every `name = value` line of an ngspice log. An error or a failed measure raises."""
    if bad := re.findall(r"(?mi)^.*\b(?:error|failed)\b.*$", log):
        raise StudyError(f"ngspice reported: {bad[0].strip()}")
    values = {}
    for name, text in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log):
        try:
            values[name] = float(text)
        except ValueError:
            raise StudyError(f"{name} = {text} is not a number") from None
        if not math.isfinite(values[name]):
            raise StudyError(f"{name} is {text}")
    return values


def simulate(deck, cell, corner, folder, params=None):
    """Run `deck` on `cell` (SPICE text) at a corner, in `folder`, and return its figures.

    The corner's VDD and any `params` are set after the deck's own .param lines, as the
    sign-off run does, so the deck's defaults never win.
    """
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / ".spiceinit").is_file():
        raise StudyError(f"no ngspice set-up for ihp-sg13g2 under {pdk_root}")
    process, vdd, temp = corners()[corner]

    title, body = deck.split("\n", 1)
    body, ends = re.subn(r"(?mi)^\.end\s*\Z", "", body)
    if ends != 1:
        raise StudyError("the deck does not close with .end, so settings after it would be lost")
    settings = {"vdd": vdd} | (params or {})
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.sp").write_text(cell)
    lines = [title,
             f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_{process}",
             f".temp {temp}",
             ".include cell.sp",
             body.rstrip(),
             *(f".param {name}={value}" for name, value in settings.items()),
             ".end", ""]
    (folder / "run.sp").write_text("\n".join(lines))
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as file:
        file.write("\nset num_threads=1\n")

    env = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode:
        raise StudyError(f"ngspice exited with code {done.returncode} in {folder}")
    return figures(log)


# Minimum pulse width

def bisect(stores, narrowest=NARROWEST, widest=WIDEST, step=STEP):
    """The narrowest width in ps, on the `step` grid, for which stores(width) holds.

    stores must fail at `narrowest` and hold at `widest`; the search takes a fixed number of runs
    and then checks neither end again.
    """
    if stores(narrowest):
        raise StudyError(f"a {narrowest} ps pulse already stores; the search has no failing end")
    if not stores(widest):
        raise StudyError(f"a {widest} ps pulse does not store; the search has no passing end")
    low, high = narrowest, widest
    for _ in range(math.ceil(math.log2((widest - narrowest) / step))):
        if high - low <= step:
            break
        middle = low + (high - low) // (2 * step) * step
        if stores(middle):
            high = middle
        else:
            low = middle
    if high - low > step:
        raise StudyError(f"the search ended between {low:g} and {high:g} ps, not within {step:g} ps")
    return high


def pulse_runner(corner, high, folder):
    """stores(width): whether Q keeps D after one short phase of `width` ps."""
    deck = PULSE.read_text()
    cell = spice_cell(CELL.read_text())
    vdd = corners()[corner][1]

    def stores(width):
        name = f"{corner}_{'high' if high else 'low'}_{width:g}ps"
        values = simulate(deck, cell, corner, folder / name, {"high": int(high), "width": f"{width:g}p"})
        if "q_end" not in values:
            raise StudyError(f"q_end was not printed in {folder / name}")
        return values["q_end"] > vdd / 2

    return stores


def pulse(corner, folder):
    """Narrowest high and low CLK phase at a corner, each with its run 30 % shorter."""
    results = {}
    for high in (True, False):
        stores = pulse_runner(corner, high, folder)
        width = bisect(stores)
        shorter = round(SHORTER * width)
        results["high" if high else "low"] = (width, shorter, stores(shorter))
    return results


# Ideal handover

RAILS = ("VDD", "VSS")


@dataclass(frozen=True)
class Stack:
    """One output stack of two devices between QB and a rail, as line indices of the schematic."""
    data: int
    enable: int
    rail: str
    at_rail: int


def stage_devices(lines):
    """Output stacks of the schematic, {"upper": [Stack, Stack], "lower": [...]}.

    An output stack is two devices in series between QB and a rail, joined by a middle net that
    no other device's drain or source touches. Its data device is gated by SCP in the upper stage
    and by SCN in the lower, and either device may sit at the rail. Each stage must have one
    stack to each rail.
    """
    devices = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].upper().startswith("XM"):
            if len(fields) < 5:
                raise StudyError(f"{fields[0]} has {len(fields) - 1} terminals, not 4")
            devices[index] = fields

    stages = {"upper": [], "lower": []}
    for stage, data_gate in (("upper", "SCP"), ("lower", "SCN")):
        for index, fields in devices.items():
            drain, gate, source = fields[1:4]
            ends = [net for net in (drain, source) if net == "QB" or net in RAILS]
            if gate != data_gate or len(ends) != 1:
                continue
            middle = source if drain == ends[0] else drain
            stacked = [other for other, other_fields in devices.items()
                       if other != index and middle in (other_fields[1], other_fields[3])]
            if len(stacked) != 1:
                raise StudyError(f"{fields[0]}: {len(stacked)} devices share its stack net {middle}")
            other_fields = devices[stacked[0]]
            far = other_fields[3] if other_fields[1] == middle else other_fields[1]

            # A device on a rail whose partner does not reach QB is a keeper, not an output stack
            if ends[0] == "QB" and far in RAILS:
                stages[stage].append(Stack(index, stacked[0], far, stacked[0]))
            elif ends[0] in RAILS and far == "QB":
                stages[stage].append(Stack(index, stacked[0], ends[0], index))

        if len(stages[stage]) != 2:
            raise StudyError(f"the {stage} output stage has {len(stages[stage])} stacks, not 2")
        rails = sorted(stack.rail for stack in stages[stage])
        if rails != sorted(RAILS):
            raise StudyError(f"the {stage} output stage has stacks to {' and '.join(rails)}, not one to each rail")
    return stages


def ideal_handover(cell, vdd, enables=False):
    """A copy of the cell whose trigger-enabled output stacks reach their rail through ideal switches.

    The upper stage's N stack (enabled by a trigger, not by CLK) is fed only while CLK is below
    VDD/2 and the lower stage's P stack only while it is above, so a stack that a late trigger
    would leave on lets go exactly at the edge. The switch feeds the device at the stack's rail
    end, whether that is the data device or the enable. The stacks gated by CLK itself, and every
    drain on QB, are left as they are. With enables=True the triggers on those stacks are replaced
    by an ideal inverse of CLK, so the stage that starts driving turns on at the edge too.
    """
    lines = cell.splitlines()
    switched = []
    for stage, stacks in stage_devices(lines).items():
        for stack in stacks:
            if lines[stack.enable].split()[2] == "CLK":
                continue
            rail = f"{stack.rail}_{stage.upper()}"
            fields = lines[stack.at_rail].split()
            fields[1:4:2] = [rail if net == stack.rail else net for net in fields[1:4:2]]
            lines[stack.at_rail] = " ".join(fields)
            if enables:
                fields = lines[stack.enable].split()
                fields[2] = "CLKB_IDEAL"
                lines[stack.enable] = " ".join(fields)
            control = "VSS CLK sw_clk_low" if stage == "upper" else "CLK VSS sw_clk_high"
            switched.append(f"S{rail} {rail} {stack.rail} {control}")
    if len(switched) != 2:
        raise StudyError(f"{len(switched)} output stacks are enabled by a trigger, not 2")
    end = next(index for index, line in enumerate(lines) if line.strip().upper() == ".ENDS")
    added = ["* Ideal handover",
             f".model sw_clk_low sw vt={-vdd / 2} vh=0 ron=1 roff=1e12",
             f".model sw_clk_high sw vt={vdd / 2} vh=0 ron=1 roff=1e12",
             *switched]
    if enables:
        added.append(f"BCLKB CLKB_IDEAL VSS V = {vdd} - v(CLK, VSS)")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def handover(corner, folder, schematic=CELL):
    """Clock-to-Q of every judged edge, on the schematic and on the two ideal copies."""
    deck = TOPOLOGY.read_text()
    cell = spice_cell(schematic.read_text())
    vdd = corners()[corner][1]
    runs = {"schematic": cell,
            "ideal": ideal_handover(cell, vdd),
            "ideal_enables": ideal_handover(cell, vdd, enables=True)}
    results = {}
    for name, text in runs.items():
        values = simulate(deck, text, corner, folder / f"{corner}_{name}")
        if values.get("wrong") != 0:
            raise StudyError(f"{name}: Q is wrong at {values.get('wrong')} edges")
        results[name] = {key: value for key, value in values.items() if re.fullmatch(r"tcq\d+", key)}
        if not results[name]:
            raise StudyError(f"{name}: no clock-to-Q was printed")
    return results


# Crossed enables

def crossed_deck():
    """The topology bench judged with the crossed enables of the variant netlist."""
    deck = TOPOLOGY.read_text()
    swaps = {"v(x1.scp) > vdd/2 && v(x1.ctp)": "v(x1.scp) > vdd/2 && v(x1.ctn)",
             "(v(x1.ctn) < vdd/2": "(v(x1.ctp) < vdd/2",
             "v(x1.scp) > 0.25*vdd && v(x1.ctp)": "v(x1.scp) > 0.25*vdd && v(x1.ctn)",
             "(v(x1.ctn) < 0.75*vdd": "(v(x1.ctp) < 0.75*vdd"}
    for old, new in swaps.items():
        if deck.count(old) != 1:
            raise StudyError(f"the topology bench has {deck.count(old)} stage conditions '{old}', not 1")
        deck = deck.replace(old, new)
    return deck


def crossed(corner, folder):
    """The topology bench's figures for the cell and for the variant with crossed enables."""
    return {"cell": simulate(TOPOLOGY.read_text(), spice_cell(CELL.read_text()), corner, folder / f"{corner}_cell"),
            "crossed": simulate(crossed_deck(), spice_cell(CROSSED.read_text()), corner, folder / f"{corner}_crossed")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="DETFF_X1 topology study runs")
    parser.add_argument("study", choices=("pulse", "handover", "crossed"))
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--cell", type=Path, default=CELL, help="schematic for the handover study")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study")
    args = parser.parse_args(argv)
    try:
        names = args.corner or list(corners())
        unknown = sorted(set(names) - set(corners()))
        if unknown:
            raise StudyError(f"no corner {', '.join(unknown)}")
        failed = False
        for corner in names:
            if args.study == "pulse":
                for phase, (width, shorter, kept) in pulse(corner, args.out / "pulse").items():
                    print(f"{corner} {phase}: narrowest {width} ps; {shorter} ps {'stores' if kept else 'fails'}")
                    failed |= kept
            elif args.study == "crossed":
                for name, values in crossed(corner, args.out / "crossed").items():
                    print(f"{corner} {name}: " + ", ".join(f"{figure} {values[figure]:.4g}" for figure in FIGURES))
            else:
                results = handover(corner, args.out / "handover" / args.cell.stem, args.cell)
                for edge, real in results["schematic"].items():
                    ideal, both = results["ideal"][edge], results["ideal_enables"][edge]
                    ratio = real / ideal - 1
                    print(f"{corner} {edge}: {real * 1e12:.1f} ps, ideal switches {ideal * 1e12:.1f} ps "
                          f"({ratio:+.1%}), ideal enables too {both * 1e12:.1f} ps ({real / both - 1:+.1%})")
                    failed |= abs(ratio) > HANDOVER_BOUND
    except (StudyError, OSError) as error:
        print(f"detff_study: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
