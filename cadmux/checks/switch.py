"""Switch-level floating-node and contention check of one flat subcircuit.

Every transistor is a switch set by the value (0, 1 or X) of its gate, and the nets joined by
conducting channels form groups, which the rails and the inputs drive. The reachable states are
found from every driven stable state by toggling one input at a time and settling in unit-delay
steps. Groups that float or are pulled both ways are reported in the reachable states, and fights
and driven nets that lose their drive for a while (gaps) in the steps of each settle.
"""

import argparse
import itertools
import re
import sys
import tomllib
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

X = "X"
KINDS = ("floating", "contention", "gap", "undecided")
ACCEPT_KEYS = ("cell", "net", "edge", "reason", "bound")


class SwitchError(Exception):
    pass


def _order(name):
    # Natural order without case (r2 before r10), then by spelling
    parts = re.split(r"(\d+)", name.casefold())
    return ([int(part) if k % 2 else part for k, part in enumerate(parts)], name)


# Netlist

@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list
    directions: dict
    pininfo: bool
    devices: list


class _Nets:
    """Net names compared without case, as in SPICE, and joined by resistors."""

    def __init__(self):
        self.spelling = {}
        self.parent = {}

    def add(self, name):
        key = name.upper()
        self.spelling.setdefault(key, name)
        self.parent.setdefault(key, key)
        return key

    def root(self, key):
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, a, b):
        self.parent[self.root(self.add(a))] = self.root(self.add(b))


def _logical_lines(text, path):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            if re.match(r"\*\.PININFO\b", line, re.IGNORECASE):
                lines.append([number, line])
            continue
        if line.startswith("+"):
            if not lines:
                raise SwitchError(f"{path}:{number}: continuation line with no line before it")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([number, line])
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def _transistor(words, path, number):
    # Name, drain, gate, source, bulk and model come before the first key=value parameter
    head = list(itertools.takewhile(lambda word: "=" not in word, words))
    name = words[0]
    if len(head) != 6:
        raise SwitchError(f"{path}:{number}: {name} has {len(head) - 2} terminals before its model; "
                          f"a transistor needs drain, gate, source and bulk")
    if len(head) != len(words) and any("=" not in word for word in words[len(head):]):
        raise SwitchError(f"{path}:{number}: {name} has a parameter that is not key=value")
    model = head[5].lower()
    kinds = [kind for kind, mark in (("N", "nmos"), ("P", "pmos")) if mark in model]
    if len(kinds) != 1:
        raise SwitchError(f"{path}:{number}: {name} has model {head[5]}, which is neither an nmos nor a pmos")
    return name, kinds[0], head[1:5]


