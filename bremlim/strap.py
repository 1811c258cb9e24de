"""Strap netlists: the cell with its output drains landed on the strap, and the pin access pick."""

import re
from pathlib import Path

import numpy as np

from . import netlist
from .peec import LoopSystem

# coupling written as K where |M| / sqrt(L1 L2) is above this
COUPLING = 0.01

# DC split for the pin access screen, at a frequency low enough for R to set it
SCREEN_FREQUENCY = 1e3


class StrapError(RuntimeError):
    pass


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# strap subcircuit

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
    """Each bar as R, L and a 0 V source in series, K where the bars couple, the net's C over the nodes.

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
    for i in range(len(strap.bars)):
        for j in range(i + 1, len(strap.bars)):
            coupling = inductance[i, j] / np.sqrt(inductance[i, i] * inductance[j, j])
            if abs(coupling) > COUPLING:
                lines.append(f"k{spice_name(strap.bars[i].name)}_{spice_name(strap.bars[j].name)} "
                             f"l{spice_name(strap.bars[i].name)} l{spice_name(strap.bars[j].name)} {coupling:.6f}")
    shares = node_area_shares(strap, names)
    for number, (value, other) in enumerate(capacitors):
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


def worst(values):
    """Index and value of the greatest entry; the first of equal ones."""
    if not values:
        raise StrapError("nothing to pick from")
    best = 0
    for k, value in enumerate(values):
        if not np.isfinite(value):
            raise StrapError(f"entry {k} is {value}")
        if value > values[best]:
            best = k
    return best, values[best]


def screen_access(candidates, build, groups):
    """Every candidate via position by its densest routing bar over both output edges.

    build(position) gives the strap with its pin access there; returns the rows and the worst one.
    """
    rows = []
    for position in candidates:
        strap = build(position)
        system = LoopSystem(strap)
        density = 0.0
        for event in ("rise", "fall"):
            routing, _ = bar_densities(strap, system, port_currents(groups, event))
            density = max(density, max(routing.values()))
        rows.append({"position": tuple(position), "density_a_per_um": density})
    index, _ = worst([row["density_a_per_um"] for row in rows])
    return rows, rows[index]
