"""The isolation latch: write phases, the enable arc, constraint searches, pulse width and held-state leakage."""

import math
from bisect import bisect_right
from dataclasses import dataclass, field, replace

import numpy as np

from . import arcs, logic
from .arcs import ARC_ABS, ARC_REL, REFINE_SHARE
from ..inputs import grids
from ..sim import measure, spice
from ..sim.table import additions, checkpoints, interpolate, interpolation_error, midpoints
from ..errors import BremlimError

# Q must lie within this share of the supply of its rail before a measured edge and where a run is judged.
RAIL_SHARE = 0.1
# A stored Q may move by at most this share of the supply after the data changes, for hold to be met.
DISTURBANCE = 0.1
# Edges that only lead up to a measurement take the least slew of the kit's index.
QUICK_SLEW = 10e-12
# Quiet time after a lead-up edge, several times the longest internal delay of the cell.
SETTLE = 1e-9
FIRST_EDGE = 1e-10
# Each search halves its interval this often, which leaves under 1 ps of the widest interval (12 ns).
SEARCH_STEPS = 14
# A stored state is held this long, with steps this long once it is still, before its supply current is
# read. In a plain run the VPWR current was still about 30 times its final value 8 ns after the last
# edge, and moved by under 0.3% from 0.1 ms to 1 ms.
LEAKAGE_HOLD = 1e-3
LEAKAGE_STEP = 20e-6
# the share of the hold after which each supply current must stay within STEADY_SHARE of its last value
STEADY_FROM = 0.5
STEADY_SHARE = 0.01
# runs a deck in the searches; loading the models costs about as much as one run
SEARCH_CHUNK = 10
GROUPS = {"setup": "setup_falling", "hold": "hold_falling", "pulse": "min_pulse_width"}
# Slews of a committed constraint index lie at least this far apart, so that each prints apart in ns at
# the seven digits of the Liberty writer.
MIN_SPACING = 1e-14
# Setup and hold bend hard between the kit's first two slews and took four passes in both netlists, so
# these tables may take more passes than the NLDM grid.
CONSTRAINT_REFINEMENTS = 8


class LatchError(BremlimError, RuntimeError):
    pass


@dataclass(frozen=True)
class Latch:
    """The pins of a latch cell: enable high opens it, data_in passes to the output while it is open."""
    data: str
    enable: str
    output: str
    names: tuple
    slews: tuple
    pulse_slews: tuple
    degrade: float


def latch_of(shipped):
    """The latch pins and the constraint indices of a shipped latch cell."""
    sequential = shipped.get("sequential") or {}
    if sequential.get("kind") != "latch":
        raise LatchError(f"{shipped['name']} has no latch group")
    enable, data = sequential.get("enable", ""), sequential.get("data_in", "")
    pins = shipped["pins"]
    if enable not in pins or data not in pins:
        raise LatchError(f"{shipped['name']}: the latch enable {enable!r} and data {data!r} must each be a pin")
    outputs = [name for name, pin in pins.items() if pin.get("direction") == "output"]
    if len(outputs) != 1 or pins[outputs[0]].get("function") != sequential["names"][0]:
        raise LatchError(f"{shipped['name']}: one output must give the latch state {sequential['names'][0]}")
    setup_group = _constraint_group(shipped, data, "setup_falling")
    pulse_group = _constraint_group(shipped, enable, "min_pulse_width")
    table = setup_group["tables"]["rise_constraint"]
    if table.get("index_1") != table.get("index_2"):
        raise LatchError(f"{shipped['name']}: the setup index of {enable} and {data} differ, which is not handled")
    degrades = {group.get("violation_delay_degrade_pct") for group in (setup_group, pulse_group)}
    if None in degrades or len(degrades) != 1:
        raise LatchError(f"{shipped['name']}: setup_falling of {data} and min_pulse_width of {enable} must state "
                         f"one violation_delay_degrade_pct, not {sorted(degrades, key=str)}")
    degrade = degrades.pop()
    return Latch(data=data, enable=enable, output=outputs[0], names=tuple(sequential["names"]),
                 slews=tuple(value * 1e-9 for value in table["index_1"]),
                 pulse_slews=tuple(value * 1e-9 for value in pulse_group["tables"]["rise_constraint"]["index_1"]),
                 degrade=float(degrade) / 100)


def _constraint_group(shipped, pin, timing_type):
    for group in shipped["pins"][pin].get("timing", []):
        if group.get("timing_type") == timing_type:
            return group
    raise LatchError(f"{shipped['name']}: the shipped library has no {timing_type} group on {pin}")


# stimulus

@dataclass(frozen=True)
class Edge:
    """An input edge, timed at its input threshold crossing."""
    pin: str
    time: float
    rising: bool
    slew: float


def ramp(edge, thresholds):
    """Start and length of an edge's ramp."""
    length = measure.ramp_duration(edge.slew, thresholds, edge.rising)
    share = thresholds.input_rise if edge.rising else 1 - thresholds.input_fall
    return edge.time - share * length, length


def corners(start, edges, thresholds):
    """(time, share of the swing) corners of one input: its ramps added up and clipped to the rails.

    A pulse shorter than its own edges then reaches only part of the swing, as in signoff's own runs.
    There are always 1 + 2 edges corners, so every run of a deck fills the same parameters.
    """
    shapes = []
    for edge in edges:
        begin, length = ramp(edge, thresholds)
        if begin <= 0:
            raise LatchError(f"{edge.pin} edge at {edge.time:.4g} s starts before the run does")
        shapes.append((begin, length, 1 if edge.rising else -1))
    times = sorted(time for begin, length, _ in shapes for time in (begin, begin + length))
    for number in range(1, len(times)):
        times[number] = max(times[number], times[number - 1] + 1e-15)

    def level(time):
        moved = sum(sign * min(1.0, max(0.0, (time - begin) / length)) for begin, length, sign in shapes)
        return min(1.0, max(0.0, start + moved))

    return [(0.0, float(start))] + [(time, level(time)) for time in times]


def _parameter(pin, kind, number):
    return f"{arcs.node(pin)}_{kind}{number}"


@dataclass
class Run:
    """One transient of a latch deck: input levels at the start, edges, load and length."""
    levels: dict
    edges: list
    load: float
    stop: float
    step: float
    marks: dict = field(default_factory=dict)


def edge_counts(run, pins):
    return {pin: len([edge for edge in run.edges if edge.pin == pin]) for pin in pins}


