"""EM figures of the isobufsrc_4 strap runs against second simulations and hand figures."""

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from bremlim.em import limits as em_limits, tables as emtable
from bremlim.inputs import grids, kit
from bremlim.timing import characterise
from bremlim.peec.crowding import split_filament_currents
from strap_setup import CORNER, strap_arc

pytestmark = pytest.mark.ngspice

LIBRARY = (Path(__file__).parents[1] / "liberty" / "extracted" / "tt_025C_1v80"
           / "sky130_fd_sc_hd__lpflow_isobufsrc_4.lib")
GRID = Path(__file__).parents[1] / "grids" / "bremlim_lpflow_extracted__tt_025C_1v80.json"
CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_4"


@pytest.fixture(scope="module")
def strap(tmp_path_factory):
    built, setup, arc, conditions = strap_arc(tmp_path_factory.mktemp("emtables"))
    limits = em_limits.load_limits()
    cell = emtable.StrapCell(CELL, built, limits, conditions["temperature"])
    em_arc = emtable.EmArc(arc, cell, list(arc.slews), list(arc.loads))
    return em_arc, limits


@pytest.fixture(scope="module")
def both_arcs(strap):
    em_arc, limits = strap
    found = kit.find_kit()
    shipped = kit.read_cell(found.liberty(CORNER), CELL)
    arcs = [em_arc]
    for arc in characterise.make_arcs(em_arc.arc.setup, shipped):
        if arc.related != em_arc.arc.related:
            arcs.append(emtable.EmArc(arc, em_arc.cell, list(arc.slews), list(arc.loads)))
    return arcs, limits


def test_drain_ports_carry_the_via_current(strap):
    em_arc, _ = strap
    point = (em_arc.slews[0], em_arc.loads[-1])
    emtable.run_and_judge([(em_arc, [point])], keep=True)
    run = em_arc.runs[point]
    # away from the strap's own capacitance, the drains together send the via's current
    for edge, (time, ports) in run.ports.items():
        total = ports.sum(axis=1)
        assert np.abs(total).max() > 1e-4
        via = next(bar for bar in run.bars if bar.layer == "mcon")
        charge = np.trapezoid(np.abs(total), time)
        assert charge == pytest.approx(via.q_rise if edge == "rise" else via.q_fall, rel=0.03)


def test_filaments_of_each_bar_sum_to_its_current(strap):
    em_arc, _ = strap
    point = (em_arc.slews[0], em_arc.loads[-1])
    emtable.run_and_judge([(em_arc, [point])], keep=True)
    run = em_arc.runs[point]
    cell = em_arc.cell
    time, ports = run.ports["fall"]
    flowing = split_filament_currents(time, ports, cell.transfer)
    bars = cell.built["strap"].bars
    spine = max(range(len(bars)), key=lambda k: np.abs(flowing[:, cell.filament_bar == k].sum(axis=1)).max())
    summed = flowing[:, cell.filament_bar == spine].sum(axis=1)
    by_bar = next(bar for bar in run.bars if bar.name == bars[spine].name)
    # every strap node is a port of the solve, so a bar's filaments carry its own 0 V source's charge
    assert np.trapezoid(np.abs(summed), time) == pytest.approx(by_bar.q_fall, rel=0.005)


def test_pin_rate_is_the_least_over_filaments_bars_and_cuts(strap):
    em_arc, limits = strap
    point = (em_arc.slews[0], em_arc.loads[-1])
    emtable.run_and_judge([(em_arc, [point])], keep=True)
    run = em_arc.runs[point]
    rates = [em_limits.conductor_rate(conductor, limits.layer(conductor.layer)).rate
             for conductor in run.bars + run.filaments]
    # symmetric filaments tie within the tolerance, and the first of them is named
    assert min(rates) <= run.pin.rate <= min(rates) * (1 + em_limits.TIE)
    # a filament is as dense as its bar or denser; where they tie within the tolerance the bar is named
    conductors = run.bars + run.filaments
    least = conductors[rates.index(min(rates))]
    assert least.filament and least.name.split("#")[0] == run.pin.conductor.split("#")[0]


def _max_capacitance():
    parsed = parse_liberty(LIBRARY.read_text())
    group = next(group for group in parsed.get_groups("cell") if group.args[0] == CELL)
    pin = next(group for group in group.get_groups("pin") if group.args[0] == "X")
    return float(pin["max_capacitance"]) * 1e-12


def test_max_capacitance_against_fresh_strap_runs(both_arcs):
    # At the written max_capacitance every slew row of both arcs still allows the reference rate and the
    # output slew at the largest input slew is within the limit, and one of them sits within 3% of its bound.
    arcs, limits = both_arcs
    load = _max_capacitance()
    grid = grids.read(GRID, ("em",))["em"]["arcs"]
    requests = [(em_arc, [(slew, load) for slew in grid[em_arc.label]["slews_s"]]) for em_arc in arcs]
    emtable.run_and_judge(requests)
    least = min(em_arc.runs[point].pin.rate for em_arc, points in requests for point in points)
    slew = max(emtable.worst_output_slew(em_arc.runs[points[-1]]) for em_arc, points in requests)
    assert least >= limits.reference_rate * 0.999, f"EM rate {least:.4g} at max_capacitance"
    assert slew <= 1.5e-9 * 1.001, f"output slew {slew:.4g} s at max_capacitance"
    assert least <= limits.reference_rate * 1.03 or slew >= 1.5e-9 * 0.97


def test_split_figures_against_a_record_that_resolves_every_edge(strap):
    # the first plan's record, halved until every sample is within 1% of the peak, against the DC split
    # at ngspice's samples plus the rest of the transfer at the median step
    from bremlim.peec.crowding import Record, Transfer, filament_currents, toggle_figures, toggle_figures_at

    em_arc, _ = strap
    point = (em_arc.slews[0], em_arc.loads[-1])
    emtable.run_and_judge([(em_arc, [point])], keep=True)
    cell = em_arc.cell
    for time, ports in em_arc.runs[point].ports.values():
        split = toggle_figures_at(split_filament_currents(time, ports, cell.transfer), time, cell.filament_area)
        record = Record.for_cell([(time, ports)])
        whole = filament_currents(record.resample(time, ports), Transfer(cell.system, record))
        fine = toggle_figures(whole, record.step, cell.filament_area)
        for name in ("charge", "squared_charge", "peak"):
            ours, theirs = getattr(split, name), getattr(fine, name)
            assert np.abs(ours - theirs).max() <= 1e-3 * np.abs(theirs).max(), name


def test_filaments_at_the_least_load_are_as_dense_as_their_bar(strap):
    # At 0.5 fF most of a drain's charge stays on the strap's own capacitance. Every routing bar's least
    # filament rate must then sit within 1% of the bar's own rate, as the filaments share the bar's current.
    em_arc, limits = strap
    point = (em_arc.slews[-1], em_arc.loads[0])
    emtable.run_and_judge([(em_arc, [point])], keep=True)
    run = em_arc.runs[point]
    for bar in run.bars:
        if em_limits.is_cut(bar.layer):
            continue
        own = em_limits.conductor_rate(bar, limits.layer(bar.layer)).rate
        filaments = [em_limits.conductor_rate(item, limits.layer(item.layer)).rate for item in run.filaments
                     if item.name.split("#")[0] == bar.name]
        assert min(filaments) == pytest.approx(own, rel=0.01), bar.name
