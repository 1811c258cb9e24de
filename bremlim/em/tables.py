"""EM tables of the output pins: strap runs over their own grid, the filament figures, and max_capacitance."""

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import limits as em_limits
from ..inputs import grids
from ..sim import measure, spice
from ..strap import strap as strap_netlist
from ..timing import characterise
from ..timing.arcs import Arc, arc_deck, measure_point, point_timing
from ..peec import LoopSystem
from ..peec.crowding import (CrowdingError, SplineTransfer, bar_crowding, edge_record, split_filament_currents,
                            toggle_figures_at)
from ..sim.table import interpolate, midpoints
from ..errors import BremlimError

# The allowed rate falls as 1 / C, so a step of 1.5 times keeps linear
# interpolation within about 4% at a midpoint, and the midpoint check holds it to 2%.
LOAD_STEP = 1.5
MIDPOINT_BOUND = 0.02
REFINEMENTS = 4
EXTENSION_STEPS = 8

# bisection stops once the bracket's loads are within this ratio, or after this many runs
BISECTION_RATIO = 1.01
BISECTION_STEPS = 12


class EmTableError(BremlimError, RuntimeError):
    pass


def em_loads(first, last, ratio=LOAD_STEP):
    """A load axis from first to last in geometric steps of at most ratio."""
    if not (0 < first < last) or ratio <= 1:
        raise EmTableError(f"cannot step from {first} to {last} by {ratio}")
    steps = math.ceil(math.log(last / first) / math.log(ratio) - 1e-12)
    return [float(value) for value in np.geomspace(first, last, steps + 1)]


def timing_axes(library, cell, output, related):
    """Slews (s) and loads (F) of an arc's delay table in a written library."""
    try:
        parsed = parse_liberty(Path(library).read_text())
        group = next(group for group in parsed.get_groups("cell") if group.args[0] == cell)
        pin = next(group for group in group.get_groups("pin") if group.args[0] == output)
        timing = next(group for group in pin.get_groups("timing") if group["related_pin"] == related)
        table = timing.get_group("cell_rise")
        slews = [float(value) * 1e-9 for value in table.get_array("index_1")[0]]
        loads = [float(value) * 1e-12 for value in table.get_array("index_2")[0]]
    except (OSError, StopIteration, KeyError, AttributeError) as error:
        raise EmTableError(f"{library}: no {cell} {related} to {output} delay table ({error})") from None
    return slews, loads


# cells and arcs on their straps

def port_incidence(strap_geometry):
    """(ports x bars) signs that give each drain port's current from the bar currents.

    A port's current is the net current its node sends into the bars, and a bar's current runs from its
    start node to its end node.
    """
    index = strap_geometry.electrical_nodes()
    matrix = np.zeros((len(strap_geometry.ports), len(strap_geometry.bars)))
    for k, port in enumerate(strap_geometry.ports):
        node = index[port.plus]
        for j, bar in enumerate(strap_geometry.bars):
            matrix[k, j] += (index[bar.start] == node) - (index[bar.end] == node)
        if not matrix[k].any():
            raise EmTableError(f"strap {strap_geometry.name}: port {port.name} touches no bar")
    return matrix


def node_ports(geometry):
    """The strap with a port from every other node to the pin besides the drains.

    The net's own capacitance is spread over the strap nodes, so at a small load part of each drain's
    charge stays on the nodes it passes. With a port at every node the filament solve takes the same
    node currents as the bar currents of the run, read by Kirchhoff's law from the 0 V sources.
    """
    index = geometry.electrical_nodes()
    pin = geometry.ports[0].minus
    taken = {index[pin]} | {index[port.plus] for port in geometry.ports}
    ports = list(geometry.ports)
    for node in geometry.nodes:
        if index[node.name] not in taken:
            taken.add(index[node.name])
            ports.append(type(geometry.ports[0])(f"node_{node.name}", node.name, pin))
    return type(geometry)(geometry.name, geometry.nodes, geometry.bars, ports, geometry.subdivision,
                          geometry.frequencies, geometry.equiv)


@dataclass
class StrapCell:
    """A cell's strap and the filament transfer that every point of the cell reads."""
    cell: str
    built: dict
    limits: em_limits.Limits
    corner_c: float
    transfer: SplineTransfer | None = None

    def __post_init__(self):
        geometry = node_ports(self.built["strap"])
        self.vectors = strap_netlist.bar_vectors(geometry)
        self.incidence = port_incidence(geometry)
        self.system = LoopSystem(geometry)
        filaments = self.system.filaments
        self.filament_bar = np.asarray(filaments.bar)
        self.filament_area = np.asarray(filaments.area)
        self.routing = np.array([not em_limits.is_cut(geometry.bars[k].layer) for k in self.filament_bar])


@dataclass
class Run:
    """One strap run: the output figures, each bar's and cut's toggle figures, and the drain currents."""
    figures: dict
    bars: list
    ports: dict
    key: str
    filaments: list | None = None
    pin: em_limits.PinRate | None = None
    terms: dict | None = None


