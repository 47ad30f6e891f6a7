"""Resistance of a DCVS cell's connections in its extracted RC netlist."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

GROUND = "VGND"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
RAILS = ("n1", "n2")


class ResistanceError(RuntimeError):
    pass


def net(node):
    """The net a node belongs to. The extractor names the pieces of a net NET__something."""
    return node.split("__", 1)[0]


@dataclass(frozen=True)
class Device:
    name: str
    terminals: tuple         # drain, gate, source, bulk for a fet
    model: str

    @property
    def kind(self):
        model = self.model.lower()
        return "nfet" if "nfet" in model else "pfet" if "pfet" in model else "other"


@dataclass(frozen=True)
class Netlist:
    cell: str
    ports: tuple
    devices: tuple
    resistors: tuple         # (node, node, ohms)


def lines(path):
    """The lines of a SPICE file with continuations joined."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ResistanceError(f"no netlist {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ResistanceError(f"{path}: can't be read ({error})") from None
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def read(path, cell):
    """The devices and resistors of cell's subcircuit in an RC netlist."""
    ports, devices, resistors = None, [], []
    for number, line in lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path} line {number}"
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = tuple(words[2:])
            continue
        if keyword.startswith(".ends"):
            return Netlist(cell, ports, tuple(devices), tuple(resistors))

        if keyword[0] in "xm":
            positional = [word for word in words if "=" not in word]
            if len(positional) < 3 or positional != words[:len(positional)]:
                raise ResistanceError(f"{where}: {words[0]} is not a device line")
            device = Device(words[0], tuple(positional[1:-1]), positional[-1])
            if device.kind != "other" and len(device.terminals) != 4:
                raise ResistanceError(f"{where}: {device.name} has {len(device.terminals)} terminals, not 4")
            devices.append(device)
        elif keyword[0] == "r":
            try:
                ohms = float(words[3]) if len(words) == 4 else math.nan
            except ValueError:
                ohms = math.nan
            if not (math.isfinite(ohms) and ohms > 0):
                raise ResistanceError(f"{where}: expected Rname node node ohms, not {line.strip()!r}")
            if words[1] == words[2]:
                raise ResistanceError(f"{where}: {words[0]} joins {words[1]} to itself")
            if net(words[1]) != net(words[2]):
                raise ResistanceError(f"{where}: {words[0]} joins net {net(words[1])} to net {net(words[2])}")
            resistors.append((words[1], words[2], ohms))
        elif keyword[0] != "c":
            raise ResistanceError(f"{where}: can't read {line.strip()!r}")
    if ports is None:
        raise ResistanceError(f"{path}: no subcircuit {cell}")
    raise ResistanceError(f"{path}: {cell} has no .ends")


# one net

