"""Timing, power, capacitance and output current of combinational cells over the slew and load grid."""

import itertools
import time as clock
from pathlib import Path

import numpy as np

from . import latch, logic
from .arcs import (ARC_ABS, ARC_REL, REFINE_SHARE, SETTLING_SPAN, SETTLING_STEP, STEADY_LEAKAGE_SPAN, STEADY_SPAN,
                   Arc, CharacteriseError, Setup, arc_deck, arc_signals, capacitance_point, grid_points, measure_point,
                   node, point_timing, reference_tables, render_arc, run_lines, settling_row, source_lines,
                   supply_current, tail_energy)
from ..inputs import grids, netlist
from ..sim import measure, spice
from ..sim.table import additions as axis_additions, checkpoints as axis_checkpoints, interpolate, interpolation_error, \
    neighbours

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CHUNK = 8
EXTENSION_FACTOR = 1.5
EXTENSION_STEPS = 8
REFINEMENTS = 3
POWER_TYPES = ("primary_power", "backup_power")



# energy from the steady state

# Liberty's internal power under a `when` is the energy of an edge from the state that `when` names, the
# state whose leakage_power the library writes from its DC operating point. The rise-first run of an arc
# starts there, but its falling edge follows the rise by half a run, while a node that only subthreshold
# conduction moves may still be far from its DC level: in isobufsrc_16 with A low, the node between the
# A and SLEEP pull-ups has not come back to the supply when SLEEP falls. So the falling edge's energy
# comes from a second run that starts with the input high at its DC operating point and stops where the
# rise-first run's second edge would begin. Its delay, slew and current figures stay those of the
# rise-first run, which the grid and the EM tables were refined on.
def falling_first_energy(arcs):
    """Take the energy of the falling input edge at every grid point of each arc that arc_deck runs from a
    run that starts at the DC operating point of that edge's start state."""
    jobs = []
    for arc in arcs:
        if arc.render is not None:
            continue
        points = grid_points(arc)
        for start in range(0, len(points), CHUNK):
            chunk = points[start:start + CHUNK]
            jobs.append((arc, chunk, arc_deck(arc, chunk, falling_first=True)))
    jobs.sort(key=lambda job: -deck_work(job[0], job[1]))
    outputs = spice.run_all([deck for _, _, deck in jobs])
    for (arc, chunk, deck), output in zip(jobs, outputs):
        for point, name in zip(chunk, deck.outputs):
            try:
                figures = (arc.measurer or measure_point)(arc, output[name], *point, falling_first=True)
            except measure.MeasureError as error:
                raise CharacteriseError(f"{arc.label} falling first at slew {point[0]:.4g} s, load {point[1]:.4g} F: "
                                        f"{error}") from None
            (edge, found), = figures.items()
            if found["input_rising"]:
                raise CharacteriseError(f"{arc.label}: the falling-first run at {point} measured a rising input")
            arc.results[point][edge]["energy"] = found["energy"]


def table_value(figures, name):
    edge = "rise" if name in ("cell_rise", "rise_transition") else "fall"
    kind = "delay" if name.startswith("cell_") else "transition"
    return figures[edge][kind]


# batched runs

def deck_work(arc, points):
    """Steps of the largest size over a deck's points, to start the longest decks first."""
    return sum(timing["stop"] / timing["step"] for timing in (point_timing(arc, *point) for point in points))


def _run_points(requests):
    """requests: list of (arc, points). Runs every missing point in chunked decks, in parallel."""
    jobs = []
    for arc, points in requests:
        todo = [point for point in dict.fromkeys(points) if point not in arc.results]
        for start in range(0, len(todo), CHUNK):
            chunk = todo[start:start + CHUNK]
            jobs.append((arc, chunk, (arc.render or arc_deck)(arc, chunk)))
    jobs.sort(key=lambda job: -deck_work(job[0], job[1]))
    outputs = spice.run_all([deck for _, _, deck in jobs])
    for (arc, chunk, deck), output in zip(jobs, outputs):
        for point, name in zip(chunk, deck.outputs):
            try:
                arc.results[point] = (arc.measurer or measure_point)(arc, output[name], *point)
            except measure.MeasureError as error:
                raise CharacteriseError(f"{arc.label} at slew {point[0]:.4g} s, load {point[1]:.4g} F: {error}") from None