@dataclass
class EmArc:
    arc: Arc
    cell: StrapCell
    slews: list
    loads: list
    runs: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    worst_miss: float | None = None
    max_capacitance: dict | None = None

    @property
    def label(self):
        return self.arc.label

    def rates(self):
        return [[self.runs[(slew, load)].pin.rate for load in self.loads] for slew in self.slews]


# The strap runs take a fifth of the output transition as their largest step, where the NLDM runs take
# a twentieth. On nine points of isobufsrc_16 that halved the run time and moved no bar's charge,
# squared charge or peak by more than 6.4e-4 of the worst bar's, since ngspice's own error control
# still sets the step through each edge.
STEP_SHARE = 5


def strap_arc(arc, setup):
    """The NLDM arc moved onto the strap netlist, with the same side inputs and sense."""
    return replace(arc, setup=setup, results={}, misses=[], candidates=[], step_share=STEP_SHARE)


# strap runs

def _port_currents(cell, data, spans):
    currents = np.column_stack([data[cell.vectors[bar.name]] for bar in cell.built["strap"].bars])
    time = data["time"]
    ports = currents @ cell.incidence.T
    found = {}
    for edge, (start, stop) in spans.items():
        first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
        last = min(int(np.searchsorted(time, stop, side="left")) + 1, time.size)
        found[edge] = (time[first:last].copy(), ports[first:last].copy())
    return found


# Each call puts the arcs and cells of its decks here before the pool starts. The workers are forked
# from this process, so they find them here and no LoopSystem is pickled with each deck.
_STRAPS = []


def run_points(requests):
    """requests: (EmArc, points). Every point not yet run is run on the strap and measured, with its node
    currents kept."""
    _strap_runs(requests, judged=False, keep=True)


def run_and_judge(requests, keep=False):
    """As run_points, with each run judged over its bars, cuts and filaments in the worker that ran it.

    The node currents come back only where keep is set, since a few thousand runs of them take a gigabyte.
    """
    _strap_runs(requests, judged=True, keep=keep)


def _strap_runs(requests, judged, keep):
    jobs = []
    for em_arc, points in requests:
        todo = [point for point in dict.fromkeys(points) if point not in em_arc.runs]
        for start in range(0, len(todo), characterise.CHUNK):
            chunk = todo[start:start + characterise.CHUNK]
            deck = arc_deck(em_arc.arc, chunk, extra=em_arc.cell.vectors.values())
            jobs.append((em_arc, chunk, deck))
    # Longest decks first, so that the pool does not end on one long deck with the other worker idle. A
    # step costs about in proportion to the strap's bars.
    jobs.sort(key=lambda job: -characterise.deck_work(job[0].arc, job[1]) * len(job[0].cell.vectors))

    arcs = list({id(em_arc): em_arc for em_arc, _, _ in jobs}.values())
    for em_arc in arcs:
        if judged and em_arc.cell.transfer is None:
            em_arc.cell.transfer = SplineTransfer(em_arc.cell.system)
    numbers = {id(em_arc): number for number, em_arc in enumerate(arcs)}
    _STRAPS[:] = [(em_arc.arc, em_arc.cell) for em_arc in arcs]

    tasks = [(numbers[id(em_arc)], chunk, judged, keep) for em_arc, chunk, _ in jobs]
    finished = spice.work_each(_finished_runs, [deck for _, _, deck in jobs], tasks)
    for (em_arc, chunk, _), runs in zip(jobs, finished):
        em_arc.runs.update(zip(chunk, runs))


def _finished_runs(deck, output, task):
    """The runs of one deck's points, measured and judged in the process that ran the deck."""
    number, chunk, judged, keep = task
    arc, cell = _STRAPS[number]
    key = spice.run_id(deck)[:16]
    runs = [measured_run(arc, cell, output[name], point, key) for point, name in zip(chunk, deck.outputs)]
    if judged:
        for run in runs:
            judge_run(cell, run, keep)
    return runs


def measured_run(arc, cell, data, point, key):
    """Output figures, bar and cut figures and node currents of one point of a strap run."""
    try:
        figures = measure_point(arc, data, *point)
        spans = em_limits.edge_spans(arc, *point, figures)
        bars = em_limits.strap_conductors(arc, cell.built["strap"], cell.vectors, data, *point, figures)
    except (measure.MeasureError, em_limits.EmError) as error:
        raise EmTableError(f"{arc.label} at slew {point[0]:.4g} s, load {point[1]:.4g} F on the strap: "
                           f"{error}") from None
    return Run(figures, bars, _port_currents(cell, data, spans), key)


# filament figures

def filament_conductors(cell, run):
    """Toggle figures of every filament of the routing bars, from the node currents of a run."""
    figures = {}
    for edge, (time, currents) in run.ports.items():
        try:
            flowing = split_filament_currents(time, currents, cell.transfer)
            figures[edge] = toggle_figures_at(flowing, time, cell.filament_area)
        except CrowdingError as error:
            raise EmTableError(f"{cell.cell} {edge}: {error}") from None
    rise, fall = figures["rise"], figures["fall"]
    peak = np.maximum(rise.peak, fall.peak)
    bars = cell.built["strap"].bars
    conductors = []
    for k in np.flatnonzero(cell.routing):
        bar = bars[cell.filament_bar[k]]
        conductors.append(em_limits.Conductor(bar.layer, f"{bar.name}#{k}", float(rise.charge[k]), float(fall.charge[k]),
                                       float(rise.squared_charge[k]), float(fall.squared_charge[k]),
                                       float(peak[k]), filament=True))
    return conductors