@dataclass(frozen=True)
class Net:
    name: str
    resistors: tuple         # (node, node, ohms)

    @property
    def nodes(self):
        return {node for first, second, _ in self.resistors for node in (first, second)}

    def check_joined(self, terminals):
        """Refuse the net if its pieces and the terminals are not all one network."""
        nodes = self.nodes | set(terminals)
        neighbours = {node: set() for node in nodes}
        for first, second, _ in self.resistors:
            neighbours[first].add(second)
            neighbours[second].add(first)
        start = next(iter(sorted(terminals or nodes)))
        seen, stack = {start}, [start]
        while stack:
            for other in neighbours[stack.pop()] - seen:
                seen.add(other)
                stack.append(other)
        if apart := sorted(nodes - seen):
            raise ResistanceError(f"net {self.name}: {', '.join(apart)} not joined to {start}")

    def between(self, first, second):
        """Effective resistance in ohms between two nodes: the net's Laplacian reduced to them."""
        if first == second:
            return 0.0
        nodes = self.nodes
        if missing := [node for node in (first, second) if node not in nodes]:
            raise ResistanceError(f"net {self.name}: no resistor reaches {', '.join(missing)}")
        self.check_joined((first, second))

        order = [first, second, *sorted(nodes - {first, second})]
        index = {node: position for position, node in enumerate(order)}
        laplacian = numpy.zeros((len(order), len(order)))
        for one, other, ohms in self.resistors:
            i, j = index[one], index[other]
            laplacian[i, i] += 1 / ohms
            laplacian[j, j] += 1 / ohms
            laplacian[i, j] -= 1 / ohms
            laplacian[j, i] -= 1 / ohms

        ends, inner = laplacian[:2, :2], laplacian[2:, 2:]
        if len(order) > 2:
            try:
                ends = ends - laplacian[:2, 2:] @ numpy.linalg.solve(inner, laplacian[2:, :2])
            except numpy.linalg.LinAlgError:
                raise ResistanceError(f"net {self.name}: the network is singular") from None
        conductance = -ends[0, 1]
        if not (math.isfinite(conductance) and conductance > 0):
            raise ResistanceError(f"net {self.name}: {first} and {second} are not joined")
        return 1 / conductance

    def widest(self, terminals):
        """The largest resistance between two of the terminals, checking first that all are joined."""
        terminals = sorted(set(terminals))
        self.check_joined(terminals)
        if len(terminals) == 1:
            return 0.0
        return max(self.between(first, second)
                   for position, first in enumerate(terminals) for second in terminals[position + 1:])


def nets(netlist):
    grouped = {}
    for first, second, ohms in netlist.resistors:
        grouped.setdefault(net(first), []).append((first, second, ohms))
    return {name: Net(name, tuple(resistors)) for name, resistors in grouped.items()}


def terminals(netlist):
    """{net: [(device, position, node)]} over every device terminal."""
    found = {}
    for device in netlist.devices:
        for position, node in enumerate(device.terminals):
            found.setdefault(net(node), []).append((device, position, node))
    return found


# the cell

def connections(path, cell):
    """{label: ohms} for the connections of a DCVS cell that limit its speed: the worst tree source on
    VGND to the VGND port, the worst pair of device terminals on each inner node of a tree and on n1
    and n2. A tree nfet is one whose gate is on an input port."""
    netlist = read(path, cell)
    by_net, on_net = nets(netlist), terminals(netlist)
    inputs = set(netlist.ports) - set(SUPPLIES)
    for name in (GROUND, *RAILS):
        if name not in on_net:
            raise ResistanceError(f"{path}: {cell} has no device on {name}")

    def resistors(name):
        return by_net.get(name, Net(name, ()))

    tree = {device.name for device in netlist.devices
            if device.kind == "nfet" and net(device.terminals[1]) in inputs}
    if not tree:
        raise ResistanceError(f"{path}: {cell} has no nfet with its gate on an input")

    figures = {}
    sources = sorted({node for device, position, node in on_net[GROUND]
                      if device.name in tree and position in (0, 2)})
    if not sources:
        raise ResistanceError(f"{path}: {cell} has no tree nfet on {GROUND}")
    ground = resistors(GROUND)
    ground.check_joined([*sources, GROUND])
    figures[f"{GROUND} to tree source"] = max(ground.between(node, GROUND) for node in sources)

    for name in sorted(on_net):
        found = on_net[name]
        inner = all(device.name in tree and position in (0, 2) for device, position, _ in found)
        if name not in netlist.ports and len(found) > 1 and inner:
            figures[name] = resistors(name).widest(node for _, _, node in found)

    for name in RAILS:
        figures[name] = resistors(name).widest(node for _, _, node in on_net[name])
    return figures


def main(arguments=sys.argv[1:]):
    if len(arguments) != 2:
        sys.exit("usage: python -m itasc.resistance NETLIST CELL")
    try:
        figures = connections(*arguments)
    except ResistanceError as error:
        sys.exit(f"itasc.resistance: {error}")
    for label, ohms in figures.items():
        print(f"{label:<22} {ohms:10.1f} ohm")


if __name__ == "__main__":
    main()