def read_netlist(path, cell=None):
    """The transistors of subcircuit CELL (the only one when CELL is None) of a SPICE or CDL file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SwitchError(f"{path}: can't be read ({getattr(error, 'strerror', None) or error})") from error
    lines = _logical_lines(text, path)

    # Subcircuit
    starts = [(index, number, line.split()) for index, (number, line) in enumerate(lines)
              if line.split()[0].upper() == ".SUBCKT"]
    for _, number, words in starts:
        if len(words) < 2:
            raise SwitchError(f"{path}:{number}: .SUBCKT without a name")
    if not starts:
        raise SwitchError(f"{path}: holds no .SUBCKT")
    if cell is None:
        if len(starts) > 1:
            raise SwitchError(f"{path}: holds {len(starts)} subcircuits; name one with --cell")
        chosen = starts
    else:
        chosen = [start for start in starts if start[2][1].upper() == cell.upper()]
        if not chosen:
            raise SwitchError(f"{path}: has no subcircuit {cell}")
        if len(chosen) > 1:
            raise SwitchError(f"{path}: defines {cell} {len(chosen)} times")
    index, start, words = chosen[0]
    cell = words[1]
    where = f"{path}:{start}"
    if any("=" in word or word.upper().startswith("PARAMS:") for word in words[2:]):
        raise SwitchError(f"{where}: {cell} takes parameters, which the check does not read")

    nets = _Nets()
    ports = []
    for port in words[2:]:
        if port.upper() in {other.upper() for other in ports}:
            raise SwitchError(f"{where}: {cell} lists port {port} twice")
        nets.add(port)
        ports.append(port)

    # Body
    directions = {}
    pininfo = False
    raw_devices = []
    ended = False
    for number, line in lines[index + 1:]:
        words = line.split()
        head = words[0].upper()
        if line.startswith("*"):
            pininfo = True
            for entry in words[1:]:
                name, colon, direction = entry.partition(":")
                if not colon or direction.upper() not in ("I", "O", "B"):
                    raise SwitchError(f"{path}:{number}: PININFO entry {entry} is not NAME:I, NAME:O or NAME:B")
                port = next((port for port in ports if port.upper() == name.upper()), None)
                if port is None:
                    raise SwitchError(f"{path}:{number}: PININFO names {name}, which is not a port of {cell}")
                directions[port] = direction.upper()
        elif head == ".ENDS":
            ended = True
            break
        elif head.startswith("."):
            raise SwitchError(f"{path}:{number}: {words[0]} inside {cell} is not read by the check")
        elif head[0] in "MX":
            name, kind, terminals = _transistor(words, path, number)
            for net in terminals:
                nets.add(net)
            raw_devices.append((name, kind, terminals))
        elif head[0] == "R":
            if len(words) < 3 or "=" in words[1] or "=" in words[2]:
                raise SwitchError(f"{path}:{number}: resistor {words[0]} needs two nets")
            nets.join(words[1], words[2])
        elif head[0] == "C":
            continue
        else:
            raise SwitchError(f"{path}:{number}: {words[0]} is an element the check does not know; "
                              f"it reads transistors (M, X), resistors (R) and capacitors (C)")
    if not ended:
        raise SwitchError(f"{where}: {cell} has no .ENDS")
    if pininfo:
        missing = [port for port in ports if port not in directions]
        if missing:
            raise SwitchError(f"{where}: PININFO gives no direction for {' '.join(missing)}")
    if not raw_devices:
        raise SwitchError(f"{where}: {cell} has no transistors")

    # Nets joined by resistors take the name of their port, else the first in order
    members = {}
    for key in nets.parent:
        members.setdefault(nets.root(key), []).append(key)
    name_of = {}
    for group in members.values():
        held = [port for port in ports if port.upper() in group]
        if len(held) > 1:
            raise SwitchError(f"{where}: resistors join ports {' and '.join(held)}")
        name = held[0] if held else min((nets.spelling[key] for key in group), key=_order)
        for key in group:
            name_of[key] = name

    devices = []
    for name, kind, terminals in raw_devices:
        drain, gate, source, _ = (name_of[net.upper()] for net in terminals)
        devices.append(Device(name, kind, drain, gate, source))
    return Netlist(path, cell, ports, directions, pininfo, devices)


# Findings

@dataclass(frozen=True)
class Finding:
    """One finding. A toggle (such as `CLK rise`) marks one found in a step of a settle."""

    kind: str
    nets: tuple
    state: str
    toggle: str = None
    step: int = None
    before: str = None
    detail: str = None
    values: tuple = field(default=(), compare=False)

    def value(self, net):
        return dict(self.values)[net]

    def text(self):
        nets = " ".join(self.nets)
        if self.kind == "undecided":
            where = f" at {self.toggle} from {self.before}" if self.toggle else ""
            return f"undecided{where}: {self.detail}"
        if self.toggle:
            return f"{self.kind} {nets} at {self.toggle}, step {self.step}: {self.state} (from {self.before})"
        return f"{self.kind} {nets} in {self.state}"

    def sort_key(self):
        return (KINDS.index(self.kind), [_order(net) for net in self.nets], self.toggle or "",
                self.before or "", self.step or 0, self.state, self.detail or "")


@dataclass(frozen=True)
class Acceptance:
    cell: str
    net: str
    edge: str
    reason: str
    bound: str
    number: int


@dataclass
class Result:
    cell: str
    path: str
    limit: int
    longest: int
    reachable: list
    findings: list
    accepted: list
    undecided: list
    stale: list

    @property
    def floating(self):
        return [finding for finding in self.findings if finding.kind == "floating"]

    @property
    def contention(self):
        return [finding for finding in self.findings if finding.kind == "contention"]

    @property
    def gaps(self):
        return [finding for finding in self.findings if finding.kind == "gap"]

    @property
    def status(self):
        if self.undecided or self.stale:
            return 2
        return 1 if self.findings else 0

    def summary(self):
        if self.status == 0:
            return f"switch {self.cell}: PASS"
        counts = [f"{len(self.floating)} floating", f"{len(self.contention)} contention", f"{len(self.gaps)} gaps"]
        if self.undecided:
            counts.append(f"{len(self.undecided)} undecided")
        if self.stale:
            counts.append(f"{len(self.stale)} stale")
        return f"switch {self.cell}: FAIL ({', '.join(counts)})"

    def lines(self):
        lines = [finding.text() for finding in self.findings]
        lines += [f"accepted {finding.text()}: {entry.reason} (bound {entry.bound})"
                  for finding, entry in self.accepted]
        lines += [finding.text() for finding in self.undecided]
        lines += [f"stale accept entry {entry.number} ({entry.net} at {entry.edge}): it matches no reported gap"
                  for entry in self.stale]
        return lines + [self.summary()]


# Switch-level model

class _Groups:
    """Nets joined by channels, either those that are on or those that may be on."""

    def __init__(self, circuit, values, possible):
        parent = {net: net for net in circuit.nets}

        def root(net):
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        attached = []
        self.fights = []
        for device in circuit.devices:
            on = circuit.conducts(device, values)
            if on is False or (on is None and not possible):
                continue
            a, b = device.drain, device.source
            if a in circuit.sources and b in circuit.sources:
                if {values[a], values[b]} == {0, 1}:
                    self.fights.append(tuple(sorted((a, b), key=_order)))
            elif a in circuit.sources:
                attached.append((b, values[a]))
            elif b in circuit.sources:
                attached.append((a, values[b]))
            else:
                parent[root(a)] = root(b)

        self.members = {}
        self.drive = {}
        for net in circuit.nets:
            self.members.setdefault(root(net), []).append(net)
            self.drive.setdefault(root(net), set())
        for net, value in attached:
            self.drive[root(net)].add(value)
        self.root = {net: root(net) for net in circuit.nets}


class Circuit:
    """The switch-level model of one netlist, with its rails, inputs and three-state ports."""

    def __init__(self, netlist, three_state=(), inputs=None, vdd="VDD", vss="VSS"):
        self.netlist = netlist
        where = str(netlist.path)
        ports = {port.upper(): port for port in netlist.ports}

        def port(name, role):
            if name.upper() not in ports:
                raise SwitchError(f"{where}: {netlist.cell} has no port {name} for {role}")
            return ports[name.upper()]

        # Rails, inputs, outputs
        self.vdd, self.vss = port(vdd, "VDD"), port(vss, "VSS")
        if self.vdd == self.vss:
            raise SwitchError(f"{where}: {self.vdd} can't be both rails")
        rails = {self.vdd, self.vss}
        if inputs is not None:
            named = [port(name, "an input") for name in inputs]
        elif netlist.pininfo:
            named = [name for name in netlist.ports if netlist.directions[name] == "I"]
        else:
            raise SwitchError(f"{where}: {netlist.cell} has no *.PININFO line; name its inputs with --inputs")
        if rails & set(named):
            raise SwitchError(f"{where}: rail {' '.join(sorted(rails & set(named)))} can't be an input")
        self.inputs = sorted(set(named), key=_order)
        if netlist.pininfo:
            outputs = [name for name in netlist.ports if netlist.directions[name] == "O"]
        else:
            outputs = [name for name in netlist.ports if name not in rails and name not in self.inputs]
        self.three_state = {port(name, "a three-state output") for name in three_state}
        if self.three_state & (rails | set(self.inputs)):
            raise SwitchError(f"{where}: a rail or an input can't be three-state")
        self.outputs = sorted(set(outputs) - set(self.inputs), key=_order)

        # Nets
        self.devices = netlist.devices
        self.sources = rails | set(self.inputs)
        every = set(netlist.ports) | {net for device in self.devices
                                      for net in (device.drain, device.gate, device.source)}
        self.nets = sorted(every - self.sources, key=_order)
        gates = {device.gate for device in self.devices}
        self.state_nets = sorted(gates - self.sources, key=_order)
        self.state_set = set(self.state_nets)
        self.marked = (gates | set(netlist.ports)) - self.sources

        # Every step of a settle changes at least one net, so a settle in which no net changes more
        # than twice fits in this count. One that takes longer is taken as an oscillation.
        self.limit = 2 * len(self.state_nets) + 2

    # Evaluation

    def conducts(self, device, values):
        gate = values[device.gate]
        if gate == X:
            return None
        return gate == (1 if device.kind == "N" else 0)

    def values(self, state):
        values = dict(zip(self.inputs + self.state_nets, state))
        values[self.vdd], values[self.vss] = 1, 0
        return values

    def groups(self, state):
        values = self.values(state)
        return values, _Groups(self, values, False), _Groups(self, values, True)

    def evaluate(self, values, definite, possible, net):
        """The value NET takes one unit delay later, None for a net with no drive and no stored value."""
        drive = possible.drive[possible.root[net]]
        outcomes = set()
        if drive & {1, X}:
            outcomes.add(1)
        if drive & {0, X}:
            outcomes.add(0)
        if not definite.drive[definite.root[net]]:
            outcomes.update(values[other] for other in possible.members[possible.root[net]]
                            if other in self.state_set)
        if len(outcomes) == 1:
            return outcomes.pop()
        return X if outcomes else None

    def step(self, state):
        values, definite, possible = self.groups(state)
        nets = tuple(self.evaluate(values, definite, possible, net) for net in self.state_nets)
        return state[:len(self.inputs)] + nets

    def describe(self, state):
        values = self.values(state)
        parts = [" ".join(f"{net}={values[net]}" for net in names) for names in (self.inputs, self.state_nets)]
        return " | ".join(part for part in parts if part)

    def pairs(self, state):
        return tuple(zip(self.inputs + self.state_nets, state))

    def driven(self, state):
        """Nets of interest that have a definite path to a rail or an input."""
        _, definite, _ = self.groups(state)
        return {net for net in self.marked if definite.drive[definite.root[net]]}

    def trouble(self, state):
        """(floating nets, fights) of one state, a fight being the nets of one group.

        A net floats when not even the devices with an X gate could join it to a rail or an input.
        A net that may or may not be driven is left to whatever made the gate X, which is a fight,
        a float or an undecided settle and is reported as such.
        """
        _, definite, possible = self.groups(state)
        floating = {net for net in self.marked - self.three_state if not possible.drive[possible.root[net]]}
        fights = set(definite.fights)
        for root, members in definite.members.items():
            if {0, 1} <= definite.drive[root]:
                named = sorted((net for net in members if net in self.marked), key=_order)
                fights.add(tuple(named or sorted(members, key=_order)))
        return floating, fights

    # Stable states

    def stable_states(self, vector):
        """Binary states of one input vector that re-evaluation leaves as they are."""
        found = []
        assigned = []

        def descend():
            # Unassigned nets are X, and a binary value they still give is final
            state = vector + tuple(assigned) + (X,) * (len(self.state_nets) - len(assigned))
            new = self.step(state)[len(vector):]
            if any(new[k] != X and new[k] != value for k, value in enumerate(assigned)):
                return
            if len(assigned) == len(self.state_nets):
                if new == tuple(assigned):
                    found.append(state)
                return
            for value in (0, 1):
                assigned.append(value)
                descend()
                assigned.pop()

        descend()
        return found

    def starts(self):
        wanted = self.state_set | (set(self.outputs) - self.three_state)
        starts = []
        for vector in itertools.product((0, 1), repeat=len(self.inputs)):
            for state in self.stable_states(vector):
                _, definite, _ = self.groups(state)
                if all(definite.drive[definite.root[net]] for net in wanted):
                    starts.append(state)
        return starts

    # Settling

    def toggled(self, state, name):
        k = self.inputs.index(name)
        edge = "rise" if state[k] == 0 else "fall"
        return state[:k] + (1 - state[k],) + state[k + 1:], f"{name} {edge}"

    def settle(self, state, name):
        """(trace, problem): the states from the toggle on, and why the settle is undecided if it is."""
        current, _ = self.toggled(state, name)
        trace = [current]
        changes = 0
        while True:
            new = self.step(current)
            if new == current:
                break
            changes += 1
            if changes > self.limit:
                moving = [net for net, old, now in zip(self.state_nets, current[len(self.inputs):],
                                                       new[len(self.inputs):]) if old != now]
                return trace, (moving, f"not settled after {self.limit} steps, still moving {' '.join(moving)}")
            trace.append(new)
            current = new
        unknown = [net for net, value in zip(self.state_nets, current[len(self.inputs):]) if value == X]
        if unknown:
            return trace, (unknown, f"settles with X on {' '.join(unknown)} after {changes} step{'s' * (changes != 1)}")
        return trace, None

    def run(self, accept=()):
        found = set()
        undecided = []
        starts = self.starts()
        if not starts:
            undecided.append(Finding("undecided", (), "", detail=(
                "no stable state in which every gate-driving net and output is driven, so nothing is reachable")))
        reachable = set(starts)
        longest = 0
        queue = deque(sorted(starts, key=self.describe))
        while queue:
            state = queue.popleft()
            text = self.describe(state)
            floating, fights = self.trouble(state)
            for net in floating:
                found.add(Finding("floating", (net,), text, values=self.pairs(state)))
            for nets in fights:
                found.add(Finding("contention", nets, text, values=self.pairs(state)))

            driven = self.driven(state)
            for name in self.inputs:
                trace, problem = self.settle(state, name)
                _, toggle = self.toggled(state, name)
                steps = trace if problem else trace[:-1]
                for number, step in enumerate(steps):
                    floating, fights = self.trouble(step)
                    where = dict(toggle=toggle, step=number, before=text, values=self.pairs(step))
                    for net in floating & driven:
                        found.add(Finding("gap", (net,), self.describe(step), **where))
                    for nets in fights:
                        found.add(Finding("contention", nets, self.describe(step), **where))
                if problem:
                    nets, detail = problem
                    undecided.append(Finding("undecided", tuple(nets), self.describe(trace[-1]),
                                             toggle=toggle, before=text, detail=detail))
                    continue
                longest = max(longest, len(trace) - 1)
                if trace[-1] not in reachable:
                    reachable.add(trace[-1])
                    queue.append(trace[-1])

        # Accepted gaps
        findings, accepted, used = [], [], set()
        for finding in sorted(found, key=Finding.sort_key):
            entry = next((entry for entry in accept if finding.kind == "gap"
                          and entry.net.upper() == finding.nets[0].upper()
                          and entry.edge.upper() == finding.toggle.upper()), None)
            if entry:
                accepted.append((finding, entry))
                used.add(entry)
            else:
                findings.append(finding)
        stale = [entry for entry in accept if entry not in used]
        undecided = sorted(set(undecided), key=Finding.sort_key)
        return Result(self.netlist.cell, str(self.netlist.path), self.limit, longest,
                      sorted((self.describe(state) for state in reachable), key=_order),
                      findings, accepted, undecided, stale)


# Accept file

def read_accept(path, circuit):
    """The [[gap]] entries of an accept file that name CIRCUIT's cell."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise SwitchError(f"{path}: can't be read ({getattr(error, 'strerror', None) or error})") from error
    except tomllib.TOMLDecodeError as error:
        raise SwitchError(f"{path}: {error}") from error
    unknown = sorted(set(data) - {"gap"})
    if unknown:
        raise SwitchError(f"{path}: holds {' '.join(unknown)}; an accept file holds [[gap]] entries only")
    gaps = data.get("gap", [])
    if not isinstance(gaps, list) or not all(isinstance(entry, dict) for entry in gaps):
        raise SwitchError(f"{path}: gap must be an array of tables ([[gap]])")

    cell = circuit.netlist.cell
    nets = {net.upper(): net for net in circuit.marked}
    inputs = {name.upper(): name for name in circuit.inputs}
    entries = []
    for number, entry in enumerate(gaps, 1):
        where = f"{path}: gap {number}"
        extra = sorted(set(entry) - set(ACCEPT_KEYS))
        if extra:
            raise SwitchError(f"{where} has unknown key {' '.join(extra)}")
        for key in ACCEPT_KEYS:
            if not isinstance(entry.get(key), str) or not entry[key].strip():
                raise SwitchError(f"{where} has no {key}")
        if len(entry["reason"].split()) < 3:
            raise SwitchError(f"{where} gives a reason of fewer than three words")
        if entry["cell"].upper() != cell.upper():
            continue
        words = entry["edge"].split()
        if len(words) != 2 or words[1].lower() not in ("rise", "fall") or words[0].upper() not in inputs:
            raise SwitchError(f"{where}: edge {entry['edge']!r} is not an input of {cell} and rise or fall")
        if entry["net"].upper() not in nets:
            raise SwitchError(f"{where}: {cell} has no gate net or port {entry['net']}")
        edge = f"{inputs[words[0].upper()]} {words[1].lower()}"
        accepted = Acceptance(cell, nets[entry["net"].upper()], edge, entry["reason"], entry["bound"], number)
        if any((other.net, other.edge) == (accepted.net, accepted.edge) for other in entries):
            raise SwitchError(f"{where} repeats {accepted.net} at {edge}")
        entries.append(accepted)
    return entries


