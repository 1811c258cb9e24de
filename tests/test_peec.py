import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from bremlim.peec import GeometryError, LoopSystem, StackError, load, load_stack
from bremlim.peec.compare import within
from bremlim.peec.filaments import cut
from bremlim.peec.geometry import (Bar, Node, Port, Strap, Subdivision, graded_extents, parse, skin_depth,
                                   subdivision_for)
from bremlim.peec.inductance import bar_self, neumann, parallel_lines, partial_inductance
from bremlim.peec.stack import STACK

CASES = Path(__file__).parent / "cases"
MU0 = 4e-7 * math.pi


@pytest.fixture(scope="module")
def stack():
    return load_stack()


def straight(stack, length, width, layer="li1", across=3, through=2, ratio=2.0, conductivity=None):
    spec = stack[layer]
    z = spec.centre_um
    bar = Bar("bar", "a", "b", layer, width, spec.thickness_um, conductivity or spec.conductivity(), (0, 1, 0))
    return Strap("bar", [Node("a", 0, 0, z), Node("b", length, 0, z)], [bar], [Port("out", "a", "b")],
                 Subdivision(across, through, ratio), [1e3])


# Grover's formulas, written out here on their own

def grover_bar(length, width, thickness):
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / (width + thickness)) + 0.5
                                           + 0.2235 * (width + thickness) / length)


def grover_parallel(l1, l2, gap, d):
    """Two parallel filaments in line, ends gap apart along the axis (negative: overlap)."""
    alpha, beta, gamma, delta = l1 + l2 + gap, l1 + gap, l2 + gap, gap
    term = lambda x: x * math.asinh(x / d) - math.sqrt(x * x + d * d)  # noqa: E731
    return MU0 / (4 * math.pi) * (term(alpha) - term(beta) - term(gamma) + term(delta))


# stack

def test_stack_conductivity_from_the_lef(stack):
    assert stack["li1"].conductivity() == pytest.approx(1 / (12.8 * 0.1e-6))
    assert stack["met1"].conductivity() == pytest.approx(1 / (0.125 * 0.35e-6))
    cut_bar = stack["mcon"].conductivity(0.565)
    assert 0.565e-6 / (cut_bar * 0.17e-6 ** 2) == pytest.approx(9.30)


def test_stack_layer_missing_a_field_stops_with_its_name(tmp_path):
    text = STACK.read_text().replace("sheet_ohm_per_sq = 0.125\n", "")
    path = tmp_path / "stack.toml"
    path.write_text(text)
    with pytest.raises(StackError, match="layer met1 has no sheet_ohm_per_sq"):
        load_stack(path)


def test_stack_garbled_value_fails(tmp_path):
    path = tmp_path / "stack.toml"
    path.write_text(STACK.read_text().replace("thickness_um = 0.1\n", "thickness_um = -0.1\n"))
    with pytest.raises(StackError, match="li1 thickness_um"):
        load_stack(path)
    path.write_text("[layer.li1\n")
    with pytest.raises(StackError):
        load_stack(path)


# resistance

def test_dc_resistance_is_rho_l_over_a(stack):
    strap = straight(stack, 13.55, 0.18)
    resistance, _ = LoopSystem(strap).sweep([1e3])
    hand = 12.8 * 0.1e-6 * 13.55e-6 / (0.18e-6 * 0.1e-6)
    assert within(resistance[0, 0, 0], hand, 0.001)


def test_a_bar_off_by_two_tenths_of_a_percent_fails_the_comparison(stack):
    strap = straight(stack, 13.55, 0.18, conductivity=stack["li1"].conductivity() / 1.002)
    resistance, _ = LoopSystem(strap).sweep([1e3])
    hand = 12.8 * 13.55 / 0.18
    assert not within(resistance[0, 0, 0], hand, 0.001)


def test_skin_effect_through_a_wide_met1_bar(stack):
    # One filament across, so the current can crowd only through the
    # thickness, as in a slab; the hand figure is the two-sided asymptote
    # rho l / (2 w delta). The finite width leaves the solve about 2% low.
    rho = 0.125 * 0.35e-6
    frequency = 9e12
    depth = skin_depth(1 / rho, frequency)
    assert depth < 0.35e-6 / 8
    strap = straight(stack, 1000.0, 100.0, layer="met1", across=1, through=12)
    system = LoopSystem(strap)
    resistance = system.port_impedance(frequency).real[0, 0]
    hand = rho * 1000e-6 / (2 * 100e-6 * depth)
    assert resistance == pytest.approx(hand, rel=0.10)
    assert system.port_impedance(1e3).real[0, 0] == pytest.approx(rho * 1000 / 100 / 0.35e-6, rel=1e-9)