def deck(setup, latch, kind, runs):
    """One deck for runs that share their edge count on each input."""
    pins = (latch.data, latch.enable)
    counts = edge_counts(runs[0], pins)
    for run in runs:
        if edge_counts(run, pins) != counts:
            raise LatchError(f"{setup.cell} {kind}: the runs of one deck must move each input as often")
    parameters, stimulus = [], []
    for pin in pins:
        names = [(_parameter(pin, "t", number), _parameter(pin, "v", number)) for number in range(counts[pin] * 2 + 1)]
        parameters.append(".param " + " ".join(f"{time}={number}n {level}=0" if number else f"{level}=0"
                                               for number, (time, level) in enumerate(names)))
        text = " ".join(f"0 {{{level}}}" if number == 0 else f"{{{time}}} {{{level}}}"
                        for number, (time, level) in enumerate(names))
        stimulus.append(f"v_{arcs.node(pin)} {arcs.node(pin)} 0 pwl({text})")
    guided = "guide" in runs[0].marks
    if any(("guide" in run.marks) != guided for run in runs):
        raise LatchError(f"{setup.cell} {kind}: the runs of one deck must all have a step guide or none")
    if guided:
        parameters.append(".param guide_t=1n")
        text = " ".join(f"{{guide_t+{number}*{GUIDE_STEP:g}}} 0" for number in range(GUIDE_CORNERS))
        stimulus += [f"v_guide guide 0 pwl(0 0 {text})", "r_guide guide 0 1"]
    supplies = " ".join(f"i(v_{arcs.node(pin)})" for pin in setup.supplies)
    signals = (f"v({arcs.node(latch.data)}) v({arcs.node(latch.enable)}) "
               f"v({arcs.node(latch.output)}) i(vsense) i(v_{arcs.node(latch.data)}) "
               f"i(v_{arcs.node(latch.enable)}) {supplies}")
    lines, outputs = [], []
    for number, run in enumerate(runs):
        name = f"run{number:03d}.dat"
        lines.append(f"* {kind} run {number}")
        for pin in pins:
            points = corners(run.levels[pin], [edge for edge in run.edges if edge.pin == pin], setup.thresholds)
            for index, (time, share) in enumerate(points):
                if index:
                    lines.append(f"alterparam {_parameter(pin, 't', index)}={time:.12e}")
                lines.append(f"alterparam {_parameter(pin, 'v', index)}={share * setup.vdd:.12e}")
        if guided:
            lines.append(f"alterparam guide_t={run.marks['guide']:.12e}")
        lines += [f"alterparam load={run.load:.12e}", "reset",
                  f"tran {run.step:.12e} {run.stop:.12e} 0 {run.step:.12e}",
                  f"wrdata {name} {signals}", "destroy all"]
        outputs.append(name)
    text = spice.render(
        "latch.sp", cell=setup.cell, kind=kind, flavour=setup.flavour, corner=setup.corner, models=setup.models,
        netlist=str(setup.netlist), temp=f"{setup.temp:g}", reltol=setup.reltol, parameters="\n".join(parameters),
        supplies=arcs.source_lines(setup.supplies), stimulus="\n".join(stimulus),
        ports=arcs.port_nodes(setup.ports, latch.output), output_node=arcs.node(latch.output),
        runs="\n".join(lines))
    return spice.Deck(text=text, outputs=tuple(outputs), name=f"{setup.cell}_{kind}")


def run_decks(setup, latch, kind, runs, chunk=SEARCH_CHUNK):
    """The records of the runs in their order, from decks of at most chunk runs."""
    return run_kinds(setup, latch, [(kind, runs)], chunk)[0]


def run_kinds(setup, latch, batches, chunk=SEARCH_CHUNK):
    """The records of each (kind, runs) batch, every deck of every batch in one pool.

    A deck holds runs of one kind that move each input as often, at most chunk of them.
    """
    jobs = []
    for place, (kind, runs) in enumerate(batches):
        shapes = {}
        for number, run in enumerate(runs):
            shape = tuple(edge_counts(run, (latch.data, latch.enable)).values())
            shapes.setdefault(shape, []).append(number)
        for numbers in shapes.values():
            for start in range(0, len(numbers), chunk):
                group = numbers[start:start + chunk]
                jobs.append((place, group, deck(setup, latch, kind, [runs[number] for number in group])))
    outputs = spice.run_all([job[2] for job in jobs])
    records = [[None] * len(runs) for _, runs in batches]
    for (place, group, _), output in zip(jobs, outputs):
        for position, number in enumerate(group):
            records[place][number] = output[f"run{position:03d}.dat"]
    return records


# write phase

def check_rail(what, time, vq, at, stored, vdd):
    """Q must sit at the rail of its stored value at time at, or the run fails."""
    volts = float(np.interp(at, time, vq))
    rail = vdd * stored
    if abs(volts - rail) > RAIL_SHARE * vdd:
        raise LatchError(f"{what}: Q is at {volts:.3f} V at {at * 1e9:.4g} ns, where the stored value {stored} "
                         f"puts it at {rail:g} V")
    return volts


# the enable arc

def enable_run(arc, slew, load):
    """Two opening edges of the enable, each after a write phase of the other value: Q falls, then rises."""
    latch, thresholds = arc.latch, arc.setup.thresholds
    quick = measure.ramp_duration(QUICK_SLEW, thresholds, True)
    opening = measure.ramp_duration(slew, thresholds, True)
    settle = arcs.output_settle(arc, slew, load)
    edges, marks, time = [], {}, FIRST_EDGE + quick
    for stored, output_edge in ((1, "fall"), (0, "rise")):
        edges.append(Edge(latch.enable, time, False, QUICK_SLEW))
        time += quick + SETTLE
        edges.append(Edge(latch.data, time, not stored, QUICK_SLEW))
        time += quick + SETTLE
        opening_edge = Edge(latch.enable, time + thresholds.input_rise * opening, True, slew)
        begin, _ = ramp(opening_edge, thresholds)
        edges.append(opening_edge)
        end = begin + opening + settle
        marks[output_edge] = {"start": begin, "stop": end, "stored": stored}
        time = end + quick
    return Run(levels={latch.data: 1, latch.enable: 1}, edges=edges, load=load, stop=end,
               step=arcs.largest_step(arc, slew, load), marks=marks)


def enable_deck(arc, points, side=None, extra=()):
    if extra:
        raise LatchError(f"{arc.label}: the enable arc is not run on the strap")
    return deck(arc.setup, arc.latch, f"{arc.related}_to_{arc.output}",
                [enable_run(arc, slew, load) for slew, load in points])


