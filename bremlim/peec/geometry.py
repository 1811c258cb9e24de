"""Strap geometry: nodes, bars between them, ports, and the filament grid."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import BremlimError

MU0 = 4e-7 * math.pi
LENGTH_UNIT = "um"
MICRON = 1e-6

# filament grid rule
SKIN_FRACTION = 1.0 / 3.0
MIN_ACROSS = 3
MIN_THROUGH = 2
GRADING = 2.0
MAX_PER_AXIS = 32


class GeometryError(BremlimError, ValueError):
    pass


@dataclass(frozen=True)
class Node:
    name: str
    x: float
    y: float
    z: float

    @property
    def position(self):
        return np.array([self.x, self.y, self.z]) * MICRON


@dataclass(frozen=True)
class Bar:
    name: str
    start: str
    end: str
    layer: str
    width: float
    thickness: float
    conductivity: float
    width_dir: tuple | None = None


@dataclass(frozen=True)
class Port:
    name: str
    plus: str
    minus: str


@dataclass(frozen=True)
class Subdivision:
    across: int
    through: int
    ratio: float


@dataclass
class Strap:
    name: str
    nodes: list
    bars: list
    ports: list
    subdivision: Subdivision
    frequencies: list = field(default_factory=list)
    # Groups of nodes joined with no conductor drawn between them, such as the
    # diffusion ends of the contacts on one drain.
    equiv: list = field(default_factory=list)

    def node(self, name):
        return self._nodes()[name]

    def electrical_nodes(self):
        """Index of each node name, equal for the nodes of one equiv group."""
        names = [node.name for node in self.nodes]
        parent = {name: name for name in names}

        def root(name):
            while parent[name] != name:
                parent[name] = parent[parent[name]]
                name = parent[name]
            return name

        for group in self.equiv:
            for name in group:
                if name not in parent:
                    raise GeometryError(f"equiv names node '{name}', which is not defined")
            for name in group[1:]:
                parent[root(name)] = root(group[0])
        roots = {}
        return {name: roots.setdefault(root(name), len(roots)) for name in names}

    def _nodes(self):
        return {node.name: node for node in self.nodes}

    def to_json(self, generated):
        data = {
            "generated": generated,
            "name": self.name,
            "length_unit": LENGTH_UNIT,
            "subdivision": {"across": self.subdivision.across, "through": self.subdivision.through,
                            "ratio": self.subdivision.ratio},
            "frequencies_hz": list(self.frequencies),
            "nodes": [{"name": n.name, "x": n.x, "y": n.y, "z": n.z} for n in self.nodes],
            "bars": [],
            "ports": [{"name": p.name, "plus": p.plus, "minus": p.minus} for p in self.ports],
        }
        for bar in self.bars:
            entry = {"name": bar.name, "from": bar.start, "to": bar.end, "layer": bar.layer,
                     "width": bar.width, "thickness": bar.thickness, "conductivity": bar.conductivity}
            if bar.width_dir is not None:
                entry["width_dir"] = list(bar.width_dir)
            data["bars"].append(entry)
        if self.equiv:
            data["equiv"] = [list(group) for group in self.equiv]
        return json.dumps(data, indent=1) + "\n"


def bar_on(stack, name, start, end, layer, width=None, width_dir=None):
    """A bar between two nodes, with the thickness and conductivity its layer has in the stack.

    A cut takes its own square section, so width is given for routing layers only.
    """
    spec = stack[layer]
    length = math.dist((start.x, start.y, start.z), (end.x, end.y, end.z))
    if spec.kind == "cut":
        width = thickness = spec.cut_um
        conductivity = spec.conductivity(length)
    else:
        thickness = spec.thickness_um
        conductivity = spec.conductivity()
    return Bar(name, start.name, end.name, layer, width, thickness, conductivity,
               tuple(width_dir) if width_dir else None)


# filament grid

def graded_extents(total, count, ratio):
    """Cell sizes across one axis, thinnest at both surfaces."""
    if count < 1:
        raise GeometryError(f"a filament count of {count} is not allowed")
    if not ratio >= 1.0:
        raise GeometryError(f"grading ratio {ratio} must be at least 1")
    weights = ratio ** np.minimum(np.arange(count), count - 1 - np.arange(count))
    return total * weights / weights.sum()


def skin_depth(conductivity, frequency):
    return 1.0 / math.sqrt(math.pi * frequency * MU0 * conductivity)


def _count(total, depth, least, ratio):
    for count in range(least, MAX_PER_AXIS + 1):
        if graded_extents(total, count, ratio)[0] <= SKIN_FRACTION * depth:
            return count
    raise GeometryError(f"{MAX_PER_AXIS} filaments do not bring a {total * 1e6:.3g} um side "
                        f"within a third of a {depth * 1e6:.3g} um skin depth")


def subdivision_for(bars, max_frequency, ratio=GRADING):
    """One graded grid for every bar, fine enough for the worst bar."""
    across, through = MIN_ACROSS, MIN_THROUGH
    for bar in bars:
        depth = skin_depth(bar.conductivity, max_frequency)
        across = max(across, _count(bar.width * MICRON, depth, MIN_ACROSS, ratio))
        through = max(through, _count(bar.thickness * MICRON, depth, MIN_THROUGH, ratio))
    return Subdivision(across, through, ratio)


# reading and checking

def _field(where, table, key):
    if not isinstance(table, dict) or key not in table:
        raise GeometryError(f"{where} has no '{key}'")
    return table[key]


def _number(where, table, key, positive=False):
    value = _field(where, table, key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GeometryError(f"{where} '{key}' is {value!r}, not a finite number")
    if positive and value <= 0:
        raise GeometryError(f"{where} has {key} {value}; it must be positive")
    return float(value)


def _text(where, table, key):
    value = _field(where, table, key)
    if not isinstance(value, str) or not value:
        raise GeometryError(f"{where} '{key}' is {value!r}, not a name")
    return value


def _named(kind, index, entry):
    """An entry's name and the label that messages give it."""
    name = _text(f"{kind} {index}", entry, "name")
    return name, f"{kind} {name}"