# inductance

@pytest.mark.parametrize("length,width,thickness", [
    (13.55, 0.18, 0.1), (10.0, 1.0, 1.0), (50.0, 2.0, 0.35), (5.0, 0.17, 0.1), (20.0, 0.1, 1.0)])
def test_bar_self_inductance_against_grover(stack, length, width, thickness):
    spec = stack["li1"]
    bar = Bar("bar", "a", "b", "li1", width, thickness, spec.conductivity(), (0, 1, 0))
    strap = Strap("bar", [Node("a", 0, 0, 1), Node("b", length, 0, 1)], [bar], [Port("out", "a", "b")],
                  Subdivision(3, 2, 2.0), [1e3])
    _, inductance = LoopSystem(strap).sweep([1e3])
    hand = grover_bar(length * 1e-6, width * 1e-6, thickness * 1e-6)
    assert inductance[0, 0, 0] == pytest.approx(hand, rel=0.01)
    assert bar_self(length * 1e-6, width * 1e-6, thickness * 1e-6) == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("l1,l2,gap,d", [
    (10.0, 10.0, -10.0, 1.0), (10.0, 10.0, -7.0, 2.0), (10.0, 6.0, 2.0, 0.5), (4.0, 12.0, -14.0, 5.0)])
def test_parallel_bars_against_grover(stack, l1, l2, gap, d):
    spec = stack["li1"]
    z = spec.centre_um
    nodes = [Node("a", 0, 0, z), Node("b", l1, 0, z), Node("c", l1 + gap, d, z), Node("e", l1 + gap + l2, d, z)]
    bars = [Bar("first", "a", "b", "li1", 0.17, 0.1, spec.conductivity(), (0, 1, 0)),
            Bar("second", "c", "e", "li1", 0.17, 0.1, spec.conductivity(), (0, 1, 0))]
    strap = Strap("pair", nodes, bars, [Port("p1", "a", "b"), Port("p2", "c", "e")], Subdivision(3, 2, 2.0), [1e3])
    mutual = LoopSystem(strap).bar_inductance()[0, 1]
    assert mutual == pytest.approx(grover_parallel(l1 * 1e-6, l2 * 1e-6, gap * 1e-6, d * 1e-6), rel=0.01)


@pytest.mark.parametrize("offset,d", [(0.0, 1.0), (3.0, 0.5), (12.0, 2.0), (-4.0, 0.2)])
def test_closed_form_and_quadrature_agree(offset, d):
    closed = parallel_lines(0.0, 10e-6, offset * 1e-6, (offset + 6) * 1e-6, d * 1e-6)
    integral = neumann([0, 0, 0], [10e-6, 0, 0], [offset * 1e-6, d * 1e-6, 0], [(offset + 6) * 1e-6, d * 1e-6, 0])
    assert integral[0] == pytest.approx(float(closed), rel=1e-5)


def test_quadrature_at_an_angle_matches_a_fine_sum():
    start2, end2 = np.array([2e-6, 1e-6, 0.0]), np.array([5e-6, 4e-6, 0.0])
    value = neumann([0, 0, 0], [4e-6, 0, 0], start2, end2)[0]
    points = (np.arange(2000) + 0.5) / 2000
    p1 = np.stack([points * 4e-6, 0 * points, 0 * points], axis=1)
    p2 = start2 + points[:, None] * (end2 - start2)
    distance = np.linalg.norm(p1[:, None, :] - p2[None, :, :], axis=2)
    rough = MU0 / (4 * math.pi) * np.dot([4e-6, 0, 0], end2 - start2) * np.mean(1 / distance)
    assert value == pytest.approx(rough, rel=1e-4)


def test_perpendicular_filaments_do_not_couple(stack):
    strap = load(CASES / "strap_li1_l_strap.json", stack)
    fil = cut(strap)
    matrix = partial_inductance(fil)
    first, second = np.flatnonzero(fil.bar == 0), np.flatnonzero(fil.bar == 1)
    assert np.all(matrix[np.ix_(first, second)] == 0.0)
    assert neumann([0, 0, 0], [1e-6, 0, 0], [2e-6, 0, 0], [2e-6, 1e-6, 0])[0] == 0.0