def check(path, cell=None, three_state=(), inputs=None, accept=None, vdd="VDD", vss="VSS"):
    """Run the check on one subcircuit. Input errors raise SwitchError, everything else is in the result."""
    circuit = Circuit(read_netlist(path, cell), three_state, inputs, vdd, vss)
    entries = read_accept(accept, circuit) if accept else []
    return circuit.run(entries)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cadmux.checks.switch",
                                     description="Switch-level floating-node and contention check of one subcircuit.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", help="subcircuit to check, needed when the file holds several")
    parser.add_argument("--three-state", nargs="+", action="extend", default=[], metavar="PORT",
                        help="ports that may float by function")
    parser.add_argument("--inputs", nargs="+", action="extend", metavar="PORT",
                        help="input ports, in place of those marked I in *.PININFO")
    parser.add_argument("--accept", type=Path, help="TOML file of accepted gaps")
    parser.add_argument("--vdd", default="VDD", help="port of the high rail")
    parser.add_argument("--vss", default="VSS", help="port of the low rail")
    args = parser.parse_args(argv)

    try:
        result = check(args.netlist, args.cell, args.three_state, args.inputs, args.accept, args.vdd, args.vss)
    except SwitchError as error:
        print(f"switch: {error}", file=sys.stderr)
        print(f"switch {args.cell or args.netlist.stem}: FAIL (input error)")
        return 2
    for line in result.lines():
        print(line)
    return result.status


if __name__ == "__main__":
    sys.exit(main())