def measure_enable(arc, data, slew, load):
    """Delay, slew, current, energy and pin charge of both opening edges, with Q checked before each."""
    setup, latch = arc.setup, arc.latch
    run = enable_run(arc, slew, load)
    node = arcs.node
    supply = arcs.supply_current(setup, data)
    figures = {}
    for output_edge, mark in run.marks.items():
        part = arcs.window_slice(dict(data, supply=supply), mark["start"], mark["stop"])
        check_rail(f"{arc.label} at slew {slew:.4g} s, load {load:.4g} F", data["time"],
                   data[f"v({node(latch.output)})"], mark["start"], mark["stored"], setup.vdd)
        tail = part["time"] >= mark["stop"] - 0.05 * (mark["stop"] - mark["start"])
        figures[output_edge] = arcs.edge_figures(
            arc, part, part[f"v({node(latch.enable)})"], part[f"i(v_{node(latch.enable)})"], mark["start"],
            mark["start"], True, output_edge == "rise", float(np.mean(part["supply"][tail])), load)
    return figures


def measure_transparent(arc, data, slew, load, falling_first=False):
    """The data to output arc with the latch open, after checking that Q starts each edge at its rail."""
    timing = arcs.point_timing(arc, slew, load)
    node = arcs.node(arc.output)
    starts = ((timing["first"], 1),) if falling_first else ((timing["first"], 0), (timing["second"], 1))
    for at, stored in starts:
        check_rail(f"{arc.label} at slew {slew:.4g} s, load {load:.4g} F", data["time"], data[f"v({node})"], at,
                   stored, arc.setup.vdd)
    return arcs.measure_point(arc, data, slew, load, falling_first)


def make_arcs(setup, shipped):
    """The data to output arc with the latch held open, and the enable's opening arc."""
    latch = latch_of(shipped)
    pin = shipped["pins"][latch.output]
    power_pin = pin.get("related_power_pin")
    if power_pin not in setup.rails:
        raise LatchError(f"{setup.cell}: output {latch.output} names related_power_pin {power_pin}, "
                         f"which is not a power pg_pin of the cell")
    made = []
    for related, timing_type in ((latch.data, "combinational"), (latch.enable, "rising_edge")):
        group = next((group for group in pin.get("timing", []) if group.get("related_pin") == related
                      and group.get("timing_type") == timing_type), None)
        if group is None:
            raise LatchError(f"{setup.cell}: the shipped library has no {timing_type} {related}->{latch.output} "
                             f"arc to take the grid from")
        table = group["tables"]["cell_rise"]
        transparent = related == latch.data
        arc = arcs.Arc(
            setup=setup, output=latch.output, related=related, side={latch.enable: 1} if transparent else {},
            sense="positive_unate" if transparent else "non_unate",
            slews=[value * 1e-9 for value in table["index_1"]], loads=[value * 1e-12 for value in table["index_2"]],
            reference=arcs.reference_tables(group), power_pin=power_pin, timing_type=timing_type,
            measurer=measure_transparent if transparent else measure_enable,
            render=None if transparent else enable_deck, latch=latch)
        made.append(arc)
    return made


# constraint searches

@dataclass
class Search:
    """A bisection for the least offset at which the cell works, between an end where it fails and one where
    it works. edge is the data edge (setup and hold) or the value written by the pulse (rise writes 1).
    seed is a narrower bracket to try first, from the limits found around the point."""
    kind: str
    edge: str
    related_slew: float
    constrained_slew: float
    low: float
    high: float
    reference: float | None = None
    steps: list = field(default_factory=list)
    seed: tuple | None = None

    @property
    def label(self):
        return (f"{self.kind} {self.edge} at slews {self.related_slew * 1e9:g} ns and "
                f"{self.constrained_slew * 1e9:g} ns")


def _bracket_error(search, offset, works):
    end = "lower" if works else "upper"
    return LatchError(f"{search.label}: the search from {search.low * 1e12:.4g} ps to {search.high * 1e12:.4g} ps "
                      f"does not bracket the limit (the cell {'works' if works else 'fails'} at "
                      f"{offset * 1e12:.4g} ps, its {end} end)")


def bisect(searches, judge_all, steps=SEARCH_STEPS):
    """Narrow every search until its interval is 2**steps times narrower than it began, all searches of a
    step in one batch.

    judge_all(searches, offsets) gives for each search whether the cell works at its offset. The first batch
    tries every upper end, where setup takes its reference delay. A search then tries its lower end, or the
    two ends of its seed, and the lower end after all where the seed's lower end works. A search whose
    interval does not bracket the limit fails the run.
    """
    resolution = [(search.high - search.low) / 2 ** steps for search in searches]
    lowest = [search.low for search in searches]
    for search, works in zip(searches, judge_all(searches, [search.high for search in searches])):
        if not works:
            raise _bracket_error(search, search.high, False)
        search.steps.append((search.high, True))
    probes = [[end for end in search.seed or () if search.low < end < search.high] or [search.low]
              for search in searches]
    failed = [None] * len(searches)
    while True:
        batch = [number for number, queue in enumerate(probes) if queue]
        if not batch:
            break
        offsets = [probes[number].pop(0) for number in batch]
        for number, offset, works in zip(batch, offsets, judge_all([searches[number] for number in batch], offsets)):
            search = searches[number]
            search.steps.append((offset, works))
            if works and offset == lowest[number]:
                raise _bracket_error(search, offset, True)
            if works:
                search.high = min(search.high, offset)
                probes[number] = [] if failed[number] is not None else [lowest[number]]
            else:
                failed[number] = offset if failed[number] is None else max(failed[number], offset)
        for number in batch:
            if not probes[number] and failed[number] is None:
                probes[number] = [lowest[number]]
    for search, low in zip(searches, failed):
        search.low = low
    halvings = [max(0, math.ceil(math.log2((search.high - search.low) / step) - 1e-6))
                for search, step in zip(searches, resolution)]
    for round_ in range(max(halvings, default=0)):
        batch = [search for search, count in zip(searches, halvings) if count > round_]
        middles = [(search.low + search.high) / 2 for search in batch]
        for search, middle, works in zip(batch, middles, judge_all(batch, middles)):
            search.steps.append((middle, works))
            if works:
                search.high = middle
            else:
                search.low = middle
    return [search.high for search in searches]


def search_interval(latch, thresholds, related_slew, constrained_slew):
    """Offsets from minus to plus both ramps and the settle time, which bracket any limit of a working cell."""
    span = (measure.ramp_duration(related_slew, thresholds, False) +
            measure.ramp_duration(constrained_slew, thresholds, True) + SETTLE)
    return -span, span


def pulse_interval(thresholds, slew):
    return 0.0, 2 * measure.ramp_duration(slew, thresholds, True) + 2 * SETTLE


