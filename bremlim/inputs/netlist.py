"""Cell netlists for the characterisation decks: the kit SPICE as shipped and our Magic extraction."""

import math
import os
import re
import tempfile
from collections import Counter, deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import magic
from ..sim import spice
from .kit import KitError
from ..errors import BremlimError


class NetlistError(BremlimError, RuntimeError):
    pass


def subcircuit(text, cell):
    """The .subckt block of one cell, with its port list."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    match = pattern.search(text)
    if not match:
        raise NetlistError(f"no subcircuit {cell}")
    ports = match.group(1).split()
    return match.group(0) + "\n", ports


def body(path):
    """A netlist's text without its comment lines, which name the files it came from."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error}") from None
    return "\n".join(line for line in text.splitlines() if not line.startswith("*"))


def text_with_includes(path, depth=4):
    """A SPICE file with its .include lines replaced by the files they name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error}") from None
    if depth == 0:
        raise NetlistError(f"{path}: includes nest deeper than allowed")

    def inline(match):
        name = match.group(1).strip("\"'")
        target = Path(name) if Path(name).is_absolute() else path.parent / name
        return text_with_includes(target, depth - 1)

    return re.sub(r"^\.include\s+(\S+)\s*$", inline, text, flags=re.IGNORECASE | re.MULTILINE)


def ports(path, cell):
    return subcircuit(text_with_includes(path), cell)[1]


def plain(kit, cell, folder):
    """Cut the cell's subcircuit out of the kit SPICE as shipped."""
    block, _ = subcircuit(kit.cell_spice.read_text(), cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    text = f"* {cell}, plain netlist cut from the kit SPICE by bremlim.netlist\n{block}"
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


# SPICE values and elements

_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_SUBNODE = re.compile(r"\.[nt]\d+\Z")


def value(text):
    """A SPICE number with its scale suffix (1e+06u, 0.0139f, 2.5meg)."""
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * _SCALE[suffix]


def elements(block):
    """Element lines of a subcircuit as field lists, with continuations joined and comments dropped."""
    lines = []
    for line in block.splitlines():
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines if not line.lstrip().startswith(".")]


def net_of(node):
    """The net a node belongs to: Magic names the pieces of an extracted net NET.n3 and its terminals NET.t7,
    and drops the trailing # of generated net names there, so the # is dropped here as well."""
    return _SUBNODE.sub("", node).rstrip("#")


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float

    def key(self):
        """What must match between two netlists of one cell: model, size and the nets on each terminal."""
        diffusions = tuple(sorted((net_of(self.drain), net_of(self.source))))
        return (self.model, round(self.width, 4), round(self.length, 4), net_of(self.gate), net_of(self.bulk),
                diffusions)


def transistors(block):
    found = []
    for fields in elements(block):
        if fields[0][0].upper() not in "XM":
            continue
        first_parameter = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
        nodes, model = fields[1:first_parameter - 1], fields[first_parameter - 1]
        parameters = dict(field.lower().split("=", 1) for field in fields[first_parameter:])
        if len(nodes) != 4 or "w" not in parameters or "l" not in parameters:
            raise NetlistError(f"device line {' '.join(fields)} is not a transistor with w and l")
        found.append(Transistor(fields[0], model, *nodes, value(parameters["w"]), value(parameters["l"])))
    return found


def compare_devices(reference, candidate):
    """Fail unless the two transistor lists match one to one by model, size and terminal nets."""
    wanted = Counter(device.key() for device in reference)
    got = Counter(device.key() for device in candidate)
    if wanted == got:
        return
    missing = sorted(wanted - got)
    extra = sorted(got - wanted)
    detail = f"lacks {_describe(missing[0])}" if missing else f"has an extra {_describe(extra[0])}"
    raise NetlistError(f"{len(candidate)} devices against {len(reference)} in the kit netlist, "
                       f"{len(missing)} unmatched, for example it {detail}")


def _describe(key):
    model, width, length, gate, bulk, diffusions = key
    return f"{model} w={width:g} l={length:g} gate {gate} between {' and '.join(diffusions)}"


# extracted netlists

EXTRACTION_MODES = {
    "c": "devices and parasitic capacitance",
    "rc": "resistance by extresist on every net, and capacitance",
    "rc_output": "resistance by extresist on the output net only, and capacitance",
}
# The mode with the lowest kit median on the first two cells (report "Choice of the extraction mode")
EXTRACTION = "rc_output"