def judge_run(cell, run, keep=False):
    """EM rate of a run over its bars, cuts and filaments; its node currents are let go unless keep is set."""
    run.filaments = filament_conductors(cell, run)
    windows = tuple(run.figures[edge]["window"][1] - run.figures[edge]["window"][0] for edge in ("rise", "fall"))
    run.pin = em_limits.pin_rate(run.bars + run.filaments, cell.limits, cell.corner_c, windows)
    run.terms = term_rates(cell, run.bars + run.filaments)
    if not keep:
        run.ports = None


def term_rates(cell, conductors):
    """The least average and the least RMS rate of each bar and cut over its filaments, by (bar, side)."""
    judged = cell.limits.at(cell.corner_c)
    rates = {}
    for conductor in conductors:
        rate = em_limits.conductor_rate(conductor, judged.layer(conductor.layer))
        for side in SIDES:
            key = (conductor.name.split("#")[0], side)
            rates[key] = min(rates.get(key, math.inf), getattr(rate, side))
    return rates


# grid

def _grid(em_arc):
    return [(slew, load) for slew in em_arc.slews for load in em_arc.loads]


def extend_for_reference(em_arcs, reference, steps=EXTENSION_STEPS, factor=LOAD_STEP):
    """Extend each load axis until every slew row falls below the reference rate at its last load.

    The rate falls about as 1 / C, so the loads that reach the reference are added in one batch and
    checked, for at most steps loads in all.
    """
    added = {em_arc.label: 0 for em_arc in em_arcs}
    while True:
        requests = []
        for em_arc in em_arcs:
            highest = max(em_arc.runs[(slew, em_arc.loads[-1])].pin.rate for slew in em_arc.slews)
            if highest < reference:
                continue
            wanted = max(1, math.ceil(math.log(highest / reference) / math.log(factor) + 1e-9))
            if added[em_arc.label] + wanted > steps:
                raise EmTableError(f"{em_arc.label}: the EM rate is still {highest:.4g} toggles/s at "
                                   f"{em_arc.loads[-1]:.4g} F, above the reference {reference:.4g}, and "
                                   f"{steps} load steps of {factor:g} times do not reach it")
            em_arc.loads = em_arc.loads + [em_arc.loads[-1] * factor ** step for step in range(1, wanted + 1)]
            added[em_arc.label] += wanted
            requests.append((em_arc, _grid(em_arc)))
        if not requests:
            return added
        run_and_judge(requests)


def midpoint_misses(slews, loads, rates, measured):
    """Relative miss of linear interpolation against each fresh midpoint run."""
    misses = {}
    for point, record in measured.items():
        table = interpolate(slews, loads, rates, *point)
        misses[point] = abs(table / record["em_rate"] - 1)
    return misses


def refinement(em_arc, bound=MIDPOINT_BOUND):
    """Slews and loads to add where a midpoint misses; the misses are kept on the arc."""
    along_slew, along_load, centres = characterise.checkpoints(em_arc)
    measured = {point: {"em_rate": em_arc.runs[point].pin.rate} for point in along_slew + along_load + centres}
    miss = midpoint_misses(em_arc.slews, em_arc.loads, em_arc.rates(), measured)
    em_arc.misses = sorted(((value, point) for point, value in miss.items() if value > bound), reverse=True)
    em_arc.worst_miss = max(miss.values())
    return crease_additions(em_arc, miss, bound)


# creases

# The EM rate is the least of smooth terms, one for each conductor (its filaments aside) and limit side,
# so it bends where the binding term changes. A tensor grid cannot follow such a crease across a cell,
# and halving the interval only halves the miss, so where the ends of a missed interval are bound by
# different terms the point added is where those two terms cross. Each term goes about as a power of
# slew and load, so the crossing is taken where the log of their ratio, linear in log slew and log load,
# changes sign, and none is taken where a third term lies below both there. A crease that wanders across
# the rows of one interval asks for several crossings, which are taken from the lowest up, each at
# least CROSSING_MARGIN of the interval (in log) from an end and from the last one taken and at least
# LEAST_RATIO from any of them. The midpoint is still added unless a crossing lies within MIDPOINT_REACH
# of it, since a crossing near an end leaves the rest of the interval's curvature unhalved.
SIDES = ("average", "rms")
CROSSING_MARGIN = 0.1
LEAST_RATIO = 1.01
MIDPOINT_REACH = 0.25
# a third term binds at a crossing where it lies below the two by more than this share
TERM_TIE = 1e-6


def binding_term(run):
    """The conductor that binds a run, its filament index left out, and the side of its limit."""
    return run.pin.conductor.split("#")[0], run.pin.binding