def constraint_run(arc, search, offset):
    """A run of one search at an offset: setup and hold from data to closing edge, or a pulse of the enable.

    Setup: the latch is open with Q at the old value, the data moves, and the enable closes offset later.
    Hold: the latch closes on the old value and the data moves offset after the closing edge.
    Pulse: the latch is closed on the old value, the data moves, and the enable opens for offset.
    """
    latch, thresholds = arc.latch, arc.setup.thresholds
    value = int(search.edge == "rise")
    load = arc.loads[0]
    settle = arcs.output_settle(arc, QUICK_SLEW, load)
    if search.kind == "pulse":
        quick = measure.ramp_duration(QUICK_SLEW, thresholds, True)
        close = Edge(latch.enable, FIRST_EDGE + quick, False, QUICK_SLEW)
        data = Edge(latch.data, close.time + quick + SETTLE, bool(value), QUICK_SLEW)
        opening = measure.ramp_duration(search.related_slew, thresholds, True)
        rise = Edge(latch.enable, data.time + quick + SETTLE + opening, True, search.related_slew)
        fall = Edge(latch.enable, rise.time + offset, False, search.related_slew)
        begin, _ = ramp(rise, thresholds)
        edges, marks = [close, data, rise, fall], {"check": begin, "stored": 1 - value, "opening": rise.time}
        last = max(ramp(fall, thresholds)[0], begin) + measure.ramp_duration(search.related_slew, thresholds, False)
    else:
        data_time, enable_time = (0.0, offset) if search.kind == "setup" else (offset, 0.0)
        data = Edge(latch.data, data_time, bool(value), search.constrained_slew)
        enable = Edge(latch.enable, enable_time, False, search.related_slew)
        shift = FIRST_EDGE - min(ramp(data, thresholds)[0], ramp(enable, thresholds)[0])
        data, enable = replace(data, time=data.time + shift), replace(enable, time=enable.time + shift)
        edges = [data, enable]
        check = ramp(data if search.kind == "setup" else enable, thresholds)[0]
        marks = {"check": min(check, ramp(data, thresholds)[0]), "stored": 1 - value, "data": data.time}
        last = max(begin + length for begin, length in (ramp(data, thresholds), ramp(enable, thresholds)))
    return Run(levels={latch.data: 1 - value, latch.enable: 1}, edges=edges, load=load, stop=last + settle,
               step=arcs.largest_step(arc, QUICK_SLEW, load), marks=marks)


def judge(arc, search, run, data):
    """Whether the cell works in one run, and the figure that decided it (delay or disturbance).

    Hold: Q never leaves its stored rail by more than DISTURBANCE. Setup and pulse: Q ends at the new
    value, and its delay from the data edge (setup) or the opening edge (pulse) is at most the shipped
    degrade above the delay at the search's far end, which the first run of a search sets.
    """
    setup, latch = arc.setup, arc.latch
    node = arcs.node
    time, vq = data["time"], data[f"v({node(latch.output)})"]
    value = int(search.edge == "rise")
    check_rail(f"{arc.setup.cell} {search.label}", time, vq, run.marks["check"], run.marks["stored"], setup.vdd)
    if search.kind == "hold":
        disturbance = float(np.max(np.abs(vq - setup.vdd * (1 - value)))) / setup.vdd
        return disturbance <= DISTURBANCE, disturbance
    if abs(float(vq[-1]) - setup.vdd * value) / setup.vdd > RAIL_SHARE:
        return False, float("inf")
    level = setup.thresholds.output_rise if value else setup.thresholds.output_fall
    try:
        crossing = measure.crossing(time, vq, level * setup.vdd, bool(value), after=run.marks["check"])
    except measure.MeasureError:
        return False, float("inf")
    if search.kind == "pulse":
        delay = crossing - run.marks["opening"]
    else:
        level = setup.thresholds.input_rise if value else setup.thresholds.input_fall
        delay = crossing - measure.crossing(time, data[f"v({node(latch.data)})"], level * setup.vdd, bool(value),
                                            after=run.marks["check"])
    if search.reference is None:
        search.reference = delay
    return delay <= (1 + latch.degrade) * search.reference, delay


def run_searches(arc, searches, steps=SEARCH_STEPS):
    """Every search of a latch arc, with each step's runs of one kind in shared decks."""

    def judge_all(batch, offsets):
        by_kind = {}
        for number, search in enumerate(batch):
            by_kind.setdefault(search.kind, []).append(number)
        runs = {kind: [constraint_run(arc, batch[number], offsets[number]) for number in numbers]
                for kind, numbers in by_kind.items()}
        found = run_kinds(arc.setup, arc.latch, list(runs.items()))
        records = {}
        for (kind, numbers), data in zip(by_kind.items(), found):
            records.update(zip(numbers, zip(runs[kind], data)))
        return [judge(arc, batch[number], *records[number])[0] for number in range(len(batch))]

    return bisect(searches, judge_all, steps) if searches else []


# constraint tables

@dataclass
class Table:
    """The index of one constraint group and the searches made on and between its points.

    Setup and hold have an enable (related) and a data (constrained) axis and a limit for each data edge.
    The pulse width has the enable's slew alone, and a search for writing each value.
    """
    kind: str
    label: str
    related: list
    constrained: list | None = None
    searches: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)

    @property
    def pulse(self):
        return self.constrained is None

    def points(self):
        if self.pulse:
            return [(slew, slew) for slew in self.related]
        return [(related, constrained) for related in self.related for constrained in self.constrained]

    def checkpoints(self):
        if self.pulse:
            return [(slew, slew) for slew in midpoints(self.related)]
        return sum(checkpoints(self.related, self.constrained), [])

    def axes(self):
        return {"related_s": self.related, **({} if self.pulse else {"constrained_s": self.constrained})}


def kit_tables(cell, latch):
    """Setup, hold and pulse width on the shipped constraint index."""
    return [Table("setup", f"{cell} {latch.data} {GROUPS['setup']}", list(latch.slews), list(latch.slews)),
            Table("hold", f"{cell} {latch.data} {GROUPS['hold']}", list(latch.slews), list(latch.slews)),
            Table("pulse", f"{cell} {latch.enable} {GROUPS['pulse']}", list(latch.pulse_slews))]


def committed_tables(cell, latch, grid, path, key):
    """The tables on the committed index; stops where an entry is missing or lacks a shipped point."""
    tables = kit_tables(cell, latch)
    for table in tables:
        related, constrained = grids.constraint_axes(grid, table.label, cell, key, path)
        if (constrained is None) != table.pulse:
            raise grids.GridError(f"{table.label}: {path} gives it the wrong number of axes; run {grids.REFINE}")
        if not (grids.contains(related, table.related) and
                (table.pulse or grids.contains(constrained, table.constrained))):
            raise grids.GridError(f"{table.label}: {path} lacks points of the shipped index; run {grids.REFINE}")
        for axis, shipped in ((related, table.related), (constrained, table.constrained)):
            if axis is None:
                continue
            if axis[0] < shipped[0] * (1 - 1e-9) or axis[-1] > shipped[-1] * (1 + 1e-9):
                raise grids.GridError(f"{table.label}: {path} gives a slew outside the shipped index; "
                                      f"run {grids.REFINE}")
            if min(high - low for low, high in zip(axis, axis[1:])) < MIN_SPACING:
                raise grids.GridError(f"{table.label}: {path} gives two slews closer than "
                                      f"{MIN_SPACING * 1e12:g} ps; run {grids.REFINE}")
        table.related, table.constrained = related, constrained
    return tables


