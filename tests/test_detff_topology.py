"""doc/detff_topology.rst against the schematic and the switch-level check."""

import re

from cadmux import tech
from cadmux.checks.switch import check, read_netlist

DOC = tech.ROOT / "doc" / "detff_topology.rst"
CELL = tech.ROOT / "cells" / "DETFF_X1.cdl"


def table(section):
    """Rows of the first list-table under a section title, each a list of cell texts."""
    text = DOC.read_text()
    start = text.index(f"\n{section}\n")
    body = text[text.index(".. list-table::", start):]
    rows = []
    for line in body.splitlines()[1:]:
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - "):
            rows[-1].append(line[7:].strip())
        elif line.startswith("       ") and rows:
            rows[-1][-1] += " " + line.strip()
        elif line.strip() and not line.startswith("   :"):
            break
    return rows


def devices():
    return {device.name: device for device in read_netlist(CELL).devices}


def test_netlist_table_lists_every_device_once_with_its_gate():
    found = devices()
    listed = []
    for stage, output, *stacks in table("Netlist")[1:]:
        for stack in stacks:
            for name, gate in re.findall(r"(M[NP]\d+) \((\w+)\)", stack):
                assert found[name].gate == gate, name
                listed.append(name)
            ends = re.findall(r"(M[NP]\d+) \(\w+\)(?:,|$)", stack)
            assert all(output in (found[name].drain, found[name].source) for name in ends), stage
    assert sorted(listed) == sorted(found)


def test_driver_table_is_the_reachable_states():
    rows = table("Node drivers")
    clocks, inputs, nodes = rows[0][1:], rows[1][1:], rows[2:]
    columns = []
    for column, (clock, pair) in enumerate(zip(clocks, inputs)):
        d, q = pair.split(", ")
        values = {"CLK": clock, "D": d}
        for net, *entries in nodes:
            values[net] = entries[column].split()[0]
        assert values["Q"] == q
        columns.append(values)

    reachable = []
    for state in check(CELL).reachable:
        values = dict(pair.split("=") for pair in state.replace("|", " ").split())
        values["Q"] = str(1 - int(values["QB"]))
        reachable.append(values)
    shown = [{net: values[net] for net in reachable[0]} for values in columns]
    assert sorted(map(sorted, (value.items() for value in shown))) == \
           sorted(map(sorted, (value.items() for value in reachable)))


def test_drivers_reach_their_node_from_the_right_rail():
    found = devices()
    for net, *entries in table("Node drivers")[2:]:
        for entry in entries:
            value, drivers = entry.split(" ", 1)
            for stack in drivers.split(", "):
                names = stack.split("-")
                kinds = {found[name].kind for name in names}
                assert kinds == {"P" if value == "1" else "N"}, (net, entry)
                assert net in (found[names[-1]].drain, found[names[-1]].source), (net, entry)