def output_pin(kit, cell):
    try:
        outputs = [pin.name for pin in magic.pins(kit.mag(cell)) if pin.direction == "output"]
    except KitError as error:
        raise NetlistError(f"{cell}: {error}") from None
    if len(outputs) != 1:
        raise NetlistError(f"{cell}: layout labels {len(outputs)} output pins, expected one")
    return outputs[0]


def extracted(kit, cell, folder, mode):
    """Write our Magic extraction of the kit layout as folder/CELL.spice, with the kit netlist's ports."""
    try:
        kit_block, kit_ports = subcircuit(kit.cell_spice.read_text(), cell)
        source = kit.mag(cell)
    except (KitError, NetlistError) as error:
        raise NetlistError(f"{cell}: {error}") from None
    output = output_pin(kit, cell) if mode == "rc_output" else None

    try:
        result = magic.run(kit, cell, mode, net=output)
        raw = result.folder / f"{cell}.spice"
        if not raw.is_file():
            raise magic.MagicError(f"{cell}: Magic wrote no netlist (log in {result.folder / 'magic.log'})")
        moved, grounded = {}, {}
        if mode != "c":
            nodes = magic.resistance_records(result.folder / f"{cell}.res.ext", result.unit_um)[0]
            moved = {name: capacitance for name, (_, capacitance) in nodes.items()}
            grounded = magic.node_capacitance(result.folder / f"{cell}.ext")
        substrate = magic.substrate(result.folder / f"{cell}.ext")
        header = f"* generated by bremlim from {source} with Magic {magic.version()}, mode {mode}"
    except magic.MagicError as error:
        raise NetlistError(str(error)) from None
    try:
        text = tidy(raw.read_text(), cell, kit_block, kit_ports, header, moved, grounded, substrate)
    except NetlistError as error:
        raise NetlistError(f"{cell}: extracted netlist {raw}: {error}") from None
    magic.finish(result)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    if not path.is_file() or path.read_text() != text:
        # Write through a temporary file so that a parallel reader never sees half a netlist.
        with tempfile.NamedTemporaryFile("w", dir=folder, suffix=".tmp", delete=False) as handle:
            handle.write(text)
        os.replace(handle.name, path)
    return path


def tidy(text, cell, kit_block, kit_ports, header, moved=None, grounded=None, substrate=None):
    """Magic's netlist in the kit's port order, the substrate on its bulk port, and parasitics in a fixed order.

    moved gives the capacitance (F) that extresist put on each node of a resistance network, grounded the
    capacitance of each original net to the substrate, and substrate names the substrate node.
    """
    block, ports = subcircuit(text, cell)
    fields = elements(block)
    if not any(line[0][0].upper() in "XM" for line in fields):
        raise NetlistError("no devices")
    others = [line[0] for line in fields if line[0][0].upper() not in "XMRC"]
    if others:
        raise NetlistError(f"unexpected element {others[0]}")

    # Magic's own substrate node, where it writes one, is the body of the nfets above it.
    if "VSUBS" not in kit_ports and any(_fold(node, "") != node for line in fields for node in line[1:]):
        bulk = {net_of(device.bulk) for device in transistors(kit_block) if "nfet" in device.model}
        if len(bulk) != 1:
            raise NetlistError(f"the kit netlist's nfets sit on {len(bulk)} bulk nets, expected one")
        bulk = next(port for port in kit_ports if net_of(port) in bulk)
        fields = [[line[0]] + [_fold(node, bulk) for node in line[1:]] for line in fields]
        ports = list(dict.fromkeys(_fold(port, bulk) for port in ports))
        substrate = _fold(substrate, bulk) if substrate else substrate
    if sorted(ports) != sorted(kit_ports):
        raise NetlistError(f"ports {' '.join(ports)} differ from the kit's {' '.join(kit_ports)}")

    devices = [line for line in fields if line[0][0].upper() in "XM"]
    compare_devices(transistors(kit_block), transistors("\n".join(" ".join(line) for line in devices)))

    parasitics = []
    for line in fields:
        if line[0][0].upper() not in "RC":
            continue
        number = value(line[3]) if len(line) == 4 else math.nan
        if not math.isfinite(number) or number < 0 or (line[0][0].upper() == "R" and number == 0):
            raise NetlistError(f"parasitic line {' '.join(line)} is not two nodes and a good value")
        # A net with several port labels gets a node of its name at each, and the resistors between them
        # become loops on one node in SPICE, which carry nothing. ext2spice writes a capacitor under 1 aF
        # as 0, and those lines are left out.
        if line[1] != line[2] and number > 0:
            parasitics.append([line[0][0].upper(), line[1], line[2], number])

    # Magic writes the coupling capacitors in hash order, which changes from run to run.
    parasitics.sort(key=lambda item: (item[0] != "R", *sorted(item[1:3]), item[3]))
    if moved:
        parasitics = _unmove(parasitics, moved, grounded or {}, substrate)

    # Capacitance is written to 0.01 aF, the resolution of Magic's own netlist.
    lines, counts = [], Counter()
    for kind, first, second, number in parasitics:
        written = f"{round(number * 1e15, 5):.6g}f" if kind == "C" else f"{number:.6g}"
        lines.append(f"{kind}{counts[kind]} {first} {second} {written}")
        counts[kind] += 1

    body = [" ".join(line) for line in devices] + lines
    return "\n".join([header, f".subckt {cell} {' '.join(kit_ports)}", *body, ".ends"]) + "\n"