def search_tables(arc, wanted, steps=SEARCH_STEPS):
    """Search both edges at every (table, points, base) of wanted that has not been searched yet, in one batch.

    base is None, or the (related, constrained) axes of searched points around them that seed each search.
    """
    latch, thresholds = arc.latch, arc.setup.thresholds
    searches = []
    for table, points, base in wanted:
        for edge in ("rise", "fall"):
            for point in points:
                if (edge, *point) in table.searches:
                    continue
                interval = (pulse_interval(thresholds, point[0]) if table.pulse else
                            search_interval(latch, thresholds, *point))
                search = Search(table.kind, edge, *point, *interval,
                                seed=None if base is None else seed(table, edge, point, *base))
                table.searches[(edge, *point)] = search
                searches.append(search)
    run_searches(arc, searches, steps)


# A search between searched points first tries the value that linear interpolation of them gives, give or
# take SEED_FLOOR and SEED_SHARE of the spread of the points it weighs. In the refinement that wrote the
# committed grid files, setup and hold missed that value by up to 0.21 of the spread (19 ps at 0.255 ns of
# SLEEP_B and 0.01 ns of D, plain), and 11 of the 3,464 seeded searches of both netlists, most of them of
# the pulse width, fell back to their interval.
SEED_FLOOR = 5e-12
SEED_SHARE = 0.1


def seed(table, edge, point, related, constrained):
    """A bracket around the limit at point that the searched limits on the related and constrained axes give.

    The spread is that of the searched points the interpolation weighs, so a point on a line of the grid
    takes the two on that line."""
    if table.pulse:
        values = {slew: table.searches[(edge, slew, slew)].high for slew in related}
        predicted = float(np.interp(point[0], related, list(values.values())))
        corners = [values[slew] for slew in _around(related, point[0])]
    else:
        values = [[table.searches[(edge, first, second)].high for second in constrained] for first in related]
        predicted = interpolate(related, constrained, values, *point)
        corners = [values[related.index(first)][constrained.index(second)]
                   for first in _around(related, point[0]) for second in _around(constrained, point[1])]
    margin = SEED_FLOOR + SEED_SHARE * (max(corners) - min(corners))
    return predicted - margin, predicted + margin


def _around(axis, value):
    """The axis points that linear interpolation at value weighs: the one it lies on, or the two beside it."""
    for point in axis:
        if math.isclose(point, value, rel_tol=1e-9):
            return [point]
    place = min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return axis[place:place + 2]


def levels(axis, kit):
    """The refinement pass that put each slew of an axis there: 0 for the kit's, and k + 1 for the midpoint of
    two neighbours of earlier passes. A slew that no pass would give takes the pass after the last."""
    if len(set(axis)) != len(axis):
        raise LatchError(f"the axis {axis} repeats a slew")
    found = {value: 0 for value in axis if grids.contains(kit, [value])}
    passes = 0
    while len(found) < len(axis):
        known = sorted(found)
        middles = [(low + high) / 2 for low, high in zip(known, known[1:])]
        added = [value for value in axis if value not in found and grids.contains(middles, [value])]
        passes += 1
        for value in added or [value for value in axis if value not in found]:
            found[value] = passes
    return [found[value] for value in axis]


def level_order(table, latch):
    """The table's points pass by pass, each with the axes of the earlier passes' points that seed them."""
    related = dict(zip(table.related, levels(table.related, latch.pulse_slews if table.pulse else latch.slews)))
    constrained = ({} if table.pulse else
                   dict(zip(table.constrained, levels(table.constrained, latch.slews))))

    def level(point):
        return related[point[0]] if table.pulse else max(related[point[0]], constrained[point[1]])

    order = []
    for number in range(max(map(level, table.points())) + 1):
        points = [point for point in table.points() if level(point) == number]
        base = None if number == 0 else (
            [value for value in table.related if related[value] < number],
            None if table.pulse else [value for value in table.constrained if constrained[value] < number])
        order.append((points, base))
    return order


def table_value(table, edge, point, thresholds):
    """The written figure at a searched point: the limit of a data edge, or the pulse width."""
    if table.pulse:
        return pulse_width(table.searches[("rise", *point)].high, table.searches[("fall", *point)].high, point[0],
                           thresholds)
    return table.searches[(edge, *point)].high


def table_errors(table, thresholds, points=None):
    """Each checkpoint's miss of linear interpolation over the arc bound, the worse of the two edges; points
    limits them to some of the checkpoints."""
    errors = {}
    for edge in ("width",) if table.pulse else ("rise", "fall"):
        if table.pulse:
            values = [table_value(table, edge, point, thresholds) for point in table.points()]
        else:
            values = [[table_value(table, edge, (related, constrained), thresholds)
                       for constrained in table.constrained] for related in table.related]
        for point in table.checkpoints() if points is None else points:
            predicted = (float(np.interp(point[0], table.related, values)) if table.pulse else
                         interpolate(table.related, table.constrained, values, *point))
            miss = interpolation_error(predicted, table_value(table, edge, point, thresholds), ARC_REL, ARC_ABS)
            errors[point] = max(errors.get(point, 0.0), miss)
    table.misses = sorted(((value, point) for point, value in errors.items() if value > 1.0), reverse=True)
    return errors


def table_additions(table, errors, threshold, thresholds):
    """Related and constrained slews to add where a checkpoint's error passes threshold, and for the pulse
    width the slews where its ramp starts to bind."""
    if table.pulse:
        middles = {slew for slew, _ in table.checkpoints() if errors[(slew, slew)] > threshold}
        return sorted(middles | set(floor_crossings(table, thresholds))), []
    return additions(table.related, table.constrained, errors, threshold)


# The pulse width is the larger of the searched width and the ramp's own length, so it has a corner where
# they cross, which midpoints find only after many passes and may straddle. The crossing is added to the
# axis instead, from linear interpolation of the searched width less the ramp, unless it lies within
# CROSSING_SHARE of an interval's length from either end.
CROSSING_SHARE = 0.05