def test_swapped_filaments_give_the_same_mutual_term(stack):
    closed = [parallel_lines(0.0, 3e-6, 1e-6, 7e-6, 0.4e-6), parallel_lines(1e-6, 7e-6, 0.0, 3e-6, 0.4e-6)]
    assert closed[0] == pytest.approx(closed[1], rel=1e-12)
    one = neumann([0, 0, 0], [3e-6, 0, 0], [1e-6, 1e-6, 0], [2e-6, 3e-6, 0])
    other = neumann([1e-6, 1e-6, 0], [2e-6, 3e-6, 0], [0, 0, 0], [3e-6, 0, 0])
    assert one[0] == pytest.approx(other[0], rel=1e-12)

    strap = load(CASES / "strap_li1_comb.json", stack)
    fil = cut(strap)
    matrix = partial_inductance(fil)
    assert np.array_equal(matrix, matrix.T)
    order = np.random.default_rng(7).permutation(len(fil))
    shuffled = copy.deepcopy(fil)
    for name in fil.__dataclass_fields__:
        setattr(shuffled, name, getattr(fil, name)[order])
    assert np.allclose(partial_inductance(shuffled), matrix[np.ix_(order, order)], rtol=1e-12, atol=0)


def test_antiparallel_filaments_couple_negatively():
    forward = parallel_lines(0.0, 5e-6, 0.0, 5e-6, 1e-6)
    assert forward > 0
    assert neumann([0, 0, 0], [5e-6, 0, 0], [5e-6, 1e-6, 0], [0, 1e-6, 0])[0] == pytest.approx(-forward, rel=1e-6)


# filament grid

def test_graded_extents_are_symmetric_and_fill_the_side():
    sizes = graded_extents(1.0, 5, 2.0)
    assert sizes == pytest.approx(np.array([1, 2, 4, 2, 1]) / 10)
    assert graded_extents(0.3, 2, 2.0) == pytest.approx([0.15, 0.15])


def test_grid_resolves_a_third_of_the_skin_depth(stack):
    met1 = stack["met1"].conductivity()
    wide = Bar("wide", "a", "b", "met1", 10.0, 0.35, met1)
    grid = subdivision_for([wide], 50e9)
    depth = skin_depth(met1, 50e9)
    assert graded_extents(10e-6, grid.across, 2.0)[0] <= depth / 3 < graded_extents(10e-6, grid.across - 1, 2.0)[0]
    assert graded_extents(0.35e-6, grid.through, 2.0)[0] <= depth / 3
    assert subdivision_for([wide], 1e6) == Subdivision(3, 2, 2.0)


def test_grid_follows_the_worst_bar_in_either_order(stack):
    met1 = stack["met1"].conductivity()
    wide = Bar("wide", "a", "b", "met1", 10.0, 0.35, met1)
    narrow = Bar("narrow", "a", "b", "met1", 0.3, 0.35, met1)
    assert subdivision_for([wide, narrow], 50e9) == subdivision_for([narrow, wide], 50e9) == \
        subdivision_for([wide], 50e9)
    assert subdivision_for([wide, narrow], 50e9).across > subdivision_for([narrow], 50e9).across


# loop solve

def test_port_current_splits_over_filaments_and_bars(stack):
    strap = load(CASES / "strap_li1_comb.json", stack)
    system = LoopSystem(strap)
    currents = system.filament_currents(1e9, [1, 0, 0, 0])
    pin_bar = [k for k, bar in enumerate(strap.bars) if "pin" in (bar.start, bar.end)][0]
    assert currents[system.filaments.bar == pin_bar].sum() == pytest.approx(1.0, rel=1e-9)
    dc = system.filament_currents(1.0, [0, 0, 0, 1])
    members = system.filaments.bar == pin_bar
    share = system.filaments.area[members] / system.filaments.area[members].sum()
    assert np.allclose(dc[members].real, share, rtol=1e-6)


def test_port_matrix_of_the_comb_by_hand(stack):
    strap = load(CASES / "strap_li1_comb.json", stack)
    resistance, _ = LoopSystem(strap).sweep([1e6])
    square = 12.8 / 0.17
    assert resistance[0, 0, 0] == pytest.approx(square * (1.6 + 3.5), rel=1e-9)
    assert resistance[0, 0, 3] == pytest.approx(square * (3.5 - 2.76), rel=1e-9)