def crossing_fraction(start, end):
    """How far along an interval a log ratio of two terms changes sign, or None where it does not, or
    does so within CROSSING_MARGIN of an end."""
    if not (start < 0 < end or end < 0 < start):
        return None
    fraction = start / (start - end)
    return fraction if CROSSING_MARGIN <= fraction <= 1 - CROSSING_MARGIN else None


def _logs(runs):
    """The log of every average and RMS term that is finite and positive at each of the runs."""
    common = set.intersection(*(set(run.terms) for run in runs))
    found = {}
    for term in sorted(common):
        values = [run.terms[term] for run in runs]
        if term[1] in SIDES and all(0 < value < math.inf for value in values):
            found[term] = [math.log(value) for value in values]
    return found


def _envelope_crossing(logs, first, second):
    """Where first and second cross along a line whose ends give each term's log, or None where they do
    not, or where a third term lies below them there."""
    if first not in logs or second not in logs:
        return None
    fraction = crossing_fraction(logs[first][0] - logs[second][0], logs[first][1] - logs[second][1])
    if fraction is None:
        return None
    level = logs[first][0] + fraction * (logs[first][1] - logs[first][0])
    for term, (start, end) in logs.items():
        if term not in (first, second) and start + fraction * (end - start) < level + math.log(1 - TERM_TIE):
            return None
    return fraction


def edge_crossing(low, high):
    """Fraction of the way (in log) from run low to run high where the term binding low gives way to the
    one binding high; None where one term binds both."""
    first, second = binding_term(low), binding_term(high)
    if first == second:
        return None
    return _envelope_crossing(_logs((low, high)), first, second)


def cell_crossings(corners):
    """Fractions (in log) along slew and along load where the crease through a grid cell crosses its
    middle lines.

    corners are the runs at (low slew, low load), (high slew, low load), (low slew, high load) and (high
    slew, high load). The two terms are those binding the first corner and the first corner that another
    term binds, and each term's log is taken as bilinear over the cell. None where one term binds all four.
    """
    terms = [binding_term(run) for run in corners]
    other = next((term for term in terms if term != terms[0]), None)
    if other is None:
        return None
    logs = _logs(corners)
    along_slew = {term: [(values[0] + values[2]) / 2, (values[1] + values[3]) / 2] for term, values in logs.items()}
    along_load = {term: [(values[0] + values[1]) / 2, (values[2] + values[3]) / 2] for term, values in logs.items()}
    return _envelope_crossing(along_slew, terms[0], other), _envelope_crossing(along_load, terms[0], other)


def _between(low, high, fraction):
    return math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))


def interval_points(low, high, middle, fractions, midpoint):
    """The points one interval gets: crossings taken from the lowest fraction up, and the midpoint where
    midpoint is set and no crossing lies within MIDPOINT_REACH of it."""
    taken = []
    for fraction in sorted(fractions):
        value = _between(low, high, fraction)
        if min(value / low, high / value) < LEAST_RATIO:
            continue
        if taken and (fraction - taken[-1][0] < CROSSING_MARGIN or value / taken[-1][1] < LEAST_RATIO):
            continue
        taken.append((fraction, value))
    reach = math.log(middle / low) / math.log(high / low)
    points = [value for _, value in taken]
    if midpoint and not any(abs(fraction - reach) <= MIDPOINT_REACH for fraction, _ in taken):
        points.append(middle)
    return points


def crease_additions(em_arc, miss, bound):
    """Slews and loads to add: the midpoints that characterise.additions picks, with the crossings of the
    binding terms in every interval that a missed point's crease crosses. A missed cell centre whose
    corners are bound by different terms adds its crossing on both axes."""
    along_slew, along_load, centres = characterise.checkpoints(em_arc)
    midpoints = dict(zip(("slew", "load"), characterise.additions(em_arc, miss, bound)))
    fractions = {"slew": {}, "load": {}}
    runs = em_arc.runs
    for point in sorted(point for point in miss if miss[point] > bound):
        slew, load = point
        if point in centres:
            (slew_low, slew_high), (load_low, load_high) = (characterise.neighbours(em_arc.slews, slew),
                                                            characterise.neighbours(em_arc.loads, load))
            found = cell_crossings([runs[(slew_low, load_low)], runs[(slew_high, load_low)],
                                    runs[(slew_low, load_high)], runs[(slew_high, load_high)]])
            for axis, middle, fraction in zip(("slew", "load"), point, found or (None, None)):
                if fraction is not None:
                    fractions[axis].setdefault(middle, []).append(fraction)
        elif point in along_slew:
            low, high = characterise.neighbours(em_arc.slews, slew)
            fraction = edge_crossing(runs[(low, load)], runs[(high, load)])
            if fraction is not None:
                fractions["slew"].setdefault(slew, []).append(fraction)
        else:
            low, high = characterise.neighbours(em_arc.loads, load)
            fraction = edge_crossing(runs[(slew, low)], runs[(slew, high)])
            if fraction is not None:
                fractions["load"].setdefault(load, []).append(fraction)

    found = []
    for axis, index in (("slew", em_arc.slews), ("load", em_arc.loads)):
        values = set()
        for middle in sorted(set(midpoints[axis]) | set(fractions[axis])):
            low, high = characterise.neighbours(index, middle)
            values.update(interval_points(low, high, middle, fractions[axis].get(middle, []),
                                          middle in midpoints[axis]))
        found.append(sorted(values))
    return found[0], found[1]