def floor_crossings(table, thresholds):
    """The slews between searched points where the pulse width's binding term changes."""
    def above_floor(slew):
        searched = max(table.searches[(edge, slew, slew)].high for edge in ("rise", "fall"))
        return searched - max(measure.ramp_duration(slew, thresholds, rising) for rising in (True, False))

    found = []
    for low, high in zip(table.related, table.related[1:]):
        below, above = above_floor(low), above_floor(high)
        if below * above >= 0:
            continue
        crossing = low + (high - low) * below / (below - above)
        if CROSSING_SHARE * (high - low) < crossing - low and CROSSING_SHARE * (high - low) < high - crossing:
            found.append(crossing)
    return found


def refine_tables(arc, tables, passes=CONSTRAINT_REFINEMENTS, log=print):
    """Search the tables and their checkpoints, and add points where interpolation misses, pass by pass."""
    thresholds = arc.setup.thresholds
    search_tables(arc, [(table, table.points(), None) for table in tables])
    for attempt in range(passes + 1):
        search_tables(arc, [(table, table.checkpoints(), (table.related, table.constrained)) for table in tables])
        growing = False
        for table in tables:
            related, constrained = table_additions(table, table_errors(table, thresholds), REFINE_SHARE,
                                                   thresholds)
            if attempt == passes or not (related or constrained):
                continue
            table.related = sorted(table.related + related)
            if constrained:
                table.constrained = sorted(table.constrained + constrained)
            growing = True
            log(f"  {table.label}: pass {attempt + 1} adds {len(related)} related and {len(constrained)} "
                f"constrained slews")
        if not growing:
            break
        search_tables(arc, [(table, table.points(), None) for table in tables])


def sample_checkpoints(table):
    """The checkpoints a sampled build runs: the centres of the corner cells, or the pulse's end intervals."""
    if table.pulse:
        return list(dict.fromkeys([table.checkpoints()[0], table.checkpoints()[-1]]))
    related, constrained = midpoints(table.related), midpoints(table.constrained)
    return list(dict.fromkeys((first, second) for first in (related[0], related[-1])
                              for second in (constrained[0], constrained[-1])))


def check_tables(arc, tables, sampled, every=False, log=print):
    """Search the committed tables pass by pass, each pass seeded by the earlier ones. Where sampled, the
    corner cells' checkpoints (every checkpoint where every is set) must meet the arc bound."""
    orders = [level_order(table, arc.latch) for table in tables]
    for number in range(max(len(order) for order in orders)):
        search_tables(arc, [(table, *order[number]) for table, order in zip(tables, orders) if number < len(order)])
    if not sampled:
        return
    chosen = {table.label: table.checkpoints() if every else sample_checkpoints(table) for table in tables}
    search_tables(arc, [(table, chosen[table.label], (table.related, table.constrained)) for table in tables])
    for table in tables:
        table_errors(table, arc.setup.thresholds, chosen[table.label])
        log(f"  {table.label}: {len(chosen[table.label])} midpoints checked, {len(table.misses)} past the bound")
    missed = [table for table in tables if table.misses]
    if missed:
        raise LatchError(
            "sampled constraint midpoints miss the 5% or 2 ps bound of linear interpolation (run make refine): " +
            ", ".join(f"{table.label} {table.misses[0][0]:.2f} of the bound at " + (
                f"slew {table.misses[0][1][0]:.4g} s" if table.pulse else
                f"slews {table.misses[0][1][0]:.4g} s and {table.misses[0][1][1]:.4g} s") for table in missed))


def constraint_tables(arc, tables, time_unit):
    """Liberty timing groups of the data pin and the enable from searched tables."""
    latch, thresholds = arc.latch, arc.setup.thresholds
    groups = {latch.data: [], latch.enable: []}
    for table in tables:
        related = [slew / time_unit for slew in table.related]
        if table.pulse:
            widths = [table_value(table, "width", point, thresholds) / time_unit for point in table.points()]
            groups[latch.enable].append({"related_pin": latch.enable, "related_output_pin": latch.output,
                                         "timing_type": GROUPS[table.kind], "index_1": related,
                                         "tables": {"rise_constraint": widths}})
            continue
        values = {f"{edge}_constraint": [[table_value(table, edge, (slew, constrained), thresholds) / time_unit
                                          for constrained in table.constrained] for slew in table.related]
                  for edge in ("rise", "fall")}
        groups[latch.data].append({"related_pin": latch.enable, "timing_type": GROUPS[table.kind],
                                   "index_1": related, "index_2": [slew / time_unit for slew in table.constrained],
                                   "tables": values})
    return groups


def pulse_width(writing_one, writing_zero, slew, thresholds):
    """The least pulse width that writes either value, and never less than the pulse's own edges.

    A pulse shorter than its ramps never reaches the rail, and below half of them it does not even cross
    the threshold at which a timing tool measures its width. A wider pulse lies above a narrower one at
    every instant, so a cell that works at the searched width works at the ramp's length too.
    """
    return max(writing_one, writing_zero, measure.ramp_duration(slew, thresholds, True),
               measure.ramp_duration(slew, thresholds, False))


def search_record(search):
    return {"kind": search.kind, "edge": search.edge, "related_slew_s": search.related_slew,
            "constrained_slew_s": search.constrained_slew, "limit_s": search.high,
            "bracket_s": [search.low, search.high], "reference_delay_s": search.reference,
            "runs": len(search.steps)}


# input pins with Q held, and stored-state leakage

def steady_run(arc, pin, slew):
    """The pin toggled while Q holds 0: the enable with the data low, or the data with the latch closed.

    These runs give the pin's charge; its energy comes from held runs."""
    latch, thresholds = arc.latch, arc.setup.thresholds
    quick = measure.ramp_duration(QUICK_SLEW, thresholds, True)
    length = measure.ramp_duration(slew, thresholds, True)
    span = arcs.STEADY_SPAN + arcs.STEADY_LEAKAGE_SPAN
    edges, marks = [], {}
    time = arcs.STEADY_LEAKAGE_SPAN + FIRST_EDGE
    if pin == latch.data:
        edges.append(Edge(latch.enable, time, False, QUICK_SLEW))
        time += quick + SETTLE + arcs.STEADY_LEAKAGE_SPAN
        order = (True, False)
    else:
        order = (False, True)
    for rising in order:
        edge = Edge(pin, time + (thresholds.input_rise if rising else 1 - thresholds.input_fall) * length, rising,
                    slew)
        edges.append(edge)
        marks["rise" if rising else "fall"] = ramp(edge, thresholds)[0]
        time += max(length, 1e-9) + span
    return Run(levels={latch.data: 0, latch.enable: 1}, edges=edges, load=arc.loads[0], stop=time,
               step=5e-11, marks=marks)


