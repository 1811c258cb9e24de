"""Strap netlists: the cell with its output drains landed on the strap, and the pin access pick."""

import re
from pathlib import Path

import numpy as np

from ..inputs import netlist
from ..peec import LoopSystem
from ..errors import BremlimError

# DC split for the pin access screen, at a frequency low enough for R to set it
SCREEN_FREQUENCY = 1e3


class StrapError(BremlimError, RuntimeError):
    pass


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# strap subcircuit

def bar_vectors(strap, instance="xdut"):
    """The ngspice vector of each bar's current, from its start node to its end node."""
    return {bar.name: f"i(v.{instance}.xstrap.v{spice_name(bar.name)})" for bar in strap.bars}


def node_names(strap, pin):
    """SPICE node of every strap node; an equiv group takes one name, the pin node the pin's."""
    index = strap.electrical_nodes()
    first = {}
    for node in strap.nodes:
        first.setdefault(index[node.name], node.name)
    names = {node.name: f"s_{spice_name(first[index[node.name]])}" for node in strap.nodes}
    names[pin] = "pin"
    for node in strap.nodes:
        if index[node.name] == index[pin]:
            names[node.name] = "pin"
    return names


def node_area_shares(strap, names):
    """Share of the routing bars' drawn area at each SPICE node, half a bar to each end."""
    shares = {}
    for bar in strap.bars:
        if bar.layer.startswith(("licon", "mcon")):
            continue
        a, b = strap.node(bar.start), strap.node(bar.end)
        area = bar.width * float(np.linalg.norm(a.position - b.position)) * 1e6
        for end in (bar.start, bar.end):
            shares[names[end]] = shares.get(names[end], 0.0) + area / 2
    total = sum(shares.values())
    if total <= 0:
        raise StrapError(f"strap {strap.name} has no routing bar to hold the net's capacitance")
    return {node: value / total for node, value in shares.items()}


