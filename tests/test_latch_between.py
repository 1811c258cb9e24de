"""The latch's committed constraint tables against fresh searches between their index points."""

from pathlib import Path

import pytest

from bremlim.inputs import kit, netlist
from bremlim.sim.table import interpolate, interpolation_error
from bremlim.timing import characterise, latch
from bremlim.timing.latch import Search

pytestmark = pytest.mark.ngspice

CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CORNER = "tt_025C_1v80"
UNITS = Path(__file__).resolve().parents[1] / "liberty"


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    found = kit.find_kit("sky130A")
    folder = tmp_path_factory.mktemp("between")
    shipped = kit.read_cell(found.liberty(CORNER), CELL, cache_dir=folder / "kit")
    header = kit.read_header(found.liberty(CORNER), cache_dir=folder / "kit")
    path = netlist.plain(found, CELL, folder / "netlists")
    conditions = header["operating_conditions"]
    setup = characterise.cell_setup(found, header, shipped, CELL, "plain", CORNER, path, "tt",
                                    conditions["temperature"], conditions["voltage"])
    return latch.make_arcs(setup, shipped)[0]


def written_table(flavour, timing_type, table):
    """Related index, constrained index and values of one constraint table of the committed unit, in s."""
    cell = kit.read_cell(UNITS / flavour / CORNER / f"{CELL}.lib", CELL)
    group = next(group for group in cell["pins"]["D"]["timing"] if group.get("timing_type") == timing_type)
    found = group["tables"][table]
    return ([value * 1e-9 for value in found["index_1"]], [value * 1e-9 for value in found["index_2"]],
            [[value * 1e-9 for value in row] for row in found["values"]])


@pytest.mark.xfail(strict=True, reason="listed miss: the constraint tables hold the kit's 3 by 3 index alone, and the "
                                       "plain hold of D rising gives 82.1 ps where the cell needs 98.0 ps")
def test_plain_hold_of_d_rising_between_the_index_points(plain):
    """SLEEP_B falling in 0.25 ns and D rising in 0.01 ns lies between the kit's index points 0.01 and 0.5 ns."""
    related, constrained = 0.25e-9, 0.01e-9
    search = Search("hold", "rise", related, constrained,
                    *latch.search_interval(plain.latch, plain.setup.thresholds, related, constrained))
    needed = latch.run_searches(plain, [search])[0]
    written = interpolate(*written_table("plain", "hold_falling", "rise_constraint"), related, constrained)
    miss = interpolation_error(written, needed, characterise.ARC_REL, characterise.ARC_ABS)
    assert miss <= 1.0, (f"the table gives {written * 1e12:.1f} ps where the cell needs {needed * 1e12:.1f} ps, "
                         f"{miss:.2f} of the 5% or 2 ps bound")