def refine(em_arcs, log=print, passes=REFINEMENTS):
    characterise.refine_axes(em_arcs, run_and_judge, characterise.checkpoints, refinement, _grid, passes, log,
                             tag=" EM")


# max_capacitance

def crossing(loads, values, target):
    """The first grid interval where values fall from above target to at or below it, as indices."""
    if len(loads) != len(values) or len(loads) < 2:
        raise EmTableError(f"{len(values)} values for {len(loads)} loads")
    for value in values:
        if not math.isfinite(value):
            raise EmTableError(f"value {value!r} on the axis")
    if values[0] <= target:
        return None
    for k in range(1, len(values)):
        if values[k] <= target:
            return k - 1, k
    return None


def bisect_loads(searches, evaluate, ratio=BISECTION_RATIO, steps=BISECTION_STEPS):
    """Bisect every search at once on fresh runs.

    searches maps a key to (low, high, target, kind): the figure is above target at low and at or below
    it at high for a falling kind, and the other way round for a rising one. evaluate takes a list of
    (key, load) and returns the figure of each. Returns each key's last bracket and the runs it took.
    """
    brackets = {key: [low, high] for key, (low, high, _, _) in searches.items()}
    for key, (low, high) in brackets.items():
        if not 0 < low < high:
            raise EmTableError(f"{key}: bracket ({low}, {high}) is not a load interval")
    runs = 0
    while runs < steps:
        open_ = [key for key, (low, high) in brackets.items() if high / low > ratio]
        if not open_:
            break
        middles = {key: math.sqrt(brackets[key][0] * brackets[key][1]) for key in open_}
        values = evaluate([(key, middles[key]) for key in open_])
        runs += 1
        for key in open_:
            _, _, target, kind = searches[key]
            past = values[key] <= target if kind == "falling" else values[key] >= target
            brackets[key][1 if past else 0] = middles[key]
    for key, (low, high) in brackets.items():
        if high / low > ratio:
            raise EmTableError(f"{key}: bisection left ({low:.4g}, {high:.4g}) F after {steps} runs")
    return {key: tuple(value) for key, value in brackets.items()}, runs


def least_term(terms):
    """The slew row whose bracket starts at the least load; the first of equal ones."""
    if not terms:
        raise EmTableError("no slew row to pick from")
    chosen = None
    for slew, (low, _) in terms.items():
        if chosen is None or low < terms[chosen][0]:
            chosen = slew
    return chosen


# A slew row whose crossing, read off the grid, lies this far above the least row's is not bisected. The
# grid reads the rate within the 2% midpoint bound, so such a row cannot hold the least load.
PRUNE_MARGIN = 0.05


def read_crossing(loads, values, target, low, high):
    """The load where values reach target, by linear interpolation within the bracket (low, high)."""
    first, second = loads.index(low), loads.index(high)
    above, below = values[first], values[second]
    return low + (high - low) * (above - target) / (above - below)


def rows_to_bisect(crossings, margin=PRUNE_MARGIN):
    """The slew rows whose crossing on the grid lies within margin of the least one."""
    if not crossings:
        raise EmTableError("no slew row to pick from")
    for slew, value in crossings.items():
        if not (math.isfinite(value) and value > 0):
            raise EmTableError(f"slew row {slew} crosses at {value!r} F")
    least = min(crossings.values())
    return [slew for slew, value in crossings.items() if value <= least * (1 + margin)]


def worst_output_slew(run):
    return max(run.figures["rise"]["transition"], run.figures["fall"]["transition"])