def strap_subcircuit(name, strap, system, ports, pin, capacitors):
    """Each bar as R, L and a 0 V source in series, and the net's C over the nodes.

    The mutual inductance stays in the filament solve only. K lines between the bars made a strap run of
    isobufsrc_16 eight times slower and moved no bar's charge or squared charge by more than 2.2e-4 of
    the worst bar's.

    ports maps each port terminal's strap node to the subcircuit port it is wired to; capacitors are
    (value in F, other node) pairs, already outside the subcircuit's own nodes.
    """
    names = node_names(strap, pin)
    terminals = [names[node] for node in ports]
    inductance = system.bar_inductance()
    resistance = system.filaments.resistance
    lines = [f".subckt {name} {' '.join(terminals)} pin {' '.join(sorted({other for _, other in capacitors}))}"]
    for k, bar in enumerate(strap.bars):
        members = system.filaments.bar == k
        dc = 1.0 / np.sum(1.0 / resistance[members])
        a, b = names[bar.start], names[bar.end]
        tag = spice_name(bar.name)
        lines += [f"r{tag} {a} {tag}_r {dc:.12g}",
                  f"l{tag} {tag}_r {tag}_l {inductance[k, k]:.12g}",
                  f"v{tag} {tag}_l {b} 0"]
    # Capacitors to one other node are in parallel, so each strap node gets their sum. On isobufsrc_4
    # that leaves 210 capacitors of 870 and saves about a sixth of the run time.
    summed = {}
    for value, other in capacitors:
        summed[other] = summed.get(other, 0.0) + value
    shares = node_area_shares(strap, names)
    for number, (other, value) in enumerate(sorted(summed.items())):
        for node, share in sorted(shares.items()):
            lines.append(f"c{number}_{node} {node} {other} {value * share:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# pin access

def kind(device):
    return "pfet" if "pfet" in device.model else "nfet"


def port_currents(groups, event):
    """Current into each port for one output edge, shared by the drive width of its devices.

    groups holds, per port, the netlist devices whose drain it is. A falling output is pulled by the
    nfets, a rising one by the pfets; the total is 1 A.
    """
    wanted = "nfet" if event == "fall" else "pfet"
    widths = np.array([sum(device.width for device in group if kind(device) == wanted) for group in groups])
    if widths.sum() <= 0:
        raise StrapError(f"no {wanted} drives the output")
    return widths / widths.sum()


def bar_densities(strap, system, currents):
    """DC current per micron of width in each routing bar, and per cut in each contact."""
    filament = system.filament_currents(SCREEN_FREQUENCY, currents)
    per_bar = np.abs(np.bincount(system.filaments.bar, weights=filament.real, minlength=len(strap.bars)))
    routing = {bar.name: per_bar[k] / bar.width for k, bar in enumerate(strap.bars)
               if not bar.layer.startswith(("licon", "mcon"))}
    cuts = {bar.name: per_bar[k] for k, bar in enumerate(strap.bars) if bar.layer.startswith(("licon", "mcon"))}
    return routing, cuts


# Entries within a millionth of the greatest are equal, so that round-off never picks one.
TIE = 1e-6


def worst(values, tie=TIE):
    """Index and value of the greatest entry; the first of those within tie of it."""
    if not values:
        raise StrapError("nothing to pick from")
    for k, value in enumerate(values):
        if not np.isfinite(value):
            raise StrapError(f"entry {k} is {value}")
    greatest = max(values)
    best = next(k for k, value in enumerate(values) if value >= greatest * (1 - tie))
    return best, values[best]


def screen_access(candidates, build, groups):
    """Every candidate via position by its densest routing bar, the two output edges summed.

    build(position) gives the strap with its pin access there; returns the rows and the worst one.
    """
    rows = []
    for position in candidates:
        strap = build(position)
        system = LoopSystem(strap)
        # Both edges of a toggle pass through a bar, and its average limit takes their sum.
        total = {}
        for event in ("rise", "fall"):
            routing, _ = bar_densities(strap, system, port_currents(groups, event))
            for name, value in routing.items():
                total[name] = total.get(name, 0.0) + value
        point = (position.x, position.y) if hasattr(position, "x") else tuple(position)
        rows.append({"position": point, "density_a_per_um": max(total.values())})
    index, _ = worst([row["density_a_per_um"] for row in rows])
    return rows, rows[index]


# the cell netlist on its strap

def rewrite(block, cell, output, landing, strap_name, strap_nodes):
    """The cell subcircuit with each output drain on its port node and the strap instance added.

    landing maps a device name to the SPICE node its output terminal moves to. Resistors inside the
    output net are dropped and its pieces joined, since the strap stands for them, and the
    capacitors on the net are taken out and returned as (value, other node) for the strap.
    """
    head = block.splitlines()[0]
    body, capacitors, moved = [], [], set()
    for fields in netlist.elements(block):
        name, kind_letter = fields[0], fields[0][0].upper()
        count = 4 if kind_letter in "XM" else 2
        nodes = fields[1:1 + count]
        on_output = [netlist.net_of(node) == output for node in nodes]
        if kind_letter == "R" and all(on_output):
            continue
        if kind_letter == "C" and any(on_output):
            if not all(on_output):
                capacitors.append((netlist.value(fields[3]), nodes[1] if on_output[0] else nodes[0]))
            continue
        nodes = [output if hit else node for node, hit in zip(nodes, on_output)]
        if kind_letter in "XM":
            diffusions = [k for k in (0, 2) if on_output[k]]
            if name in landing:
                if len(diffusions) != 1:
                    raise StrapError(f"{cell}: device {name} does not have one diffusion on {output}")
                nodes[diffusions[0]] = landing[name]
                moved.add(name)
            elif diffusions:
                raise StrapError(f"{cell}: device {name} has a diffusion on {output} but lands on no port")
        body.append(" ".join([name, *nodes, *fields[1 + count:]]))
    missing = sorted(set(landing) - moved)
    if missing:
        raise StrapError(f"{cell}: devices {', '.join(missing)} are not in the netlist")
    others = sorted({other for _, other in capacitors})
    body.append(f"xstrap {' '.join(strap_nodes)} {output} {' '.join(others)} {strap_name}")
    return "\n".join([head, *body, f".ends {cell}"]) + "\n", capacitors


def via_node(strap):
    """The li1 node under the pin access via."""
    for bar in strap.bars:
        if bar.layer == "mcon":
            return bar.start
    raise StrapError(f"strap {strap.name} has no via")


def build(kit, cell, pin, netlist_path, folder, stack=None, position=None, reason="as given"):
    """Place the pin access, solve the strap and write folder/CELL.spice; returns what was built.

    position (nm) places the via, for the reason given; without one it goes where the DC screen finds
    the densest bar.
    """
    from . import layout

    block, _ = netlist.subcircuit(netlist.text_with_includes(netlist_path), cell)
    net_layout = layout.read_net(cell, pin, kit)
    matched = layout.match_devices(net_layout, netlist_path)
    by_name = {device.name: device for device in netlist.transistors(block)}
    groups = [[by_name[name] for name in matched[cluster.name]] for cluster in net_layout.clusters]

    def at(position):
        return layout.with_pin_access(net_layout, position, stack)

    if position is None:
        rows, chosen = screen_access(net_layout.candidates, at, groups)
        placed = f"the densest of {len(rows)} candidate positions on the track grid"
    else:
        rows, chosen = [], {"position": tuple(position)}
        placed = reason
    strap = at(chosen["position"])
    system = LoopSystem(strap)

    terminals = [port.plus for port in strap.ports]
    cell_nodes = [f"strap_{spice_name(port.name)}" for port in strap.ports]
    landing = {name: cell_nodes[k] for k, cluster in enumerate(net_layout.clusters) for name in matched[cluster.name]}
    strap_name = f"{cell}__strap"
    text, capacitors = rewrite(block, cell, pin, landing, strap_name, cell_nodes)
    subcircuit = strap_subcircuit(strap_name, strap, system, terminals, strap.ports[0].minus, capacitors)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    x, y = (value / 1000 for value in chosen["position"])
    header = (f"* {cell} on its output strap, generated by bremlim.strap from {netlist_path}; do not edit.\n"
              f"* Pin access via at ({x:.3f}, {y:.3f}) um, {placed}.\n")
    path.write_text(header + text + subcircuit)
    return {"path": path, "strap": strap, "system": system, "position": chosen["position"], "screen": rows,
            "net_layout": net_layout, "matched": matched, "capacitance": sum(value for value, _ in capacitors)}


# Magic's resistance of the same net

def to_via_resistance(strap):
    """DC resistance from each port's terminal to the li1 under the via, the other ports open."""
    via = via_node(strap)
    to_via = type(strap)(strap.name, strap.nodes, strap.bars,
                         [type(port)(port.name, port.plus, via) for port in strap.ports],
                         strap.subdivision, strap.frequencies, strap.equiv)
    impedance = LoopSystem(to_via).port_impedance(SCREEN_FREQUENCY)
    return [float(impedance[k, k].real) for k in range(len(strap.ports))]


def magic_clusters(network):
    """Magic's node under each drain contact cluster: the node its device terminals hang from."""
    terminals = {terminal.node for terminal in network.terminals if terminal.role == "diffusion"}
    found = {}
    for a, b, _ in network.resistors:
        for here, there in ((a, b), (b, a)):
            if there in terminals and here not in terminals:
                found[here] = network.nodes[here]
    return found


def magic_comparison(kit, strap, net_layout, position):
    """DC resistance from each drain cluster to the li1 under the via, ours against Magic's extresist."""
    ours = to_via_resistance(strap)
    network = netlist.resistance_network(kit, net_layout.cell, net_layout.pin,
                                         access=tuple(value / 1000 for value in position))
    candidates = magic_clusters(network)
    rows, taken = [], set()
    for k, cluster in enumerate(net_layout.clusters):
        # Magic puts the node of a drain at the centre of one of its contacts.
        cuts = [(cut.bbox().center().x / 1000, cut.bbox().center().y / 1000) for cut in cluster.contacts]
        found = [name for name, place in candidates.items()
                 if any(np.hypot(place[0] - x, place[1] - y) < 0.011 for x, y in cuts)]
        if len(found) != 1 or found[0] in taken:
            raise StrapError(f"{net_layout.cell}: drain cluster {cluster.name} has {len(found)} Magic nodes "
                             f"at its contacts ({', '.join(found) or 'none'})")
        node = found[0]
        taken.add(node)
        magic_ohms = netlist.effective_resistance(network, node, network.net)
        hanging = {b if a == node else a for a, b, _ in network.resistors if node in (a, b)}
        gates = sorted(terminal.gate for terminal in network.terminals
                       if terminal.role == "diffusion" and terminal.node in hanging)
        rows.append({"cluster": cluster.name, "magic_node": node, "ours_ohm": ours[k], "magic_ohm": magic_ohms,
                     "error": ours[k] / magic_ohms - 1, "magic_gates": gates})
    return rows


# a 2-D solve of the same li1

SHEET_STEP_UM = 0.005


def sheet_comparison(strap, net_layout, position, stack=None):
    """DC resistance from each drain cluster to the li1 under the via, ours against a 2-D solve of the li1."""
    from ..peec import load_stack
    from .sheet import resistances

    stack = stack or load_stack()
    ours = to_via_resistance(strap)

    def box(shape):
        bounds = shape.bbox()
        return (bounds.left / 1000, bounds.bottom / 1000, bounds.right / 1000, bounds.top / 1000)

    rects = [box(piece) for piece in net_layout.raw_pieces]
    groups = [[(box(cut), stack[f"licon_{cluster.kind}"].resistance_ohm_per_cut) for cut in cluster.contacts]
              for cluster in net_layout.clusters]
    half = stack["mcon"].cut_um / 2
    x, y = (value / 1000 for value in position)
    sheet = resistances(rects, stack["li1"].sheet_ohm_per_sq, groups, (x - half, y - half, x + half, y + half),
                        SHEET_STEP_UM)
    return [{"cluster": cluster.name, "ours_ohm": ours[k], "sheet_ohm": sheet[k], "error": ours[k] / sheet[k] - 1}
            for k, cluster in enumerate(net_layout.clusters)]
