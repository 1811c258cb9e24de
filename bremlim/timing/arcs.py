"""What the combinational cells and the latch share: cell set-up, arcs, arc decks and edge figures."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..sim import measure, records, spice
from ..sim.table import interpolate
from ..errors import BremlimError

# the bound of linear interpolation between grid points
ARC_REL = 0.05
ARC_ABS = 2e-12
# Refine at 60% of the arc bound, because signoff simulates each check point again with its own solver
# settings and the two runs differ by up to about 1%.
REFINE_SHARE = 0.6


class CharacteriseError(BremlimError, RuntimeError):
    pass


@dataclass
class Setup:
    cell: str
    flavour: str
    corner: str
    netlist: Path
    ports: list
    models: str
    temp: float
    vdd: float
    supplies: dict
    thresholds: measure.Thresholds
    rails: tuple = ()
    reltol: str = "1e-4"
    # the deck templates that shape the cell's grid
    templates: tuple = ("arc.sp",)


@dataclass
class Arc:
    setup: Setup
    output: str
    related: str
    side: dict
    sense: str
    slews: list
    loads: list
    reference: dict
    results: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    candidates: list = field(default_factory=list)
    steady: bool = False
    power_pin: str = None
    step_share: int = 20
    timing_type: str = "combinational"
    # deck and measurement of arcs that are not run as one input toggling, such as a latch's enable
    render: object = None
    measurer: object = None
    latch: object = None
    # a latch data arc's setup, hold and pulse width tables
    constraints: list = field(default_factory=list)

    @property
    def label(self):
        return f"{self.setup.cell} {self.related}->{self.output}"


# deck rendering

def node(pin):
    return pin.lower()


def source_lines(levels):
    """A DC source per pin, named v_PIN, from pin names to volts."""
    return "\n".join(f"v_{node(pin)} {node(pin)} 0 {volts:g}" for pin, volts in levels.items())


def side_lines(side, vdd):
    return source_lines({pin: vdd * level for pin, level in side.items()})


def port_nodes(ports, output):
    """Subcircuit nodes, with the output on its own node ahead of the sense source."""
    return " ".join(f"{node(port)}_cell" if port == output else node(port) for port in ports)


def estimate_transition(arc, slew, load):
    """A time scale for the run length, from the shipped tables (only sizes the record)."""
    values = []
    for name in ("rise_transition", "fall_transition"):
        table = arc.reference.get(name)
        if table is None:
            continue
        value = interpolate(table["index_1"], table["index_2"], table["values"], slew * 1e9, load * 1e12)
        values.append(value * 1e-9)
    return max([2e-11, *values])


def output_settle(arc, slew, load):
    """Quiet time after an input edge that moves the output: its ramp and twelve output transitions."""
    return measure.ramp_duration(slew, arc.setup.thresholds, True) + 12 * estimate_transition(arc, slew, load) + 1e-9


def largest_step(arc, slew, load):
    # A twentieth of the output transition keeps delay, slew and charge within 0.2% of a run
    # at a fortieth of the input ramp, at a fifth of its CPU time.
    return min(max(estimate_transition(arc, slew, load) / arc.step_share, 1e-12), 5e-11)


def point_timing(arc, slew, load):
    ramp = measure.ramp_duration(slew, arc.setup.thresholds, True)
    half = output_settle(arc, slew, load)
    if arc.steady:
        half = max(half, STEADY_SPAN + STEADY_LEAKAGE_SPAN)
    first = 5e-11
    second = first + half
    stop = second + half
    maximum_step = largest_step(arc, slew, load)
    if arc.steady:
        # The long steady records would take thirteen times the CPU at the output's step, and
        # their energies move by under 0.4% between the two steps.
        maximum_step = 5e-11
    timing = {"ramp": ramp, "first": first, "second": second, "stop": stop, "step": maximum_step}
    # Round to the digits the deck is written with, so that the edges in the record and here agree.
    return {name: float(f"{value:.12e}") for name, value in timing.items()}


def arc_signals(arc):
    setup = arc.setup
    supplies = " ".join(f"i(v_{node(pin)})" for pin in setup.supplies)
    return f"v({node(arc.related)}) v({node(arc.output)}) i(vsense) i(vin) {supplies}"


def run_lines(comment, timing, load, second, stop, step, name, signals):
    """The control lines of one run of arc.sp: its parameters, the transient and the record it writes."""
    return [comment,
            f"alterparam ramp={timing['ramp']:.12e}",
            f"alterparam load={load:.12e}",
            f"alterparam tfirst={timing['first']:.12e}",
            f"alterparam tsecond={second:.12e}",
            "reset",
            f"tran {step:.12e} {stop:.12e} 0 {step:.12e}",
            f"wrdata {name} {signals}",
            "destroy all"]


def render_arc(arc, side, lines, falling_first, name):
    """arc.sp for an arc with the given control lines; falling_first starts the input high."""
    setup = arc.setup
    levels = ("0", f"{setup.vdd:g}")
    v_start, v_end = levels[::-1] if falling_first else levels
    text = spice.render(
        "arc.sp", cell=setup.cell, related=arc.related, output=arc.output, flavour=setup.flavour,
        corner=setup.corner, models=setup.models, netlist=str(setup.netlist),
        temp=f"{setup.temp:g}", reltol=setup.reltol, supplies=source_lines(setup.supplies),
        related_node=node(arc.related), v_start=v_start, v_end=v_end,
        side=side_lines(side, setup.vdd), ports=port_nodes(setup.ports, arc.output),
        output_node=node(arc.output), points="\n".join(lines))
    return text, name + ("_falling_first" if falling_first else "")


def arc_deck(arc, points, side=None, extra=(), falling_first=False):
    """One deck for the points of an arc; extra names further vectors to write with each point.

    falling_first starts the input high and stops each run where its second edge would begin, so that the
    falling edge starts from the DC operating point of its own start state.
    """
    setup = arc.setup
    signals = " ".join([arc_signals(arc), *extra])
    lines, outputs = [], []
    for number, (slew, load) in enumerate(points):
        timing = point_timing(arc, slew, load)
        name = f"point{number:03d}.dat"
        stop = timing["second"] if falling_first else timing["stop"]
        lines += run_lines(f"* slew {slew:.12e} load {load:.12e}", timing, load, timing["second"], stop,
                           timing["step"], name, signals)
        outputs.append(name)
    text, name = render_arc(arc, arc.side if side is None else side, lines, falling_first,
                            f"{setup.cell}_{arc.related}")
    return spice.Deck(text=text, outputs=tuple(outputs), name=name)


# measurement of one run

def window_slice(data, start, stop):
    """Samples from the last one at or before start up to, but not at, stop, where the next edge begins."""
    time = data["time"]
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop, side="left"))
    return {name: values[first:last] for name, values in data.items()}


def supply_current(setup, data):
    """The current the powered supplies deliver, summed in the order of the cell's pg_pins."""
    return sum(-data[f"i(v_{node(pin)})"] for pin, volts in setup.supplies.items() if volts > 0)


