import re
from dataclasses import dataclass, field

GROUND = "0"
GROUND_NAMES = ("0", "gnd")
TERMINALS = ("d", "g", "s", "b")

# nodes of each element letter other than X, for the check that a node is used
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "w": 2, "e": 4, "g": 4,
                 "q": 3, "j": 3, "t": 4, "s": 4}


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    parameters: dict = field(compare=False)


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    lines: list = field(default_factory=list)

    def instance(self, name):
        found = [line for line in self.lines if line.split()[0] == name]
        if len(found) != 1:
            raise NetlistError(f"{self.name}: {len(found)} lines for instance {name}")
        return parse_instance(found[0])

    def nodes(self):
        used = set(self.ports)
        for line in self.lines:
            letter = line[0]
            if letter == "x":
                used.update(parse_instance(line).nodes)
            elif letter == "m":
                used.update(line.split()[1:5])
            elif letter in ELEMENT_NODES:
                used.update(line.split()[1:1 + ELEMENT_NODES[letter]])
        return used


@dataclass(frozen=True)
class Device:
    name: str                # path below the cell, such as xmn_ip
    model: str
    terminals: dict          # d, g, s, b -> node in the subcircuit that holds the device
    vectors: dict            # d, g, s, b -> node name in the deck, GROUND for ground
    parameters: dict


# READING

def logical_lines(text):
    """Lines of a netlist with comments dropped, continuations joined and case folded."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw.strip()!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def read_subcircuits(*texts):
    """Every subcircuit of the texts by name. A name defined twice with different ports or lines, a nested or
    unclosed subcircuit fails. Sign-off's netlist repeats each standard cell once for every block that uses it, and
    ngspice takes such repeats, so a repeat of the same text is read once."""
    cells, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            tokens = line.split()
            if tokens[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit inside {current.name}")
                if len(tokens) < 2:
                    raise NetlistError("a .subckt line without a name")
                ports = []
                for token in tokens[2:]:
                    if token == "params:" or "=" in token:
                        break
                    ports.append(token)
                current = Subcircuit(tokens[1], tuple(ports))
            elif tokens[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends outside a subcircuit")
                known = cells.setdefault(current.name, current)
                if (known.ports, known.lines) != (current.ports, current.lines):
                    raise NetlistError(f"subcircuit {current.name} is defined twice, differently")
                current = None
            elif current is not None and not tokens[0].startswith("."):
                current.lines.append(line)
        if current is not None:
            raise NetlistError(f"subcircuit {current.name} has no .ends")
    return cells


def parse_instance(line):
    """An X line as its name, nodes, model and parameters."""
    tokens = line.lower().split()
    if not tokens or not tokens[0].startswith("x"):
        raise NetlistError(f"not an X line: {line!r}")
    positional, parameters = [], {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"malformed parameter {token!r} in {line!r}")
            parameters[key] = value
        elif parameters:
            raise NetlistError(f"{token!r} after the parameters in {line!r}")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"no nodes and model in {line!r}")
    return Instance(tokens[0], tuple(positional[:-1]), positional[-1], parameters)


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(token):
    """A SPICE number with its scale suffix (1.5p, 73u, 4.7k, 2meg)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", token.strip().lower())
    if not found:
        raise NetlistError(f"{token!r} is not a value")
    return float(found.group(1)) * SCALES.get(found.group(2), 1.0)


# HIERARCHY

class Hierarchy:
    """One subcircuit instance (cell) placed in a deck through the instances of path, from the deck's own X lines
    (top) down."""

    def __init__(self, cells, top, path):
        self.cells = cells
        self._used = {}
        top_lines = [line for line in logical_lines(top) if line.startswith("x")]
        holder = Subcircuit("the deck", (), top_lines)
        self.levels = []
        for name in path:
            instance = holder.instance(name.lower())
            holder = self._cell(instance)
            self.levels.append((instance, holder))
        if not self.levels:
            raise NetlistError("an empty instance path")

    def _cell(self, instance):
        if instance.model not in self.cells:
            raise NetlistError(f"{instance.name}: no subcircuit {instance.model}")
        cell = self.cells[instance.model]
        if len(instance.nodes) != len(cell.ports):
            raise NetlistError(f"{instance.name}: {len(instance.nodes)} nodes for the {len(cell.ports)} ports of "
                               f"{cell.name}")
        return cell

    def _nodes(self, cell):
        if cell.name not in self._used:
            self._used[cell.name] = cell.nodes()
        return self._used[cell.name]

    @property
    def path(self):
        return ".".join(instance.name for instance, _ in self.levels)

    def vector(self, node, inner=()):
        """The deck's name of node in the cell, or in the subcircuit reached from it through inner (a list of
        (instance, subcircuit)). Ground gives GROUND."""
        levels = self.levels + list(inner)
        node = node.lower()
        for depth in range(len(levels) - 1, -1, -1):
            if node in GROUND_NAMES:
                return GROUND
            instance, cell = levels[depth]
            if node in cell.ports:
                node = instance.nodes[cell.ports.index(node)]
            elif node in self._nodes(cell):
                return ".".join(instance.name for instance, _ in levels[:depth + 1]) + "." + node
            else:
                raise NetlistError(f"no node {node} in {cell.name}")
        return GROUND if node in GROUND_NAMES else node

    def devices(self, models, passive=()):
        """Every instance of a MOS model in the cell and in the project's subcircuits under it, and the instances
        not read (neither MOS, nor passive, nor a subcircuit of the texts) as (name, model) pairs."""
        found, unread = [], []
        self._walk([], "", models, passive, found, unread)
        if not found:
            raise NetlistError(f"no MOS instance in {self.levels[-1][1].name}")
        return found, unread

    def _walk(self, inner, prefix, models, passive, found, unread):
        cell = (self.levels + inner)[-1][1]
        for line in cell.lines:
            letter = line[0]
            if letter in "mn":
                raise NetlistError(f"{cell.name}: {line.split()[0]} is a device line that is not read")
            if letter != "x":
                continue
            instance = parse_instance(line)
            misplaced = [node for node in instance.nodes if node in models]
            if misplaced:
                raise NetlistError(f"{cell.name}: model {misplaced[0]} among the nodes of {instance.name}")
            name = prefix + instance.name
            if instance.model in models:
                if len(instance.nodes) != 4:
                    raise NetlistError(f"{cell.name}: {instance.name} has {len(instance.nodes)} nodes, not d g s b")
                terminals = dict(zip(TERMINALS, instance.nodes))
                vectors = {key: self.vector(node, inner) for key, node in terminals.items()}
                found.append(Device(name, instance.model, terminals, vectors, instance.parameters))
            elif instance.model in self.cells:
                below = inner + [(instance, self._cell(instance))]
                self._walk(below, name + ".", models, passive, found, unread)
            elif instance.model not in passive:
                unread.append((name, instance.model))