def _worst_slew(figures):
    return max(figures["rise"]["transition"], figures["fall"]["transition"])


def extend_loads(loads, worst_slew, limit, factor=EXTENSION_FACTOR, steps=EXTENSION_STEPS):
    """Extend the load axis until the output slew at the largest input slew passes the limit.

    worst_slew maps a list of loads to the worst output slew at each of them."""
    loads = list(loads)
    candidates = [loads[-1] * factor ** step for step in range(1, steps + 1)]
    slews = worst_slew([loads[-1], *candidates])
    if slews[0] >= limit:
        return loads
    for number, value in enumerate(slews[1:]):
        if value >= limit:
            return loads + candidates[:number + 1]
    raise CharacteriseError(f"output slew reaches only {max(slews):.4g} s, below {limit:.4g} s, "
                            f"after {steps} load steps of {factor:g} times")


def checkpoints(arc):
    return axis_checkpoints(arc.slews, arc.loads)


def _point_error(arc, point):
    table = {name: [[table_value(arc.results[(slew, load)], name) for load in arc.loads] for slew in arc.slews]
             for name in TIMING_TABLES}
    worst = 0.0
    for name in TIMING_TABLES:
        predicted = interpolate(arc.slews, arc.loads, table[name], *point)
        measured = table_value(arc.results[point], name)
        worst = max(worst, interpolation_error(predicted, measured, ARC_REL, ARC_ABS))
    return worst


def _refinement(arc):
    """Points to add on each axis, from the midpoint runs; also records the misses."""
    along_slew, along_load, centres = checkpoints(arc)
    error = {point: _point_error(arc, point) for point in along_slew + along_load + centres}
    arc.misses = sorted(((value, point) for point, value in error.items() if value > 1.0), reverse=True)
    return additions(arc, error, REFINE_SHARE)


def additions(arc, error, threshold):
    """Slews and loads to add where a midpoint's error passes threshold."""
    return axis_additions(arc.slews, arc.loads, error, threshold)


# cells

def _shipped_timing(shipped, output, related):
    for group in shipped["pins"][output].get("timing", []):
        if group.get("related_pin") == related and "cell_rise" in group["tables"]:
            return group
    raise CharacteriseError(f"{shipped['name']}: the shipped library has no {related}->{output} arc to take the grid from")



def make_arcs(setup, shipped):
    pins = shipped["pins"]
    inputs = [name for name, pin in pins.items() if pin.get("direction") == "input"]
    arcs = []
    for output, pin in pins.items():
        if pin.get("direction") != "output":
            continue
        function = pin.get("function")
        if not function:
            raise CharacteriseError(f"{setup.cell}: output {output} has no function")
        for related in inputs:
            states = logic.sensitising_states(function, inputs, related)
            if not states:
                continue
            senses = {sense for _, sense in states}
            if len(senses) != 1:
                raise CharacteriseError(f"{setup.cell}: {related}->{output} is non-unate, which is not characterised yet")
            group = _shipped_timing(shipped, output, related)
            table = group["tables"]["cell_rise"]
            power_pin = pin.get("related_power_pin")
            if power_pin not in setup.rails:
                raise CharacteriseError(f"{setup.cell}: output {output} names related_power_pin {power_pin}, "
                                        f"which is not a power pg_pin of the cell")
            arc = Arc(setup=setup, output=output, related=related, side=states[0][0], sense=senses.pop(),
                      slews=[value * 1e-9 for value in table["index_1"]],
                      loads=[value * 1e-12 for value in table["index_2"]],
                      reference=reference_tables(group), power_pin=power_pin)
            arc.candidates = [state for state, _ in states]
            arcs.append(arc)
    return arcs