def max_capacitance(em_arcs, reference, slew_limit):
    """EM and slew terms of max_capacitance of each arc, by bisection on fresh strap runs.

    The EM term is the least load over every slew row at which the EM rate falls to the reference rate;
    rows whose crossing on the grid lies past PRUNE_MARGIN of the least are left at their grid bracket.
    The slew term is the load at which the output slew at the largest input slew reaches slew_limit.
    Each is the low end of its last bracket, so the figure at it still meets the limit.
    """
    searches, arcs = {}, {em_arc.label: em_arc for em_arc in em_arcs}

    def bracket(em_arc, values, target, what):
        found = crossing(em_arc.loads, values, target)
        if found is None:
            raise EmTableError(f"{em_arc.label}: {what} inside the loads {em_arc.loads[0]:.4g} to "
                               f"{em_arc.loads[-1]:.4g} F")
        return em_arc.loads[found[0]], em_arc.loads[found[1]]

    unsearched = {}
    for em_arc in em_arcs:
        rows = {}
        for slew in em_arc.slews:
            rates = [em_arc.runs[(slew, load)].pin.rate for load in em_arc.loads]
            what = f"the EM rate at slew {slew:.4g} s does not cross the reference {reference:.4g} toggles/s"
            low, high = bracket(em_arc, rates, reference, what)
            rows[slew] = (low, high, read_crossing(em_arc.loads, rates, reference, low, high))
        for slew in rows_to_bisect({slew: row[2] for slew, row in rows.items()}):
            searches[(em_arc.label, "em", slew)] = (rows[slew][0], rows[slew][1], reference, "falling")
        unsearched[em_arc.label] = {slew: row[:2] for slew, row in rows.items()
                                    if (em_arc.label, "em", slew) not in searches}
        slew = em_arc.slews[-1]
        slews = [-worst_output_slew(em_arc.runs[(slew, load)]) for load in em_arc.loads]
        what = f"the output slew at input slew {slew:.4g} s does not reach {slew_limit:.4g} s"
        searches[(em_arc.label, "slew", slew)] = (*bracket(em_arc, slews, -slew_limit, what), slew_limit, "rising")

    def evaluate(wanted):
        requests = {}
        for key, load in wanted:
            requests.setdefault(key[0], []).append((key[2], load))
        run_and_judge([(arcs[label], points) for label, points in requests.items()])
        values = {}
        for key, load in wanted:
            run = arcs[key[0]].runs[(key[2], load)]
            values[key] = run.pin.rate if key[1] == "em" else worst_output_slew(run)
        return values

    brackets, steps = bisect_loads(searches, evaluate)
    for em_arc in em_arcs:
        em_terms = {key[2]: brackets[key] for key in brackets if key[0] == em_arc.label and key[1] == "em"}
        slew_key = next(key for key in brackets if key[0] == em_arc.label and key[1] == "slew")
        binding_slew = least_term(em_terms)
        em_arc.max_capacitance = {
            "em_load_f": em_terms[binding_slew][0], "em_slew_s": binding_slew,
            "em_rows": {f"{slew:.6g}": list(bracket) for slew, bracket in em_terms.items()},
            "em_rows_on_the_grid": {f"{slew:.6g}": list(bracket) for slew, bracket in unsearched[em_arc.label].items()},
            "slew_load_f": brackets[slew_key][0], "slew_input_s": slew_key[2],
            "reference_rate": reference, "slew_limit_s": slew_limit,
            "value_f": min(em_terms[binding_slew][0], brackets[slew_key][0]),
            "binding": "em" if em_terms[binding_slew][0] <= brackets[slew_key][0] else "slew",
            "bisection_runs": steps,
        }
    return brackets


# crowding of the worst bar

def bar_crowding_at(cell, run, frequency):
    """Crowding factor of every bar at the harmonic nearest a frequency, for each edge of a run."""
    found = {}
    for edge, (time, currents) in run.ports.items():
        record = edge_record(time, currents)
        point = record.resample(time, currents)
        frequencies = record.frequencies
        harmonic = int(np.argmin(np.abs(frequencies - frequency)))
        spectrum = np.fft.rfft(point.currents, axis=0)[harmonic]
        flowing = cell.transfer.at([frequencies[harmonic]])[0] @ spectrum
        found[edge] = (float(frequencies[harmonic]), bar_crowding(flowing, cell.filament_bar, cell.filament_area))
    return found


# record and Liberty

def point_entry(em_arc, point):
    run = em_arc.runs[point]
    slew, load = point
    return {"slew_s": slew, "load_f": load, "ramp_s": point_timing(em_arc.arc, slew, load)["ramp"],
            **{edge: run.figures[edge] for edge in ("rise", "fall")},
            **em_limits.point_record(run.pin, run.figures), "run": run.key}


