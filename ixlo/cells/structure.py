"""Driver stage structure."""

from dataclasses import dataclass
from pathlib import Path

SUPPLY_PORTS = ("VPWR", "VGND", "VPB", "VNB")
FORCED_PORT = "STAGE_INT"
STRUCTURES = ("one_stage", "two_stage", "three_axis")


class StructureError(ValueError):
    """A netlist or an arc whose stages cannot be found."""


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str


@dataclass(frozen=True)
class Net:
    label: str
    nodes: frozenset


@dataclass(frozen=True)
class Structure:
    """The stages of one arc: its kind, the forced internal net and the nets left to the cell."""

    cell: str
    related_pin: str
    pin: str
    kind: str
    internal: Net | None
    stage_1_gates: tuple
    output_gates: tuple
    static_gates: tuple


# Netlist reading

def finder(parent):
    """The root lookup of a union-find forest held in parent, which it fills as it meets new members."""

    def root(member):
        parent.setdefault(member, member)
        while parent[member] != member:
            parent[member] = parent[parent[member]]
            member = parent[member]
        return member

    return root


def logical_lines(text):
    """Lines with their "+" continuations joined, as (first line number, text)."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.rstrip()))
    return lines


class CellNetlist:
    """The transistors, resistors and nets of one extracted subcircuit."""

    def __init__(self, path, cell):
        self.path = Path(path)
        self.cell = cell
        try:
            text = self.path.read_text()
        except OSError as error:
            raise StructureError(f"{self.path}: cannot read netlist: {error}") from None
        self.lines = logical_lines(text)
        self.ports = None
        self.body = []
        self.transistors = []
        self.resistors = []
        self._read()
        self._merge()
        self._components()

    def _read(self):
        inside = False
        for number, line in self.lines:
            words = line.split()
            if not words or line.startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1 and words[1] == self.cell:
                self.ports = [word for word in words[2:] if "=" not in word]
                inside = True
                continue
            if not inside:
                continue
            if keyword == ".ends":
                break
            self.body.append((number, line))
            card = words[0][0].upper()
            where = f"{self.path}, line {number}"
            if card == "X":
                if len(words) < 6 or "fet" not in words[5]:
                    raise StructureError(f"{where}: device card is not a transistor: {line.strip()}")
                self.transistors.append(Transistor(words[0], *words[1:6]))
            elif card == "R":
                if len(words) < 4:
                    raise StructureError(f"{where}: resistor card not understood: {line.strip()}")
                self.resistors.append((words[0], words[1], words[2]))
            elif card not in "C.":
                raise StructureError(f"{where}: card not understood: {line.strip()}")
        if self.ports is None:
            raise StructureError(f"{self.path}: no .subckt line for {self.cell}")
        missing = [port for port in SUPPLY_PORTS if port not in self.ports]
        if missing:
            raise StructureError(f"{self.path}: .subckt {self.cell} lacks supply ports {', '.join(missing)}")
        if not self.transistors:
            raise StructureError(f"{self.path}: .subckt {self.cell} holds no transistor")

    def _merge(self):
        """Join the sub-nodes of every resistor into nets."""
        parent = {}
        root = finder(parent)
        nodes = set(self.ports)
        for device in self.transistors:
            nodes.update((device.drain, device.gate, device.source, device.bulk))
        for _, a, b in self.resistors:
            nodes.update((a, b))
        for node in nodes:
            root(node)
        for _, a, b in self.resistors:
            parent[root(a)] = root(b)

        # Name each net by its port, or else by its first sub-node in sorted order
        groups = {}
        for node in nodes:
            groups.setdefault(root(node), set()).add(node)
        self.net_of = {}
        for members in groups.values():
            ports = sorted(node for node in members if node in self.ports)
            if len(ports) > 1:
                raise StructureError(f"{self.path}: ports {', '.join(ports)} of {self.cell} are one net")
            net = Net(ports[0] if ports else min(members), frozenset(members))
            for node in members:
                self.net_of[node] = net
        self.supplies = {self.net_of[port] for port in SUPPLY_PORTS}

    def _components(self):
        """Channel-connected components, with the supplies as boundaries."""
        parent = {}
        root = finder(parent)

        for device in self.transistors:
            ends = [self.net_of[node] for node in (device.drain, device.source)]
            ends = [net for net in ends if net not in self.supplies]
            for net in ends:
                root(net)
            if len(ends) == 2:
                parent[root(ends[0])] = root(ends[1])

        members = {}
        for net in parent:
            members.setdefault(root(net), set()).add(net)
        self.component_of = {}
        for group in members.values():
            component = frozenset(group)
            for net in group:
                self.component_of[net] = component

        self.gates = {component: set() for component in set(self.component_of.values())}
        for device in self.transistors:
            for node in (device.drain, device.source):
                net = self.net_of[node]
                if net in self.component_of:
                    self.gates[self.component_of[net]].add(self.net_of[device.gate])

    def pin_net(self, pin):
        if pin not in self.ports:
            raise StructureError(f"{self.path}: {pin} is not a port of {self.cell}")
        return self.net_of[pin]

    def dependents(self, net):
        """Every net driven by a component that is gated by net, directly or through other nets."""
        found = set()
        changed = True
        while changed:
            changed = False
            for component, gates in self.gates.items():
                if net in gates or gates & found:
                    new = component - found
                    if new:
                        found |= new
                        changed = True
        found.discard(net)
        return found


# Stages of one arc

def find_structure(netlist, related_pin, pin):
    """The stage structure of the arc related_pin -> pin of a CellNetlist."""
    arc = f"{netlist.cell} arc {related_pin}->{pin}"
    source = netlist.pin_net(related_pin)
    output = netlist.pin_net(pin)
    if output not in netlist.component_of:
        raise StructureError(f"{netlist.path}: {arc}: output {pin} is driven by no transistor")
    component = netlist.component_of[output]
    gates = netlist.gates[component]
    depends = netlist.dependents(source)
    candidates = sorted((net for net in gates if net in depends), key=lambda net: net.label)
    static = tuple(sorted(net.label for net in gates if net != source and net not in depends))
    output_gates = tuple(sorted(net.label for net in gates))

    # Classify by where the input reaches the output stage
    direct = source in gates
    if direct and not candidates:
        return Structure(netlist.cell, related_pin, pin, "one_stage", None, (), output_gates, static)
    if len(candidates) != 1:
        names = ", ".join(net.label for net in candidates) or "none"
        raise StructureError(f"{netlist.path}: {arc}: {len(candidates)} internal nets between the input and "
                             f"the output stage (candidates: {names}); Ixlo models one")
    internal = candidates[0]
    stage_1 = netlist.gates[netlist.component_of[internal]]
    deeper = sorted(net.label for net in stage_1 if net in depends)
    if source not in stage_1 or deeper:
        reach = ", ".join(deeper) if deeper else "no direct gate"
        raise StructureError(f"{netlist.path}: {arc}: internal net {internal.label} is driven from {related_pin} "
                             f"through a deeper chain ({reach}); candidates: {internal.label}")
    kind = "three_axis" if direct else "two_stage"
    return Structure(netlist.cell, related_pin, pin, kind, internal,
                     tuple(sorted(net.label for net in stage_1)), output_gates, static)


# Subcircuit with a forced internal net

def forced_subckt(netlist, internal, name):
    """The subcircuit text with the internal net's sub-nodes joined into one extra port FORCED_PORT.

    Extresist splits the net into sub-nodes joined by resistors. At DC no current
    flows in a gate, so joining them only removes the IR drop of stage 1's own
    current and lets one source force the whole net.
    """
    if FORCED_PORT in netlist.net_of:
        raise StructureError(f"{netlist.path}: node name {FORCED_PORT} is taken")
    lines = [f"* {netlist.cell} with net {internal.label} joined into port {FORCED_PORT}",
             "* Extresist splits the net into sub-nodes. At DC no current flows in a gate, so joining them",
             "* only removes the IR drop of stage 1's own current.",
             f".subckt {name} {' '.join(netlist.ports)} {FORCED_PORT}"]
    for _, line in netlist.body:
        words = line.split()
        card = words[0][0].upper()
        if card == ".":
            lines.append(line)
            continue

        # Drop resistors and capacitors whose two ends both lie in the joined net
        if card in "RC" and words[1] in internal.nodes and words[2] in internal.nodes:
            continue
        count = 4 if card == "X" else 2
        ends = [FORCED_PORT if node in internal.nodes else node for node in words[1:1 + count]]
        lines.append(" ".join([words[0], *ends, *words[1 + count:]]))
    lines.append(".ends")
    return "\n".join(lines) + "\n"
