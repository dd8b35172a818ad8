"""DETFF_X1 column plan: the schematic's devices, and the width by hand."""

from collections import Counter

import pytest

from cadmux import tech
from cadmux.cells import detff
from cadmux.cells.draw import LayoutError, dims
from cadmux.cells.placer import Contact, Gate
from cadmux.checks.switch import read_netlist

# Uncontacted diffusion between two gates of a series stack
JUNCTION = "~"


def plan_devices(plan):
    """(band, gate, source and drain) of every gate half, the uncontacted junctions unnamed."""
    devices = Counter()
    for band in ("n", "p"):
        for index, column in enumerate(plan):
            if not isinstance(column, Gate) or column.band_net(band) is None:
                continue
            ends = []
            for neighbour in (plan[index - 1], plan[index + 1]):
                ends.append(getattr(neighbour, band) if isinstance(neighbour, Contact) else JUNCTION)
            devices[(band, column.band_net(band), frozenset(ends))] += 1
    return devices


def test_plan_holds_every_device_of_the_schematic():
    plan = detff.columns()
    named = {getattr(column, band) for column in plan if isinstance(column, Contact) for band in ("n", "p")}
    netlist = read_netlist(tech.ROOT / "cells" / "DETFF_X1.cdl")
    schematic = Counter()
    for device in netlist.devices:
        ends = frozenset(net if net in named else JUNCTION for net in (device.drain, device.source))
        schematic[(device.kind.lower(), device.gate, ends)] += 1
    assert sum(schematic.values()) == 40
    assert plan_devices(plan) == schematic


def test_width_by_hand():
    """Gate to gate 310 nm, gate to contact 255 nm, 330 nm of margin each side, 480 nm sites."""
    plan = detff.columns()
    d = dims()
    pairs = list(zip(plan, plan[1:]))
    gate_pairs = sum(isinstance(left, Gate) and isinstance(right, Gate) for left, right in pairs)
    assert (gate_pairs, len(pairs) - gate_pairs) == (4, 36)
    assert (d.gate_pitch, d.gate_to_cont, d.edge_x + d.cont_end, d.site) == (310, 255, 330, 480)
    length = 4 * 310 + 36 * 255 + 2 * 330
    assert length == 11080
    assert detff.least_sites(plan) == 24 == -(-length // 480)


def test_least_sites_refuses_a_plan_that_never_fits():
    with pytest.raises(LayoutError, match="does not fit in 10 sites"):
        detff.least_sites(detff.columns(), most=10)
