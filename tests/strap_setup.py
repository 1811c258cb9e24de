"""The isobufsrc_4 strap netlist set up as the characterisation sets up a cell, for the strap tests."""

from pathlib import Path

from bremlim.em import limits as em_limits, tables as emtable
from bremlim.inputs import grids, kit, netlist
from bremlim.timing import characterise

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
CORNER = "tt_025C_1v80"
GRID = Path(__file__).parents[1] / "grids" / "bremlim_lpflow_extracted__tt_025C_1v80.json"


def extracted_cell(cell, folder):
    """A cell's extracted setup and its arcs on the committed timing axes, as a build sets them up."""
    found = kit.find_kit()
    shipped_path = found.liberty(CORNER)
    header = kit.read_header(shipped_path)
    shipped = kit.read_cell(shipped_path, cell)
    conditions = header["operating_conditions"]
    extracted = netlist.extracted(found, cell, folder / "extracted", netlist.EXTRACTION)
    setup = characterise.cell_setup(found, header, shipped, cell, "extracted", CORNER, extracted, "tt",
                                    conditions["temperature"], conditions["voltage"])
    arcs = characterise.make_arcs(setup, shipped)
    committed = grids.read(GRID)["nldm"]["arcs"]
    for arc in arcs:
        arc.slews, arc.loads = list(committed[arc.label]["slews_s"]), list(committed[arc.label]["loads_f"])
    return found, header, shipped, setup, arcs, conditions


def strap_arc(folder, related="A", output="X"):
    """The built strap at its picked pin access, its setup and one arc of it, with the kit header's
    operating conditions. The timing axes are the committed ones, as in a build, so that the pick runs
    at the same points."""
    found, header, shipped, setup, arcs, conditions = extracted_cell(CELL, folder)
    cells, em_arcs = emtable.build_cells(found, header, {CELL: shipped}, [setup], {CELL: arcs}, em_limits.load_limits(),
                                         conditions["temperature"], folder / "strap")
    em_arc = next(em_arc for em_arc in em_arcs if em_arc.arc.related == related and em_arc.arc.output == output)
    return cells[CELL].built, em_arc.arc.setup, em_arc.arc, conditions
