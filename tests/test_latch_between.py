"""The latch's committed constraint tables against fresh searches between the kit's index points."""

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
def data_arcs(tmp_path_factory):
    """The D to Q arc of each netlist flavour, made only when a case asks for it."""
    found = kit.find_kit("sky130A")
    folder = tmp_path_factory.mktemp("between")
    shipped = kit.read_cell(found.liberty(CORNER), CELL, cache_dir=folder / "kit")
    header = kit.read_header(found.liberty(CORNER), cache_dir=folder / "kit")
    conditions = header["operating_conditions"]
    made = {}

    def arc(flavour):
        if flavour not in made:
            path = (netlist.plain(found, CELL, folder / "plain") if flavour == "plain" else
                    netlist.extracted(found, CELL, folder / "extracted", netlist.EXTRACTION))
            setup = characterise.cell_setup(found, header, shipped, CELL, flavour, CORNER, path, "tt",
                                            conditions["temperature"], conditions["voltage"])
            made[flavour] = latch.make_arcs(setup, shipped)[0]
        return made[flavour]

    return arc


def written_table(flavour, timing_type, table):
    """Related index, constrained index and values of one constraint table of the committed unit, in s."""
    cell = kit.read_cell(UNITS / flavour / CORNER / f"{CELL}.lib", CELL)
    group = next(group for group in cell["pins"]["D"]["timing"] if group.get("timing_type") == timing_type)
    found = group["tables"][table]
    return ([value * 1e-9 for value in found["index_1"]], [value * 1e-9 for value in found["index_2"]],
            [[value * 1e-9 for value in row] for row in found["values"]])


# Each case lies between the kit's index points 0.01 and 0.5 ns, where a table of the kit's 3 by 3 index
# alone missed by 3 to 5 times the bound.
@pytest.mark.parametrize("flavour, kind, edge, related, constrained", [
    ("plain", "hold", "rise", 0.25e-9, 0.01e-9),
    ("extracted", "hold", "fall", 0.25e-9, 0.01e-9),
    ("plain", "setup", "rise", 0.01e-9, 0.25e-9),
    ("plain", "setup", "fall", 0.25e-9, 0.01e-9),
    ("extracted", "setup", "rise", 0.01e-9, 0.25e-9),
], ids=["plain-hold-rise", "extracted-hold-fall", "plain-setup-rise", "plain-setup-fall", "extracted-setup-rise"])
def test_a_fresh_search_between_the_index_points(data_arcs, flavour, kind, edge, related, constrained):
    arc = data_arcs(flavour)
    search = Search(kind, edge, related, constrained,
                    *latch.search_interval(arc.latch, arc.setup.thresholds, related, constrained))
    needed = latch.run_searches(arc, [search])[0]
    written = interpolate(*written_table(flavour, f"{kind}_falling", f"{edge}_constraint"), related, constrained)
    miss = interpolation_error(written, needed, characterise.ARC_REL, characterise.ARC_ABS)
    assert miss <= 1.0, (f"the table gives {written * 1e12:.1f} ps where the cell needs {needed * 1e12:.1f} ps, "
                         f"{miss:.2f} of the 5% or 2 ps bound")