def summary_points(em_arc):
    """Three points of the grid: its first corner, its middle and its last corner."""
    middle = (em_arc.slews[len(em_arc.slews) // 2], em_arc.loads[len(em_arc.loads) // 2])
    return [(em_arc.slews[0], em_arc.loads[0]), middle, (em_arc.slews[-1], em_arc.loads[-1])]


def summary(em_arc, frequencies=(1e9, 1e10)):
    """Binding layer at three points, and the crowding factor of the binding bar there at each frequency."""
    rows = []
    points = summary_points(em_arc)
    # the node currents were let go after judging, so the three runs are read again from the cache
    for point in points:
        if em_arc.runs[point].ports is None:
            del em_arc.runs[point]
    run_and_judge([(em_arc, points)], keep=True)
    for point in points:
        run = em_arc.runs[point]
        bar = run.pin.conductor.split("#")[0]
        index = next(k for k, item in enumerate(em_arc.cell.built["strap"].bars) if item.name == bar)
        factors = {}
        for frequency in frequencies:
            found = bar_crowding_at(em_arc.cell, run, frequency)
            factors[f"{frequency:.0e}"] = max(float(values[index]) for _, values in found.values())
        rows.append({"slew_s": point[0], "load_f": point[1], "layer": run.pin.layer, "conductor": run.pin.conductor,
                     "binding": run.pin.binding, "em_rate": run.pin.rate, "switching_limit": run.pin.switching_limit,
                     "crowding": factors, "run": run.key})
    return rows


def arc_record(em_arc):
    return {
        "summary": summary(em_arc),
        "related_pin": em_arc.arc.related, "output": em_arc.arc.output, "side": em_arc.arc.side,
        "sense": em_arc.arc.sense, "timing_type": em_arc.arc.timing_type, "slews_s": em_arc.slews,
        "loads_f": em_arc.loads, "points": [point_entry(em_arc, point) for point in _grid(em_arc)],
        "max_capacitance": em_arc.max_capacitance,
    }


def liberty_group(em_arc, time_unit, capacitance_unit):
    """The electromigration group of an arc, the rate in toggles per time unit."""
    return {"related_pin": em_arc.arc.related,
            "index_1": [slew / time_unit for slew in em_arc.slews],
            "index_2": [load / capacitance_unit for load in em_arc.loads],
            "values": [[rate * time_unit for rate in row] for row in em_arc.rates()]}


# cells

def build_cells(kit, header, shipped_cells, setups, arcs_by_cell, limits, corner_c, folder, access=None):
    """Strap each cell's output at its pin access and move its arcs onto the strap netlist, on the EM grid.

    access, from a committed grid file as (positions, path), gives each cell's via position in nm;
    without it the position is picked afresh.
    """
    cells, em_arcs = {}, []
    for setup in setups:
        pin = next(name for name, entry in shipped_cells[setup.cell]["pins"].items()
                   if entry.get("direction") == "output")
        # A latch's current is taken from its data arc alone. At slow slews its enable arc carries more
        # squared charge a toggle (design review DR49); that stands on the pending list.
        arcs = [arc for arc in arcs_by_cell[setup.cell] if arc.output == pin and arc.timing_type == "combinational"]
        if access is None:
            first = strap_netlist.build(kit, setup.cell, pin, setup.netlist, folder)
            built = pick_access(kit, setup, pin, first, arcs, limits, corner_c, folder)
        else:
            built = committed_access(kit, setup, pin, folder, *access)
        cell = StrapCell(setup.cell, built, limits, corner_c)
        cells[setup.cell] = cell
        strap_setup = replace(setup, flavour="strap", netlist=Path(built["path"]).resolve())
        for arc in arcs:
            em_arcs.append(EmArc(strap_arc(arc, strap_setup), cell, list(arc.slews),
                                 em_loads(arc.loads[0], arc.loads[-1])))
    return cells, em_arcs


def pick_access(kit, setup, pin, built, arcs, limits, corner_c, folder):
    """The strap rebuilt at the legal via position with the lowest allowed toggle rate.

    The drain currents come from strap runs at the first position, at the middle point of each arc's
    timing grid, and are split over every other position's bars by a DC solve.
    """
    from . import access
    from ..strap import layout

    runs, points = access_runs(setup, built, arcs, limits, corner_c)
    net_layout = built["net_layout"]
    positions = [(point.x, point.y) for point in net_layout.candidates + net_layout.off_grid]
    rows, chosen = access.screen(positions, set(layout.rect_centres(net_layout)),
                                 lambda position: layout.with_pin_access(net_layout, position), runs, limits,
                                 corner_c)
    reason = f"the lowest allowed toggle rate of {len(rows)} legal positions"
    built = strap_netlist.build(kit, setup.cell, pin, setup.netlist, folder, position=chosen.position, reason=reason)
    built["access"] = {"points": [{"arc": arc.label, "slew_s": point[0], "load_f": point[1]}
                                  for arc, point in zip(arcs, points)],
                       "positions": [{"position_um": [value / 1000 for value in row.position], "rate": row.rate,
                                      "layer": row.layer, "conductor": row.conductor, "centre": row.centre}
                                     for row in rows]}
    return built


def access_runs(setup, built, arcs, limits, corner_c):
    """Drain currents and windows of a strap run of each arc at the middle point of its timing grid."""
    first = StrapCell(setup.cell, built, limits, corner_c)
    strap_setup = replace(setup, flavour="strap", netlist=Path(built["path"]).resolve())
    probes = [EmArc(strap_arc(arc, strap_setup), first, [], []) for arc in arcs]
    points = [(arc.slews[len(arc.slews) // 2], arc.loads[len(arc.loads) // 2]) for arc in arcs]
    run_points([(probe, [point]) for probe, point in zip(probes, points)])
    drains = len(built["strap"].ports)
    runs = []
    for probe, point in zip(probes, points):
        run = probe.runs[point]
        edges = {edge: (time, currents[:, :drains]) for edge, (time, currents) in run.ports.items()}
        windows = tuple(run.figures[edge]["window"][1] - run.figures[edge]["window"][0] for edge in ("rise", "fall"))
        runs.append((edges, windows))
    return runs, points


def committed_access(kit, setup, pin, folder, positions, path):
    """The strap built at the via position that the grid file gives, which must be a legal one."""
    from ..strap import layout

    entry = positions.get(setup.cell)
    if entry is None:
        raise grids.GridError(f"{setup.cell}: {path} has no pin access position for it; run {grids.REFINE}")
    net_layout = layout.read_net(setup.cell, pin, kit)
    legal = {(point.x, point.y) for point in net_layout.candidates + net_layout.off_grid}
    position = entry["position_nm"]
    if position not in legal:
        raise grids.GridError(f"{setup.cell}: the pin access ({position[0] / 1000:.3f}, {position[1] / 1000:.3f}) "
                              f"um of {path} is not a legal via position; run {grids.REFINE}")
    built = strap_netlist.build(kit, setup.cell, pin, setup.netlist, folder, position=position,
                        reason=f"picked by {grids.REFINE} as the lowest allowed toggle rate")
    built["access"] = {key: value for key, value in entry.items() if key != "position_nm"}
    return built


def strap_record(built):
    """The strap as the per-layer record gives it: netlist, via position, and every bar and cut by name."""
    x, y = (value / 1000 for value in built["position"])
    return {"netlist": str(built["path"]), "position_um": [x, y], "bars": len(built["strap"].bars),
            "access": built["access"],
            "bar_figures": {bar.name: {"layer": bar.layer, "width_um": None if em_limits.is_cut(bar.layer) else bar.width}
                            for bar in built["strap"].bars}}


def sample_checkpoints(em_arc):
    """The midpoints CI runs on a committed grid: both edge rows and edge columns, and the corner cells.

    Along the load axis at the fastest and slowest slew, along the slew axis at the least, middle and
    greatest load, and the centres of the four corner cells of the table.
    """
    slew_mid, load_mid = midpoints(em_arc.slews), midpoints(em_arc.loads)
    rows = [em_arc.slews[0], em_arc.slews[-1]]
    columns = [em_arc.loads[0], em_arc.loads[len(em_arc.loads) // 2], em_arc.loads[-1]]
    points = [(slew, load) for slew in rows for load in load_mid]
    points += [(slew, load) for slew in slew_mid for load in columns]
    points += [(slew, load) for slew in (slew_mid[0], slew_mid[-1]) for load in (load_mid[0], load_mid[-1])]
    return list(dict.fromkeys(points))


def every_checkpoint(em_arc):
    return sum(characterise.checkpoints(em_arc), [])


def sampled_misses(em_arc, bound=MIDPOINT_BOUND, chosen=sample_checkpoints):
    measured = {point: {"em_rate": em_arc.runs[point].pin.rate} for point in chosen(em_arc)}
    miss = midpoint_misses(em_arc.slews, em_arc.loads, em_arc.rates(), measured)
    em_arc.misses = sorted(((value, point) for point, value in miss.items() if value > bound), reverse=True)
    em_arc.worst_miss = max(miss.values())
    return em_arc.misses


def tables(em_arcs, limits, slew_limit, stages, grid=None, sample=(), every=False, log=print):
    """EM tables and max_capacitance of every EM arc.

    Without a committed grid the load axis is extended to the reference rate and every midpoint is
    checked and refined. With one, given as (section, path), exactly its axes are run and the cells in
    sample have a fixed set of their midpoints checked, or every midpoint where every is set.
    """
    if grid is not None:
        section, path = grid
        for em_arc in em_arcs:
            slews, loads = grids.axes(section, em_arc.label, em_arc.cell.cell, input_key(em_arc.cell), path)
            # refinement only adds slews, so every timing slew must be on the committed axis
            if not grids.contains(slews, em_arc.slews):
                raise EmTableError(f"{em_arc.label}: {path} was made for other timing slews; run {grids.REFINE}")
            em_arc.slews, em_arc.loads = slews, loads
    stages.start("EM grid")
    run_and_judge([(em_arc, _grid(em_arc)) for em_arc in em_arcs])
    if grid is None:
        stages.start("EM load-axis extension")
        added = extend_for_reference(em_arcs, limits.reference_rate)
        for label, count in added.items():
            if count:
                log(f"  {label} EM: {count} loads added to reach the reference rate")
        stages.start("EM midpoints and refinement")
        refine(em_arcs, log=log)
    else:
        stages.start("EM midpoints" if every else "EM midpoint sample")
        chosen = every_checkpoint if every else sample_checkpoints
        sampled = [em_arc for em_arc in em_arcs if em_arc.cell.cell in sample]
        run_and_judge([(em_arc, chosen(em_arc)) for em_arc in sampled])
        for em_arc in sampled:
            sampled_misses(em_arc, chosen=chosen)
    stages.start("max_capacitance")
    max_capacitance(em_arcs, limits.reference_rate, slew_limit)
    stages.stop()


def input_key(cell):
    """A hash of what shapes a cell's EM rates besides the code: the limit file, its strap netlist and the
    deck template."""
    return grids.netlist_key(cell.limits.path, cell.built["path"], spice.DECKS / "arc.sp")


def grid_section(em_arcs):
    return {"inputs": {em_arc.cell.cell: input_key(em_arc.cell) for em_arc in em_arcs},
            "access": {em_arc.cell.cell: {"position_nm": [int(value) for value in em_arc.cell.built["position"]],
                                          **em_arc.cell.built["access"]} for em_arc in em_arcs},
            "arcs": {em_arc.label: {"slews_s": em_arc.slews, "loads_f": em_arc.loads} for em_arc in em_arcs}}