def halves(arc, data, slew, load, falling_first=False):
    """Each half record with its input edge, the ramp start, and the supply current and leakage.

    A falling-first run has one half, its input falling at the first edge."""
    timing = point_timing(arc, slew, load)
    data = dict(data, supply=supply_current(arc.setup, data))
    spans = ((True, 0.0, timing["second"], timing["first"]),
             (False, timing["second"], timing["stop"], timing["second"]))
    if falling_first:
        spans = ((False, 0.0, timing["second"], timing["first"]),)
    for input_rising, start, stop, edge in spans:
        part = window_slice(data, start, stop)
        tail = part["time"] >= stop - 0.05 * (stop - start)
        yield input_rising, start, edge, part, float(np.mean(part["supply"][tail]))


def edge_figures(arc, part, vin, input_current, edge, after, input_rising, output_rising, leakage, load):
    """Delay, slew, output current, energy and input charge of one edge in a part of a record with its
    supply current, the output current's window taken from the input ramp's start at edge."""
    setup = arc.setup
    time, current = part["time"], part["i(vsense)"]
    vout = part[f"v({node(arc.output)})"]
    window = measure.transition_window(time, current, edge)
    if output_rising and arc.power_pin is not None:
        drawn = {pin: -part[f"i(v_{node(pin)})"] for pin in setup.rails}
        measure.check_rails(time, drawn, arc.power_pin, measure.signed_charge(time, current, window), window)
    return {
        "delay": measure.delay(time, vin, vout, setup.vdd, input_rising, output_rising, setup.thresholds, after=after),
        "transition": measure.slew(time, vout, setup.vdd, output_rising, setup.thresholds, after=after),
        "charge": measure.charge(time, current, window),
        "squared_charge": measure.squared_charge(time, current, window),
        "peak": measure.peak(time, current, window),
        "window": [window[0] - edge, window[1] - edge],
        # Half of C V^2 comes off each edge, the Liberty split that the kit's tables use too, so the
        # switching power an STA tool adds per transition is not counted twice.
        "energy": measure.energy(time, part["supply"], setup.vdd, window, leakage_current=leakage,
                                 load_capacitance=load / 2, charges_load=True),
        "input_capacitance": measure.pin_capacitance(time, -input_current, setup.vdd, window),
        "input_rising": input_rising,
    }