def _unmove(parasitics, moved, grounded, substrate):
    """Give every net of a resistance extraction the capacitance of the C-only extraction again.

    extresist copies the coupling capacitance of each net it splits onto the substrate, spread over the
    net's nodes, while ext2spice still writes the coupling itself for a net that keeps its name (Magic
    issue 550) and drops the net's own substrate capacitance for a net it renames. So we write each split
    net's substrate capacitance afresh: its own from the .ext file plus the coupling no longer written as
    such, spread in extresist's proportion (nodes with a negative share get none).
    """
    split = {net_of(node) for node in moved} - {net_of(substrate)}
    spread, kept, own = Counter(), Counter(), Counter()
    for node in sorted(moved):
        spread[net_of(node)] += moved[node]
    for name, capacitance in sorted(grounded.items()):
        own[net_of(name)] += capacitance
    for kind, first, second, number in parasitics:
        if kind == "C" and substrate not in (first, second) and net_of(first) != net_of(second):
            for node in (first, second):
                if net_of(node) in split:
                    kept[net_of(node)] += number

    corrected = []
    for kind, first, second, number in parasitics:
        other = second if first == substrate else first
        if not (kind == "C" and substrate in (first, second) and net_of(other) in split):
            corrected.append([kind, first, second, number])
    for net in sorted(split):
        # The two files round to 0.01 aF, so a small overdraw is rounding.
        if kept[net] > spread[net] * 1.001 + 1e-19:
            raise NetlistError(f"net {net} keeps {kept[net]:.4g} F of coupling, more than the "
                               f"{spread[net]:.4g} F extresist spread")
        total = max(spread[net] - kept[net], 0.0) + own[net]
        weights = {node: max(moved[node], 0.0) for node in moved if net_of(node) == net}
        if sum(weights.values()) == 0:
            weights = dict.fromkeys(weights, 1.0)
        scale = total / math.fsum(weights.values())
        corrected += [["C", node, substrate, weight * scale] for node, weight in sorted(weights.items())
                      if weight * scale >= 1e-20]
    return corrected


def _fold(node, bulk):
    return bulk + node[len("VSUBS"):] if node == "VSUBS" or node.startswith("VSUBS.") else node


def net_capacitance(path, cell, net):
    """Total parasitic capacitance (F) of a net: every capacitor with one end on the net, to any other node."""
    try:
        block, ports = subcircuit(Path(path).read_text(), cell)
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    wanted = net_of(net)
    total, seen = 0.0, wanted in {net_of(port) for port in ports}
    for fields in elements(block):
        ends = [net_of(node) == wanted for node in fields[1:3]]
        seen = seen or any(net_of(node) == wanted for node in fields[1:-1])
        if fields[0][0].upper() == "C" and len(fields) == 4 and ends[0] != ends[1]:
            total += value(fields[3])
    if not seen:
        raise NetlistError(f"{path}: {cell} has no net {net}")
    return total


# resistance network of one net

@dataclass(frozen=True)
class Terminal:
    node: str
    device: str
    model: str
    role: str
    gate: str
    other: str
    width: float
    length: float
    location: tuple


@dataclass(frozen=True)
class Network:
    cell: str
    net: str
    nodes: dict
    resistors: tuple
    terminals: tuple
    port: tuple
    labels: tuple