def _node_names(where, entry, keys, known):
    names = tuple(_text(where, entry, key) for key in keys)
    for name in names:
        if name not in known:
            raise GeometryError(f"{where} names node '{name}', which is not defined")
    return names


def _list(where, table, key):
    value = _field(where, table, key)
    if not isinstance(value, list) or not value:
        raise GeometryError(f"{where} '{key}' must be a non-empty list")
    return value


def check_bar(bar, length_um, stack, where):
    """Layer known, section as the stack draws it, conductivity from the stack."""
    if bar.layer not in stack:
        raise GeometryError(f"{where} is on layer '{bar.layer}', which the stack does not hold "
                            f"({', '.join(sorted(stack))})")
    layer = stack[bar.layer]
    if layer.kind == "routing" and not math.isclose(bar.thickness, layer.thickness_um, rel_tol=1e-9):
        raise GeometryError(f"{where} is {bar.thickness} um thick; {bar.layer} is {layer.thickness_um} um")
    if layer.kind == "cut" and not (math.isclose(bar.width, layer.cut_um, rel_tol=1e-9)
                                    and math.isclose(bar.thickness, layer.cut_um, rel_tol=1e-9)):
        raise GeometryError(f"{where} is {bar.width} by {bar.thickness} um; a {bar.layer} cut is {layer.cut_um} um")
    expected = layer.conductivity(length_um)
    if not math.isclose(bar.conductivity, expected, rel_tol=1e-9):
        raise GeometryError(f"{where} has conductivity {bar.conductivity:.6g} S/m; the stack gives "
                            f"{expected:.6g} for {bar.layer}")


def load(path, stack):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise GeometryError(f"{path}: {error}") from None
    try:
        return parse(data, stack, path.name)
    except GeometryError as error:
        raise GeometryError(f"{path}: {error}") from None


def parse(data, stack, label="geometry"):
    if not isinstance(data, dict):
        raise GeometryError(f"{label} is not a JSON object")
    name = _text(label, data, "name")
    unit = _text(label, data, "length_unit")
    if unit != LENGTH_UNIT:
        raise GeometryError(f"{label} length_unit is {unit!r}; only {LENGTH_UNIT!r} is read")

    if "subdivision" not in data or not isinstance(data["subdivision"], dict):
        raise GeometryError(f"{label} has no 'subdivision' table")
    grid = data["subdivision"]
    across = _number("subdivision", grid, "across", positive=True)
    through = _number("subdivision", grid, "through", positive=True)
    ratio = _number("subdivision", grid, "ratio", positive=True)
    if across != int(across) or through != int(through) or ratio < 1:
        raise GeometryError(f"subdivision {grid} needs whole counts and a ratio of at least 1")
    subdivision = Subdivision(int(across), int(through), ratio)

    frequencies = [_number("frequencies_hz", {"value": value}, "value", positive=True)
                   for value in _list(label, data, "frequencies_hz")]

    nodes = []
    for index, entry in enumerate(_list(label, data, "nodes")):
        node_name, where = _named("node", index, entry)
        nodes.append(Node(node_name, *(_number(where, entry, axis) for axis in "xyz")))
    names = [node.name for node in nodes]
    if len(set(names)) != len(names):
        raise GeometryError(f"{label} repeats a node name")
    known = {node.name: node for node in nodes}

    bars = []
    for index, entry in enumerate(_list(label, data, "bars")):
        bar_name, where = _named("bar", index, entry)
        start, end = _node_names(where, entry, ("from", "to"), known)
        width_dir = entry.get("width_dir")
        if width_dir is not None:
            if (not isinstance(width_dir, list) or len(width_dir) != 3
                    or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in width_dir)):
                raise GeometryError(f"{where} width_dir must be three finite numbers")
            width_dir = tuple(float(v) for v in width_dir)
        bar = Bar(bar_name, start, end, _text(where, entry, "layer"),
                  _number(where, entry, "width", positive=True),
                  _number(where, entry, "thickness", positive=True),
                  _number(where, entry, "conductivity", positive=True), width_dir)
        a, b = known[start], known[end]
        length = math.dist((a.x, a.y, a.z), (b.x, b.y, b.z))
        if length <= 0:
            raise GeometryError(f"{where} has no length: both ends are at one point")
        check_bar(bar, length, stack, where)
        bars.append(bar)
    if len({bar.name for bar in bars}) != len(bars):
        raise GeometryError(f"{label} repeats a bar name")

    ports = []
    for index, entry in enumerate(_list(label, data, "ports")):
        port_name, where = _named("port", index, entry)
        plus, minus = _node_names(where, entry, ("plus", "minus"), known)
        if plus == minus:
            raise GeometryError(f"{where} has both terminals on node {plus}")
        ports.append(Port(port_name, plus, minus))

    equiv = data.get("equiv", [])
    if not isinstance(equiv, list) or not all(
            isinstance(group, list) and len(group) > 1 and all(isinstance(n, str) for n in group) for group in equiv):
        raise GeometryError(f"{label} 'equiv' must be a list of node name lists")
    strap = Strap(name, nodes, bars, ports, subdivision, frequencies, equiv)
    strap.electrical_nodes()
    return strap