def measure_steady(arc, pin, data, run):
    """The pin's charge on each edge while Q holds; the energy comes from held runs (held_energy)."""
    setup = arc.setup
    node = arcs.node
    time = data["time"]
    check_rail(f"{setup.cell} {pin} with Q held", time, data[f"v({node(arc.latch.output)})"], time[-1], 0, setup.vdd)
    figures = {}
    for edge, start in run.marks.items():
        current = -data[f"i(v_{node(pin)})"]
        window = measure.transition_window(time[time < start + arcs.STEADY_SPAN],
                                           current[time < start + arcs.STEADY_SPAN], start)
        figures[edge] = {"input_capacitance": measure.pin_capacitance(time, current, setup.vdd, window)}
    return figures


LEAKAGE_STATES = ((1, 1, 1), (0, 1, 0), (1, 0, 1), (0, 0, 1), (1, 0, 0), (0, 0, 0))


def leakage_run(arc, data_level, enable_level, stored):
    """A write phase of the stored value from the other one, the latch closed where the state has the enable
    low, the data moved to its level, and the state held until its supply current is still."""
    latch, thresholds = arc.latch, arc.setup.thresholds
    quick = measure.ramp_duration(QUICK_SLEW, thresholds, True)
    if enable_level and data_level != stored:
        raise LatchError(f"{arc.setup.cell}: with the latch open Q follows the data, so it cannot store {stored}")
    time = FIRST_EDGE + quick
    edges = [Edge(latch.data, time, bool(stored), QUICK_SLEW)]
    if not enable_level:
        time += quick + SETTLE
        edges.append(Edge(latch.enable, time, False, QUICK_SLEW))
    if data_level != stored:
        time += quick + SETTLE
        edges.append(Edge(latch.data, time, bool(data_level), QUICK_SLEW))
    return Run(levels={latch.data: 1 - stored, latch.enable: 1}, edges=edges, load=arc.loads[0],
               stop=LEAKAGE_HOLD, step=LEAKAGE_STEP,
               marks={"state": {latch.data: data_level, latch.enable: enable_level, latch.output: stored}})


def leakage_power(arc, run, data):
    """Power from every supply at the end of the hold, with Q checked at its rail first."""
    return sum(-current * arc.setup.supplies[pin] for pin, current in leakage_currents(arc, run, data).items())


def leakage_currents(arc, run, data):
    """The current each supply delivers at the end of the hold, with Q checked at its rail first."""
    setup, latch = arc.setup, arc.latch
    node = arcs.node
    state = run.marks["state"]
    check_rail(f"{setup.cell} leakage of {state}", data["time"], data[f"v({node(latch.output)})"],
               data["time"][-1], state[latch.output], setup.vdd)
    time = data["time"]
    currents = {}
    for pin, volts in setup.supplies.items():
        column = data[f"i(v_{node(pin)})"]
        value = float(column[-1])
        if not np.isfinite(value):
            raise LatchError(f"{setup.cell}: leakage of {pin} unreadable")
        # A supply still moving, or ringing on the long steps, has not reached its leakage.
        earlier = float(np.interp(STEADY_FROM * time[-1], time, column))
        if abs(value - earlier) > STEADY_SHARE * abs(value) + 1e-16:
            raise LatchError(f"{setup.cell}: the {pin} current of {state} moves from {earlier:.4g} A to {value:.4g} A "
                             f"over the last {1 - STEADY_FROM:.0%} of the hold")
        if volts > 0 and value > 1e-15:
            raise LatchError(f"{setup.cell}: {pin} takes {value:.4g} A in {state} where it must supply its leakage")
        currents[pin] = value
    return currents


# energy from the held state

# An edge's energy is that of an edge from the state its `when` names, held as long as the stored states
# whose leakage_power the library writes (LEAKAGE_HOLD), so that nodes that only subthreshold conduction
# moves, such as the one between the data transistors and the closed pass gate, have settled as they
# have where leakage is read. A latch's stored states have no single DC operating point to start from.
# The hold takes LEAKAGE_STEP steps, and ngspice's error control shortens them through the edge once it
# has begun. Its first steps into the ramp come out too long after such a hold, which took 4% off one
# edge of isobufsrc_16, so a step guide, a source of GUIDE_CORNERS corners GUIDE_STEP apart from the ramp
# start, sets them. The guided run of SLEEP_B falling with D low after the hold, a state with a single
# operating point, lay within 0.25% of a run from that operating point at steps of 0.2 ps (plain netlist,
# first slew, least load).
GUIDE_STEP = 1e-12
GUIDE_CORNERS = 50

def held_edge_run(arc, state, pin, rising, slew, load, span):
    """The state written and held for LEAKAGE_HOLD, then one edge of pin, and span and SETTLE after its ramp
    start.

    state maps the data, the enable and the output to their levels."""
    latch, thresholds = arc.latch, arc.setup.thresholds
    if state[pin] != (0 if rising else 1):
        raise LatchError(f"{arc.setup.cell}: {pin} cannot {'rise' if rising else 'fall'} from {state[pin]}")
    run = leakage_run(arc, state[latch.data], state[latch.enable], state[latch.output])
    length = measure.ramp_duration(slew, thresholds, rising)
    edge = Edge(pin, LEAKAGE_HOLD + (thresholds.input_rise if rising else 1 - thresholds.input_fall) * length,
                rising, slew)
    start = ramp(edge, thresholds)[0]
    return replace(run, edges=run.edges + [edge], load=load, stop=start + span + SETTLE,
                   marks={"state": run.marks["state"], "start": start, "guide": start})


def held_energy(arc, run, data, window, charges_load):
    """Supply energy of a held run's edge over window (from its ramp start), less the held state's supply
    current over STEADY_LEAKAGE_SPAN before it, and half the load's CV^2 where charges_load is set."""
    setup, latch = arc.setup, arc.latch
    node = arcs.node
    state, start = run.marks["state"], run.marks["start"]
    check_rail(f"{setup.cell} held {state}", data["time"], data[f"v({node(latch.output)})"], start,
               state[latch.output], setup.vdd)
    supply = arcs.supply_current(setup, data)
    before = (start - arcs.STEADY_LEAKAGE_SPAN, start)
    leakage = measure.signed_charge(data["time"], supply, before) / (before[1] - before[0])
    return measure.energy(data["time"], supply, setup.vdd, (start + window[0], start + window[1]),
                          leakage_current=leakage, load_capacitance=run.load / 2, charges_load=charges_load)


