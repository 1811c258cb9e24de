"""The pin access pick of inputiso1p_1 from its real strap runs, in both orders of its positions."""

from pathlib import Path

import pytest

from bremlim.em import access, limits as em_limits, tables as emtable
from bremlim.inputs import grids, kit
from bremlim.strap import layout, strap as strap_netlist
from strap_setup import extracted_cell

pytestmark = pytest.mark.ngspice

CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
GRID = Path(__file__).parents[1] / "grids" / "bremlim_lpflow_extracted__tt_025C_1v80.json"

# Six positions along the pin tie on every conductor that carries current. Before ties were decided by a
# tolerance the pick moved between (2070, 850) and (2020, 910) with the machine's core count.
TIED = [(2020, 910), (2020, 1335), (2020, 1760), (2070, 850), (2070, 1190), (2070, 1530)]


@pytest.fixture(scope="module")
def screened(tmp_path_factory):
    folder = tmp_path_factory.mktemp("access")
    found, _, _, setup, arcs, conditions = extracted_cell(CELL, folder)
    arcs = [arc for arc in arcs if arc.output == "X"]
    limits = em_limits.load_limits()
    built = strap_netlist.build(found, CELL, "X", setup.netlist, folder / "strap")
    runs, _ = emtable.access_runs(setup, built, arcs, limits, conditions["temperature"])
    net_layout = built["net_layout"]
    positions = [(point.x, point.y) for point in net_layout.candidates + net_layout.off_grid]

    def screen(order):
        return access.screen(order, set(layout.rect_centres(net_layout)),
                             lambda position: layout.with_pin_access(net_layout, position), runs, limits,
                             conditions["temperature"])

    return positions, screen


def test_one_pick_in_either_order(screened):
    positions, screen = screened
    forward, backward = screen(positions)[1], screen(positions[::-1])[1]
    assert forward.position == backward.position == (2020, 910)
    assert forward.position == grids.read(GRID, ("nldm", "em"))["em"]["access"][CELL]["position_nm"]


@pytest.mark.parametrize("pair", [[(2070, 850), (2020, 910)], [(2020, 910), (2070, 850)]])
def test_the_two_candidates_tie_within_the_tolerance(screened, pair):
    _, screen = screened
    rows, chosen = screen(pair)
    first, second = rows
    assert len(first.profile) == len(second.profile)
    assert all(abs(a - b) <= access.TIE * min(a, b) for a, b in zip(first.profile, second.profile))
    assert chosen.position == (2020, 910)


def test_the_tied_positions_are_the_known_ones(screened):
    positions, screen = screened
    rows, chosen = screen(positions)
    tied = sorted(row.position for row in rows
                  if len(row.profile) == len(chosen.profile)
                  and all(abs(a - b) <= access.TIE * min(a, b) for a, b in zip(row.profile, chosen.profile)))
    assert tied == TIED


@pytest.mark.parametrize("positions, message", [({}, "has no pin access position"),
                                                ({CELL: {"position_nm": (0, 0)}}, "is not a legal via position")],
                         ids=["missing", "illegal"])
def test_a_committed_access_that_cannot_be_built_stops(tmp_path, positions, message):
    setup = type("Setup", (), {"cell": CELL, "netlist": None})()
    with pytest.raises(grids.GridError, match=message + ".*run make refine"):
        emtable.committed_access(kit.find_kit(), setup, "X", tmp_path, positions, GRID)