def resistance_network(kit, cell, net, access=None):
    """Magic's extresist network of one net, with node positions in microns and the device terminals on it.

    The net gets a single port, at access (x, y in microns) where given and at the centre of its first
    port label otherwise, and the node named as the net sits there.
    """
    try:
        kit_devices = transistors(subcircuit(kit.cell_spice.read_text(), cell)[0])
        layout = Path(kit.mag(cell)).read_text(errors="replace")
        unit = magic.unit_um(kit)
        boxes = magic.port_labels(layout, net)
        if not boxes:
            raise NetlistError(f"layout has no port label {net}")
        if access is None:
            place = ((boxes[0][0] + boxes[0][2]) / 2, (boxes[0][1] + boxes[0][3]) / 2)
        else:
            place = (access[0] / unit, access[1] / unit)
        result = magic.run(kit, cell, "rc_output", net=net, netlist=False, port=place)
        if result.unit_um != unit:
            raise NetlistError(f"Magic reported {result.unit_um} and {unit} um per layout unit")
        devices = {device.box: device for device in magic.devices(result.folder / f"{cell}.ext", unit)}
        nodes, resistors, records = magic.resistance_records(result.folder / f"{cell}.res.ext", unit)
    except (KitError, NetlistError, magic.MagicError) as error:
        raise NetlistError(f"{cell}: {error}") from None

    wanted = net_of(net)
    nodes = {name: entry for name, entry in nodes.items() if net_of(name) == wanted}
    if any(len(places) != 1 for places, _ in nodes.values()):
        raise NetlistError(f"{cell}: Magic placed a node of net {net} at more than one point")
    positions = {name: places[0] for name, (places, _) in nodes.items()}
    resistors = tuple(resistor for resistor in resistors if net_of(resistor[0]) == wanted)
    if not positions or not resistors:
        raise NetlistError(f"{cell}: Magic wrote no resistance network for net {net}")
    if any(a not in positions or b not in positions for a, b, _ in resistors):
        raise NetlistError(f"{cell}: a resistor of net {net} ends on a node Magic did not place")
    if net not in positions:
        raise NetlistError(f"{cell}: the port of net {net} has no node in the network")

    sizes = Counter((device.model, round(device.width, 4), round(device.length, 4)) for device in kit_devices)
    terminals = []
    for model, box, bulk, gate, diffusions in records:
        device = devices.get(box)
        if device is None or device.model != model:
            raise NetlistError(f"{cell}: resistance records name a device at {box} that the extraction lacks")
        if (model, round(device.width, 4), round(device.length, 4)) not in sizes:
            raise NetlistError(f"{cell}: device {model} w={device.width:g} l={device.length:g} um "
                               f"is not in the kit netlist")
        location = (round(box[0] * unit, 6), round(box[1] * unit, 6))
        label = f"{model} at ({location[0]:g}, {location[1]:g})"
        roles = [("gate", gate, ""), ("bulk", bulk, ""),
                 ("diffusion", diffusions[0], diffusions[1]), ("diffusion", diffusions[1], diffusions[0])]
        for role, node, other in roles:
            if net_of(node) != wanted:
                continue
            if node not in positions:
                raise NetlistError(f"{cell}: terminal {node} of {label} has no node in the network")
            terminals.append(Terminal(node, label, model, role, net_of(device.gate), net_of(other),
                                      device.width, device.length, location))
    magic.finish(result)
    labels = tuple(tuple(round(value * unit, 6) for value in box) for box in boxes)
    return Network(cell, net, positions, resistors, tuple(terminals), positions[net], labels)


def nearest_node(network, x, y):
    """The network node closest to a point (microns)."""
    return min(sorted(network.nodes), key=lambda name: math.dist(network.nodes[name], (x, y)))


def effective_resistance(network, node_a, node_b):
    """Resistance (ohm) between two nodes of a network, from its conductance Laplacian."""
    for node in (node_a, node_b):
        if node not in network.nodes:
            raise NetlistError(f"net {network.net} has no node {node}")

    # zero-ohm resistors merge their ends
    group = {node: node for node in network.nodes}

    def root(node):
        while group[node] != node:
            group[node] = group[group[node]]
            node = group[node]
        return node

    for a, b, ohms in network.resistors:
        if ohms < 0 or not math.isfinite(ohms):
            raise NetlistError(f"resistor {a} to {b} of {ohms} ohm")
        if ohms == 0:
            group[root(a)] = root(b)
    start, end = root(node_a), root(node_b)
    if start == end:
        return 0.0

    neighbours = {}
    for a, b, ohms in network.resistors:
        a, b = root(a), root(b)
        if ohms > 0 and a != b:
            neighbours.setdefault(a, set()).add(b)
            neighbours.setdefault(b, set()).add(a)
    reached, queue = {end}, deque([end])
    while queue:
        for other in neighbours.get(queue.popleft(), ()):
            if other not in reached:
                reached.add(other)
                queue.append(other)
    if start not in reached:
        raise NetlistError(f"nodes {node_a} and {node_b} of net {network.net} are not connected")

    # Ground the far node and drive one ampere into the near one.
    index = {node: number for number, node in enumerate(sorted(reached - {end}))}
    laplacian = np.zeros((len(index), len(index)))
    for a, b, ohms in network.resistors:
        a, b = root(a), root(b)
        if ohms == 0 or a == b or a not in reached:
            continue
        for here, there in ((a, b), (b, a)):
            if here in index:
                laplacian[index[here], index[here]] += 1 / ohms
                if there in index:
                    laplacian[index[here], index[there]] -= 1 / ohms
    current = np.zeros(len(index))
    current[index[start]] = 1.0
    return float(np.linalg.solve(laplacian, current)[index[start]])