def test_bar_figures_at_low_frequency(stack):
    strap = straight(stack, 13.55, 0.18)
    system = LoopSystem(strap)
    resistance, inductance = system.bar_rl(1e3)
    assert resistance[0] == pytest.approx(12.8 * 13.55 / 0.18, rel=1e-9)
    assert inductance[0] == pytest.approx(system.bar_inductance()[0, 0], rel=1e-6)


def test_unconnected_port_fails(stack):
    strap = load(CASES / "strap_li1_bar.json", stack)
    strap.nodes.append(Node("island", 50, 50, 1))
    strap.ports.append(Port("open", "a", "island"))
    with pytest.raises(GeometryError, match="not connected"):
        LoopSystem(strap)


def test_equiv_nodes_join_two_bars_in_parallel(stack):
    spec = stack["li1"]
    z = spec.centre_um
    nodes = [Node("a", 0, 0, z), Node("b1", 5, 0, z), Node("b2", 5, 1, z), Node("c", 0, 1, z)]
    bars = [Bar("lower", "a", "b1", "li1", 0.17, 0.1, spec.conductivity(), (0, 1, 0)),
            Bar("upper", "c", "b2", "li1", 0.34, 0.1, spec.conductivity(), (0, 1, 0))]
    strap = Strap("pair", nodes, bars, [Port("out", "a", "b1")], Subdivision(3, 2, 2.0), [1e3],
                  equiv=[["a", "c"], ["b1", "b2"]])
    resistance, _ = LoopSystem(strap).sweep([1e3])
    lower, upper = 12.8 * 5 / 0.17, 12.8 * 5 / 0.34
    assert resistance[0, 0, 0] == pytest.approx(lower * upper / (lower + upper), rel=1e-9)
    strap.ports = [Port("short", "a", "c")]
    with pytest.raises(GeometryError, match="one node"):
        LoopSystem(strap)
    strap.equiv = [["a", "nowhere"]]
    with pytest.raises(GeometryError, match="equiv names node 'nowhere'"):
        LoopSystem(strap)


def test_zero_frequency_has_no_inductance(stack):
    with pytest.raises(GeometryError, match="positive frequency"):
        LoopSystem(load(CASES / "strap_li1_bar.json", stack)).sweep([0.0])


# geometry files

def geometry_text():
    return json.loads((CASES / "strap_met1_landing.json").read_text())


@pytest.mark.parametrize("change,message", [
    (lambda d: d["bars"][0].pop("width"), "bar li1_0 has no 'width'"),
    (lambda d: d["bars"][1].__setitem__("width", -0.17), "bar li1_1 has width -0.17; it must be positive"),
    (lambda d: d["bars"][3].__setitem__("layer", "nolayer"), "layer 'nolayer', which the stack does not hold"),
    (lambda d: d["bars"][0].__setitem__("to", "nowhere"), "names node 'nowhere'"),
    (lambda d: d.pop("ports"), "has no 'ports'"),
    (lambda d: d["nodes"][0].__setitem__("x", "zero"), "not a finite number"),
    (lambda d: d["bars"][0].__setitem__("conductivity", 1e7), "the stack gives"),
    (lambda d: d["bars"][0].__setitem__("thickness", 0.2), "is 0.2 um thick"),
    (lambda d: d.__setitem__("length_unit", "nm"), "only 'um' is read"),
])
def test_bad_geometry_fails_with_a_clear_message(stack, change, message):
    data = geometry_text()
    change(data)
    with pytest.raises(GeometryError, match=message.replace("(", r"\(").replace(")", r"\)")):
        parse(data, stack)


def test_garbled_geometry_file_fails(stack, tmp_path):
    path = tmp_path / "broken.json"
    path.write_text('{"name": "broken", "nodes": [')
    with pytest.raises(GeometryError, match="broken.json"):
        load(path, stack)


def test_committed_cases_match_their_generator():
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_straps", CASES / "make_straps.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    rendered = module.render()
    assert len(rendered) == 6
    for name, text in rendered.items():
        assert (CASES / name).read_text() == text, f"{name} is stale; run python tests/cases/make_straps.py"
        assert text.splitlines()[1].lstrip().startswith('"generated": "Generated by tests/cases/make_straps.py')