def pick_side_states(arcs):
    """Hold each arc's side inputs at the sensitising state that gives the slowest output."""
    probes = []
    for arc in arcs:
        if len(arc.candidates) < 2:
            continue
        point = (arc.slews[len(arc.slews) // 2], arc.loads[len(arc.loads) // 2])
        for state in arc.candidates:
            probes.append((arc, state, arc_deck(arc, [point], side=state), point))
    outputs = spice.run_all([deck for _, _, deck, _ in probes])
    slowest = {}
    for (arc, state, deck, point), output in zip(probes, outputs):
        figures = measure_point(arc, output[deck.outputs[0]], *point)
        worst = max(figures["rise"]["delay"], figures["fall"]["delay"])
        if arc.label not in slowest or worst > slowest[arc.label][0]:
            slowest[arc.label] = (worst, state)
    for arc in arcs:
        if arc.label in slowest:
            arc.side = slowest[arc.label][1]


class Stages:
    """Decks, grid points, ngspice CPU and wall time of each step, for the budget report."""

    def __init__(self):
        self.rows = []
        self.name = None

    def start(self, name):
        self.stop()
        self.name, self.wall, self.before = name, clock.time(), dict(spice.STATS)

    def stop(self):
        if self.name is None:
            return
        row = {key: spice.STATS[key] - self.before[key] for key in self.before}
        row.update(step=self.name, wall_s=clock.time() - self.wall)
        self.rows.append(row)
        self.name = None


def sweep(arcs, limit, stages, log=print):
    """Grid, load-axis extension and midpoint refinement of every arc, batched across arcs."""
    stages.start("grid")
    _run_points([(arc, grid_points(arc)) for arc in arcs])

    stages.start("load-axis extension")
    for arc in arcs:
        def worst_slew(loads, arc=arc):
            points = [(arc.slews[-1], load) for load in loads]
            _run_points([(arc, points)])
            return [_worst_slew(arc.results[point]) for point in points]
        arc.loads = extend_loads(arc.loads, worst_slew, limit)
    _run_points([(arc, grid_points(arc)) for arc in arcs])

    stages.start("midpoints and refinement")
    refine_axes(arcs, _run_points, checkpoints, _refinement, grid_points, REFINEMENTS, log)
    stages.stop()


def grid_key(setup):
    """What shapes a cell's NLDM grid besides the code: its netlist and its deck templates."""
    return grids.netlist_key(setup.netlist, *(spice.DECKS / name for name in setup.templates))


def committed(arcs, grid, path, limit, sample, stages, log=print):
    """Exactly the committed grid of every arc, and the midpoints of the sampled cells.

    A cell or arc with no entry, inputs that changed, a load axis that no longer reaches the slew limit
    or a sampled midpoint that misses the bound stops the build and names make refine.
    """
    stages.start("grid")
    for arc in arcs:
        slews, loads = grids.axes(grid, arc.label, arc.setup.cell, grid_key(arc.setup), path)
        if not (grids.contains(slews, arc.slews) and grids.contains(loads, arc.loads)):
            raise CharacteriseError(f"{arc.label}: {path} lacks points of the shipped index; run {grids.REFINE}")
        arc.slews, arc.loads = slews, loads
    _run_points([(arc, grid_points(arc)) for arc in arcs])
    for arc in arcs:
        reached = _worst_slew(arc.results[(arc.slews[-1], arc.loads[-1])])
        if reached < limit:
            raise CharacteriseError(f"{arc.label}: the output slew at the last committed load is {reached:.4g} s, "
                                    f"short of {limit:.4g} s; run {grids.REFINE}")

    stages.start("midpoint sample")
    sampled = [arc for arc in arcs if arc.setup.cell in sample]
    _run_points([(arc, sum(checkpoints(arc), [])) for arc in sampled])
    for arc in sampled:
        _refinement(arc)
        log(f"  {arc.label}: {len(sum(checkpoints(arc), []))} midpoints checked, "
            f"{len(arc.misses)} past the bound")
    stages.stop()
    missed = [arc for arc in sampled if arc.misses]
    if missed:
        raise CharacteriseError(
            "sampled midpoints miss the 5% or 2 ps bound of linear interpolation (run make refine): " +
            ", ".join(f"{arc.label} {arc.misses[0][0]:.2f} of the bound at slew {arc.misses[0][1][0]:.4g} s, "
                      f"load {arc.misses[0][1][1]:.4g} F" for arc in missed))


def refine_axes(arcs, run, checkpoints, refinement, grid, passes, log, tag=""):
    """Run the midpoints, add the slews and loads refinement asks for, and run the grown grids, pass by pass."""
    for attempt in range(passes + 1):
        run([(arc, sum(checkpoints(arc), [])) for arc in arcs])
        growing = False
        for arc in arcs:
            add_slews, add_loads = refinement(arc)
            if attempt == passes or not (add_slews or add_loads):
                continue
            arc.slews = sorted(arc.slews + add_slews)
            arc.loads = sorted(arc.loads + add_loads)
            growing = True
            log(f"  {arc.label}{tag}: pass {attempt + 1} adds {len(add_slews)} slews, {len(add_loads)} loads")
        if not growing:
            return
        run([(arc, grid(arc)) for arc in arcs])



def steady_decks(setup, shipped, function_of, slews, load):
    """Decks toggling each input with the output held, for the input pins' internal power."""
    pins = shipped["pins"]
    inputs = [name for name, pin in pins.items() if pin.get("direction") == "input"]
    requests = []
    for related in inputs:
        states = None
        for output in function_of:
            found = logic.steady_states(function_of[output], inputs, related)
            states = found if states is None else [state for state in states if state in found]
        if not states:
            continue
        output = next(iter(function_of))
        arc = Arc(setup=setup, output=output, related=related, side=states[0], sense="positive_unate",
                  slews=list(slews), loads=[load], reference={}, steady=True)
        requests.append(arc)
    return requests


def measure_steady(arc, data, slew, falling_first=False):
    """Supply energy of each input edge while the output holds, over STEADY_SPAN from its ramp start.

    A falling-first run gives the falling edge alone, from its DC operating point."""
    setup = arc.setup
    timing = point_timing(arc, slew, arc.loads[0])
    supply = supply_current(setup, data)
    figures = {}
    edges = ((False, timing["first"]),) if falling_first else ((True, timing["first"]), (False, timing["second"]))
    for input_rising, edge in edges:
        before = (max(data["time"][0], edge - STEADY_LEAKAGE_SPAN), edge)
        leakage = measure.signed_charge(data["time"], supply, before) / (before[1] - before[0])
        figures["rise" if input_rising else "fall"] = measure.energy(
            data["time"], supply, setup.vdd, (edge, edge + STEADY_SPAN), leakage_current=leakage)
    return figures

def settling_deck(arc, point, falling_first):
    """One run of an arc's first edge from its DC operating point, held for SETTLING_SPAN."""
    slew, load = point
    lines = run_lines(f"* slew {slew:.12e} load {load:.12e}, settling", point_timing(arc, slew, load), load,
                      2 * SETTLING_SPAN, SETTLING_SPAN, SETTLING_STEP, "settling.dat", arc_signals(arc))
    text, name = render_arc(arc, arc.side, lines, falling_first, f"{arc.setup.cell}_{arc.related}_settling")
    return spice.Deck(text=text, outputs=("settling.dat",), name=name)



def settling(arcs, steady, steady_power):
    """The energy past the window of each edge of every arc that arc_deck runs and of each input pin with
    the output held, at the first slew and the least load, as settling_row records by cell."""
    jobs = []
    for arc in arcs:
        if arc.render is not None:
            continue
        point = (arc.slews[0], arc.loads[0])
        jobs += [(arc, point, falling_first) for falling_first in (False, True)]
    for arc in steady:
        jobs += [(arc, (arc.slews[0], arc.loads[0]), falling_first) for falling_first in (False, True)]
    outputs = spice.run_all([settling_deck(*job) for job in jobs])
    rows = {}
    for (arc, point, falling_first), output in zip(jobs, outputs):
        setup = arc.setup
        data = output["settling.dat"]
        supply = supply_current(setup, data)
        start = point_timing(arc, *point)["first"]
        input_edge = "fall" if falling_first else "rise"
        what = f"{arc.label} settling of the input {input_edge} at slew {point[0]:.4g} s, load {point[1]:.4g} F"
        if arc.steady:
            energy = steady_power[(setup.cell, arc.related)][1][0][input_edge]
            window = (0.0, STEADY_SPAN)
            row = settling_row(arc.related, None, logic.when(arc.side), input_edge, point, window, energy,
                               tail_energy(data["time"], supply, setup.vdd, start, window, energy, what))
        else:
            output_rising = (not falling_first) == (arc.sense == "positive_unate")
            edge = "rise" if output_rising else "fall"
            figures = arc.results[point][edge]
            energy, window = figures["energy"], figures["window"]
            row = settling_row(arc.related, arc.output, logic.when(arc.side), edge, point, window, energy,
                               tail_energy(data["time"], supply, setup.vdd, start, window, energy, what))
        rows.setdefault(setup.cell, []).append(row)
    return rows


def leakage_deck(setup, inputs, output):
    lines, outputs, states = [], [], []
    for number, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        state = dict(zip(inputs, bits))
        for pin, level in state.items():
            lines.append(f"alter v_{node(pin)} dc={setup.vdd * level:g}")
        name = f"state{number:02d}.dat"
        supplies = " ".join(f"i(v_{node(pin)})" for pin in setup.supplies)
        lines += ["op", f"wrdata {name} {supplies}", "destroy all"]
        outputs.append(name)
        states.append(state)
    text = spice.render(
        "leakage.sp", cell=setup.cell, flavour=setup.flavour, corner=setup.corner, models=setup.models,
        netlist=str(setup.netlist), temp=f"{setup.temp:g}", supplies=source_lines(setup.supplies),
        inputs="\n".join(f"v_{node(pin)} {node(pin)} 0 0" for pin in inputs),
        ports=" ".join(node(port) for port in setup.ports), output_node=node(output),
        states="\n".join(lines))
    return spice.Deck(text=text, outputs=tuple(outputs), name=f"{setup.cell}_leakage"), states


def leakage_power(setup, data):
    total = 0.0
    for pin, volts in setup.supplies.items():
        column = data[f"i(v_{node(pin)})"]
        if len(column) != 1 or not np.isfinite(column[0]):
            raise CharacteriseError(f"{setup.cell}: leakage of {pin} unreadable")
        total += -float(column[0]) * volts
    return total


# whole cells

def cell_setup(kit, header, shipped, cell, flavour, corner, netlist_path, process, temp, vdd):
    voltage_map = header["voltage_map"]
    supplies = {}
    for pg in shipped["pg_pins"]:
        name = pg["voltage_name"]
        if name not in voltage_map:
            raise CharacteriseError(f"{cell}: pg_pin {pg['name']} names voltage {name}, which the header does not map")
        supplies[pg["name"]] = voltage_map[name]
    rails = tuple(pg["name"] for pg in shipped["pg_pins"] if pg.get("pg_type") in POWER_TYPES)
    return Setup(cell=cell, flavour=flavour, corner=corner, netlist=Path(netlist_path).resolve(),
                 ports=netlist.ports(netlist_path, cell), models=spice.model_block(kit.models, process),
                 temp=temp, vdd=vdd, supplies=supplies, thresholds=measure.Thresholds.from_header(header),
                 rails=rails, templates=("arc.sp", "latch.sp") if "sequential" in shipped else ("arc.sp",))


def characterise(setups, shipped_cells, header, grid=None, sample=(), every=False, log=print):
    """Characterise every cell; returns per-cell models, their arcs and the steps' run statistics.

    grid is (sections, path) of a committed grid file, its nldm and constraints sections read; without one
    every axis is extended and refined. every checks every constraint midpoint of the sampled cells, not
    the fixed few of a sample.
    """
    stages = Stages()
    stages.start("side states")
    arcs, by_cell = [], {}
    latches = [setup for setup in setups if "sequential" in shipped_cells[setup.cell]]
    for setup in setups:
        shipped = shipped_cells[setup.cell]
        cell_arcs = latch.make_arcs(setup, shipped) if setup in latches else make_arcs(setup, shipped)
        by_cell[setup.cell] = cell_arcs
        arcs += cell_arcs
    pick_side_states(arcs)
    limit = header["default_max_transition"] * header["time_unit"]
    if grid is None:
        sweep(arcs, limit, stages, log=log)
    else:
        committed(arcs, grid[0]["nldm"], grid[1], limit, sample, stages, log=log)
    stages.start("falling edges from the steady state")
    falling_first_energy(arcs)
    stages.start("input power and leakage")

    # input pins toggling with the output held
    steady, leakage_jobs = [], []
    for setup in setups:
        if setup in latches:
            continue
        shipped = shipped_cells[setup.cell]
        functions = {name: pin["function"] for name, pin in shipped["pins"].items() if pin.get("direction") == "output"}
        first = by_cell[setup.cell][0]
        steady += steady_decks(setup, shipped, functions, first.slews, first.loads[0])
        inputs = [name for name, pin in shipped["pins"].items() if pin.get("direction") == "input"]
        leakage_jobs.append((setup, *leakage_deck(setup, inputs, next(iter(functions)))))
    # each edge from the DC operating point of its start state: the rise from a rise-first run, the fall
    # from a falling-first one
    steady_jobs = [(arc, falling_first, arc_deck(arc, [(slew, arc.loads[0]) for slew in arc.slews],
                                                 falling_first=falling_first))
                   for arc in steady for falling_first in (False, True)]
    outputs = spice.run_all([deck for _, _, deck in steady_jobs] + [deck for _, deck, _ in leakage_jobs])
    steady_power = {}
    for (arc, falling_first, deck), output in zip(steady_jobs, outputs):
        figures = [measure_steady(arc, output[name], slew, falling_first) for name, slew in zip(deck.outputs, arc.slews)]
        energies = steady_power.setdefault((arc.setup.cell, arc.related), (arc.side, [{} for _ in arc.slews]))[1]
        for energy, found in zip(energies, figures):
            energy.update({"rise": found["rise"]} if not falling_first else {"fall": found["fall"]})
    leakage = {}
    for (setup, deck, states), output in zip(leakage_jobs, outputs[len(steady_jobs):]):
        leakage[setup.cell] = [(state, leakage_power(setup, output[name])) for state, name in zip(states, deck.outputs)]

    stages.start("energy past the window")
    tails = settling(arcs, steady, steady_power)

    # latches: their input pins, stored states and constraint searches
    rest = {}
    for setup in latches:
        stages.start("latch input power, leakage and constraints")
        constraints = None if grid is None else (grid[0]["constraints"], grid[1], grid_key(setup))
        rest[setup.cell] = latch.characterise_rest(by_cell[setup.cell], grid=constraints,
                                                   sampled=setup.cell in sample, every=every, log=log)
        steady_power.update(rest[setup.cell]["steady_power"])
        leakage[setup.cell] = rest[setup.cell]["leakage"]
        tails[setup.cell] = tails.get(setup.cell, []) + rest[setup.cell]["settling"]

    models = {}
    for setup in setups:
        models[setup.cell] = assemble(setup, shipped_cells[setup.cell], by_cell[setup.cell],
                                      steady_power, leakage[setup.cell], header,
                                      rest[setup.cell]["capacitance"] if setup.cell in rest else {})
        models[setup.cell]["record"]["settling"] = {"span_s": SETTLING_SPAN, "step_s": SETTLING_STEP,
                                                    "edges": tails.get(setup.cell, [])}
        if setup.cell in rest:
            latch.finish(models[setup.cell], by_cell[setup.cell], rest[setup.cell], header["time_unit"])
    stages.stop()
    return models, by_cell, stages.rows


# model assembly


def assemble(setup, shipped, arcs, steady_power, leakage, header, capacitance=None):
    """The cell model from its arcs; capacitance adds (pin, edge) input charge figures of other runs."""
    time_unit, cap_unit = header["time_unit"], header["capacitive_load_unit"]
    energy_unit = header["voltage_unit"] ** 2 * cap_unit
    power_unit = header["leakage_power_unit"]
    pins = {}
    for name, pin in shipped["pins"].items():
        entry = {key: pin[key] for key in ("direction", "function", "related_power_pin", "related_ground_pin") if key in pin}
        pins[name] = entry
    for arc in arcs:
        output = pins[arc.output]
        slews = [value / time_unit for value in arc.slews]
        loads = [value / cap_unit for value in arc.loads]
        grid = [[arc.results[(slew, load)] for load in arc.loads] for slew in arc.slews]
        output.setdefault("timing", []).append({
            "related_pin": arc.related, "timing_sense": arc.sense, "timing_type": arc.timing_type,
            "index_1": slews, "index_2": loads,
            "tables": {name: [[table_value(point, name) / time_unit for point in row] for row in grid]
                       for name in TIMING_TABLES},
        })
        output.setdefault("internal_power", []).append({
            "related_pin": arc.related, "index_1": slews, "index_2": loads,
            "tables": {"rise_power": [[point["rise"]["energy"] / energy_unit for point in row] for row in grid],
                       "fall_power": [[point["fall"]["energy"] / energy_unit for point in row] for row in grid]},
        })
        figures = arc.results[capacitance_point(arc)]
        related = pins[arc.related]
        for edge in ("rise", "fall"):
            for key in (edge, "rise" if edge == "fall" else "fall"):
                if figures[key]["input_rising"] == (edge == "rise"):
                    related.setdefault(f"{edge}_capacitance_all", []).append(figures[key]["input_capacitance"] / cap_unit)
    for (name, edge), values in (capacitance or {}).items():
        pins[name].setdefault(f"{edge}_capacitance_all", []).extend(value / cap_unit for value in values)
    for name, entry in pins.items():
        if entry.get("direction") != "input":
            continue
        for edge in ("rise", "fall"):
            values = entry.pop(f"{edge}_capacitance_all", None)
            if not values:
                raise CharacteriseError(f"{setup.cell}: input {name} drives no characterised arc")
            entry[f"{edge}_capacitance"] = max(values)
        entry["capacitance"] = (entry["rise_capacitance"] + entry["fall_capacitance"]) / 2
        if (setup.cell, name) in steady_power:
            side, energies = steady_power[(setup.cell, name)]
            entry["internal_power"] = [{
                "when": logic.when(side),
                "index_1": [value / time_unit for value in arcs[0].slews],
                "tables": {"rise_power": [energy["rise"] / energy_unit for energy in energies],
                           "fall_power": [energy["fall"] / energy_unit for energy in energies]},
            }]
    states = [{"when": logic.when(state), "value": power / power_unit} for state, power in leakage]
    return {
        "name": setup.cell,
        "pg_pins": shipped["pg_pins"],
        "pins": pins,
        "leakage_power": states,
        "cell_leakage_power": float(np.mean([state["value"] for state in states])),
        "record": {"cell": setup.cell, "flavour": setup.flavour, "corner": setup.corner, "vdd": setup.vdd,
                   "supplies": setup.supplies, "arcs": {arc.label: _record(arc) for arc in arcs}},
    }


def _record(arc):
    return {
        "related_pin": arc.related, "output": arc.output, "side": arc.side, "sense": arc.sense,
        "timing_type": arc.timing_type, "slews_s": arc.slews, "loads_f": arc.loads,
        "points": [{"slew_s": slew, "load_f": load, "ramp_s": point_timing(arc, slew, load)["ramp"],
                    **arc.results[(slew, load)]}
                   for slew in arc.slews for load in arc.loads],
        "misses": [{"ratio": value, "slew_s": point[0], "load_f": point[1]} for value, point in arc.misses],
    }