# operating point against the plain netlist

def op_check(kit, cell, extracted_path, plain_path, vdd, temp, process="tt", held=None, tolerance=1e-3):
    """Output voltage with every input low and with every input high, plain against extracted.

    A latch in its hold state has no single operating point, so every clock input must be held at a
    level given in held (pin to 0 or 1) for both states. Returns {"low": (plain, extracted), "high": (...)}
    in volts and fails when a pair differs by more than the tolerance.
    """
    held = held or {}
    try:
        layout_pins = magic.pins(kit.mag(cell))
    except KitError as error:
        raise NetlistError(f"{cell}: {error}") from None
    clocks = [pin.name for pin in layout_pins if pin.direction == "input" and pin.use == "clock"]
    unheld = [pin for pin in clocks if pin not in held]
    if unheld:
        raise NetlistError(f"{cell}: clock input {unheld[0]} needs a held level for the operating point check")
    inputs = [pin.name for pin in layout_pins if pin.direction == "input" and pin.name not in held]
    outputs = [pin.name for pin in layout_pins if pin.direction == "output"]
    supplies = {pin.name: (vdd if pin.use == "power" else 0.0)
                for pin in layout_pins if pin.use in ("power", "ground")}
    supplies.update({pin: vdd * level for pin, level in held.items()})
    if not inputs or len(outputs) != 1:
        raise NetlistError(f"{cell}: layout labels {len(inputs)} free inputs and {len(outputs)} outputs")
    output = outputs[0]

    voltages = {}
    for flavour, path in (("plain", plain_path), ("extracted", extracted_path)):
        path = Path(path).resolve()
        if not path.is_file():
            raise NetlistError(f"{cell}: netlist {path} is missing")
        netlist_ports = ports(path, cell)
        unknown = set(netlist_ports) - set(supplies) - set(inputs) - {output}
        if unknown:
            raise NetlistError(f"{path}: port {sorted(unknown)[0]} is not a pin of the layout")
        states = []
        for name, level in (("low", 0.0), ("high", vdd)):
            states += [f"alter v_{pin.lower()} dc={level:g}" for pin in inputs]
            states += ["op", f"wrdata {name}.dat v({output.lower()})", "destroy all"]
        text = spice.render(
            "leakage.sp", cell=cell, flavour=f"{flavour} op check", corner=process,
            models=spice.model_block(kit.models, process), netlist=str(path), temp=f"{temp:g}",
            supplies="\n".join(f"v_{pin.lower()} {pin.lower()} 0 {volts:g}" for pin, volts in supplies.items()),
            inputs="\n".join(f"v_{pin.lower()} {pin.lower()} 0 0" for pin in inputs),
            ports=" ".join(port.lower() for port in netlist_ports), output_node=output.lower(),
            states="\n".join(states))
        try:
            result = spice.run(spice.Deck(text=text, outputs=("low.dat", "high.dat"), name=f"{cell}_op"))
        except spice.SpiceError as error:
            raise NetlistError(f"{cell}: {flavour} op check: {error}") from None
        voltages[flavour] = {name: float(result[f"{name}.dat"][f"v({output.lower()})"][0])
                             for name in ("low", "high")}

    pairs = {name: (voltages["plain"][name], voltages["extracted"][name]) for name in ("low", "high")}
    for name, (plain_volts, extracted_volts) in pairs.items():
        if abs(plain_volts - extracted_volts) > tolerance:
            raise NetlistError(f"{cell}: with every input {name}, {output} is {extracted_volts:.4f} V extracted "
                               f"and {plain_volts:.4f} V plain")
    return pairs
