"""The isobufsrc_4 strap netlist set up as the characterisation sets up a cell, for the strap tests."""

from bremlim import characterise, kit, netlist, strap

CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
CORNER = "tt_025C_1v80"


def strap_arc(folder, related="A", output="X"):
    """The built strap, its setup and one arc of it, with the kit header's operating conditions."""
    found = kit.find_kit()
    shipped_path = found.liberty(CORNER)
    header = kit.read_header(shipped_path)
    shipped = kit.read_cell(shipped_path, CELL)
    conditions = header["operating_conditions"]
    extracted = netlist.extracted(found, CELL, folder / "extracted", netlist.EXTRACTION)
    built = strap.build(found, CELL, output, extracted, folder / "strap")
    setup = characterise.cell_setup(found, header, shipped, CELL, "strap", CORNER, built["path"], "tt",
                                    conditions["temperature"], conditions["voltage"])
    arc = next(arc for arc in characterise.make_arcs(setup, shipped)
               if arc.related == related and arc.output == output)
    return built, setup, arc, conditions