def held_runs(arc, enable_arc, held):
    """The held runs for the input pins with Q held (each slew, both edges) and for both output edges of the
    enable arc at each of its grid points, with what each one measures."""
    latch = arc.latch
    runs = []
    for pin, others in held.items():
        for slew in arc.slews:
            for rising in (True, False):
                state = {**others, pin: 0 if rising else 1}
                run = held_edge_run(arc, state, pin, rising, slew, arc.loads[0], arcs.STEADY_SPAN)
                runs.append((("steady", pin, slew, "rise" if rising else "fall"), run,
                             (0.0, arcs.STEADY_SPAN), False))
    # the opening edge with Q storing the other value of the data, as in the enable arc's own runs
    for point in arcs.grid_points(enable_arc):
        for output_edge, stored in (("fall", 1), ("rise", 0)):
            window = enable_arc.results[point][output_edge]["window"]
            state = {latch.data: 1 - stored, latch.enable: 0, latch.output: stored}
            run = held_edge_run(enable_arc, state, latch.enable, True, *point, window[1])
            runs.append((("enable", point, output_edge), run, tuple(window), True))
    return runs


def settling_runs(arc, enable_arc, energy_runs):
    """The held runs at the first slew (and the least load) again, each going on for SETTLING_SPAN after its
    edge, with their keys and windows."""
    first = {"steady": arc.slews[0], "enable": (enable_arc.slews[0], enable_arc.loads[0])}
    runs = []
    for key, run, window, _ in energy_runs:
        if (key[2] if key[0] == "steady" else key[1]) == first[key[0]]:
            runs.append((key, replace(run, stop=run.marks["start"] + arcs.SETTLING_SPAN), window))
    return runs


# the whole cell

def characterise_rest(cell_arcs, grid=None, sampled=False, every=False, log=print):
    """Input pins with Q held, stored-state leakage and every constraint search of a latch cell's arcs.

    grid is (section, path, key) of the committed constraint grid; without one the tables are refined from
    the shipped index. The tables go on the data arc's constraints. Returns the input power, capacitance
    and leakage figures in the form characterise.assemble takes, and each stored state's supply currents.
    """
    arc = next(arc for arc in cell_arcs if arc.timing_type == "combinational")
    setup, latch = arc.setup, arc.latch
    held = {latch.data: {latch.enable: 0, latch.output: 0}, latch.enable: {latch.data: 0, latch.output: 0}}
    steady = {pin: [steady_run(arc, pin, slew) for slew in arc.slews] for pin in held}
    states = [leakage_run(arc, *state) for state in LEAKAGE_STATES]
    runs = [run for pin in held for run in steady[pin]] + states
    records = run_decks(setup, latch, "held", runs, chunk=len(arc.slews))

    # every energy from its start state held as long as a leakage state
    enable_arc = next(found for found in cell_arcs if found.timing_type == "rising_edge")
    energy_runs = held_runs(arc, enable_arc, held)
    energy_records = run_decks(setup, latch, "held_energy", [run for _, run, _, _ in energy_runs],
                               chunk=len(arc.slews))
    energies = {}
    for (key, run, window, charges_load), data in zip(energy_runs, energy_records):
        energies[key] = held_energy(enable_arc if key[0] == "enable" else arc, run, data, window, charges_load)
    for point in arcs.grid_points(enable_arc):
        for output_edge in ("rise", "fall"):
            enable_arc.results[point][output_edge]["energy"] = energies[("enable", point, output_edge)]

    # the energy past each window, at the first slew and the least load
    tails = settling_runs(arc, enable_arc, energy_runs)
    tail_records = run_decks(setup, latch, "settling", [run for _, run, _ in tails], chunk=len(tails))
    settling = []
    for (key, run, window), data in zip(tails, tail_records):
        supply = arcs.supply_current(setup, data)
        what = f"{setup.cell} settling of {key}"
        if key[0] == "steady":
            _, pin, slew, edge = key
            point, when, output = (slew, arc.loads[0]), logic.when(held[pin]), None
        else:
            _, point, edge = key
            pin, when, output = latch.enable, "", latch.output
        tail = arcs.tail_energy(data["time"], supply, setup.vdd, run.marks["start"], window, energies[key], what)
        settling.append(arcs.settling_row(pin, output, when, edge, point, window, energies[key], tail))

    steady_power, capacitance = {}, {}
    for number, pin in enumerate(held):
        figures = [measure_steady(arc, pin, data, run)
                   for run, data in zip(steady[pin], records[number * len(arc.slews):(number + 1) * len(arc.slews)])]
        steady_power[(setup.cell, pin)] = (held[pin], [{edge: energies[("steady", pin, slew, edge)]
                                                        for edge in ("rise", "fall")} for slew in arc.slews])
        slew = arcs.capacitance_point(arc)[0]
        point = figures[arc.slews.index(slew)]
        for edge in ("rise", "fall"):
            capacitance.setdefault((pin, edge), []).append(point[edge]["input_capacitance"])
    leakage, currents = [], []
    for run, data in zip(states, records[len(held) * len(arc.slews):]):
        leakage.append((run.marks["state"], leakage_power(arc, run, data)))
        currents.append({"state": run.marks["state"], "supply_a": leakage_currents(arc, run, data)})

    if grid is None:
        arc.constraints = kit_tables(setup.cell, latch)
        refine_tables(arc, arc.constraints, log=log)
    else:
        arc.constraints = committed_tables(setup.cell, latch, *grid)
        check_tables(arc, arc.constraints, sampled, every, log=log)
    searched = [search for table in arc.constraints for search in table.searches.values()]
    seeded = [search for search in searched if search.seed]
    outside = [search for search in seeded if not search.seed[0] <= search.low < search.high <= search.seed[1]]
    log(f"  {setup.cell}: {len(searched)} constraint searches, {len(seeded)} of them seeded, {len(outside)} of "
        f"those ending outside their seed, {sum(len(search.steps) for search in searched)} runs")
    return {"steady_power": steady_power, "capacitance": capacitance, "leakage": leakage, "currents": currents,
            "settling": settling}


def finish(model, cell_arcs, rest, time_unit):
    """The latch group, the constraint groups and the searches' record added to an assembled model."""
    arc = next(arc for arc in cell_arcs if arc.timing_type == "combinational")
    latch = arc.latch
    searches = [table.searches[(edge, *point)] for table in arc.constraints for edge in ("rise", "fall")
                for point in table.points()]
    for pin, groups in constraint_tables(arc, arc.constraints, time_unit).items():
        model["pins"][pin].setdefault("timing", []).extend(groups)
    model["latch"] = {"names": list(latch.names), "enable": latch.enable, "data_in": latch.data}
    model["record"]["latch"] = {
        "rail_share": RAIL_SHARE, "disturbance": DISTURBANCE, "degrade": latch.degrade,
        "search_steps": SEARCH_STEPS, "searches": [search_record(search) for search in searches],
        "leakage": rest["currents"]}
    return model