def measure_point(arc, data, slew, load, falling_first=False):
    figures = {}
    for input_rising, start, edge, part, leakage in halves(arc, data, slew, load, falling_first):
        output_rising = input_rising == (arc.sense == "positive_unate")
        figures["rise" if output_rising else "fall"] = edge_figures(
            arc, part, part[f"v({node(arc.related)})"], part["i(vin)"], edge, start, input_rising, output_rising,
            leakage, load)
    return figures


# steady and settling spans

# An input edge that leaves the output still is counted over a fixed span from the start of its
# ramp, less the supply current of the 2 ns before the edge. The input current dies out within tens
# of picoseconds, but the supply current runs on while internal nodes settle, and some settle by
# subthreshold conduction for microseconds (isobufsrc_4 after A rises), so no span takes in all of it.
STEADY_SPAN = 10e-9
STEADY_LEAKAGE_SPAN = 2e-9

# energy past the window

# An output edge's energy is counted from the start of its input ramp until the output current stays
# under a thousandth of its peak (measure.transition_window), an input edge's with the output held over
# STEADY_SPAN from its ramp start. A node that only subthreshold conduction moves goes on drawing supply
# current past either window. At the first slew and the least load of each energy table, a run from the
# same start state goes on for SETTLING_SPAN at steps of up to SETTLING_STEP (ngspice's error control
# still shortens them through the edge), and the supply energy past the window above the run's final
# supply current is recorded with its share of the written edge.
SETTLING_SPAN = 10e-3
SETTLING_STEP = 20e-6
# A run counts as settled where its supply current over the second half moves by less than would carry
# this share of the edge's energy over that half.
SETTLED_SHARE = 0.01


def tail_energy(time, supply, vdd, start, window, energy, what):
    """Supply energy past window (from the edge's ramp start at start) above the final supply current.

    energy is the written energy of the edge; the run must have settled to SETTLED_SHARE of it."""
    time, supply = np.asarray(time, dtype=float), np.asarray(supply, dtype=float)
    end = float(time[-1])
    if not np.all(np.isfinite(supply)) or start + window[1] >= end:
        raise CharacteriseError(f"{what}: the settling run is garbled or ends inside the window")
    final = float(supply[-1])
    middle = float(np.interp(end / 2, time, supply))
    moving = abs(middle - final) * vdd * end / 2
    if moving > SETTLED_SHARE * abs(energy):
        raise CharacteriseError(f"{what}: the supply current still moves from {middle:.4g} A to {final:.4g} A over "
                                f"the second half of {end:.3g} s, {moving:.3g} J against an edge of {abs(energy):.3g} J")
    tail = measure.signed_charge(time, supply - final, (start + window[1], end)) * vdd
    return tail


def settling_row(pin, output, when, edge, point, window, energy, tail):
    return {"pin": pin, "output": output, "when": when, "edge": edge, "slew_s": point[0], "load_f": point[1],
            "window_s": list(window), "energy_j": energy, "tail_j": tail,
            **records.rate_field("share", abs(tail) / abs(energy) if energy else math.inf,
                                 "the edge's written energy is zero, so its tail has no share")}


# grid points and reference tables

def grid_points(arc):
    return [(slew, load) for slew in arc.slews for load in arc.loads]


def capacitance_point(arc):
    """The grid point whose input charge gives the pin capacitance: about 0.1 ns slew at the least load."""
    slew = min(arc.slews, key=lambda value: abs(np.log(value / 1e-10)))
    return slew, arc.loads[0]


def reference_tables(group):
    tables = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = group["tables"].get(name)
        if table is not None:
            tables[name] = table
    return tables
