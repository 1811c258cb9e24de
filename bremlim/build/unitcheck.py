"""Every committed unit's stamp recomputed from today's inputs: Magic and KLayout run, ngspice does not."""

from pathlib import Path
from types import SimpleNamespace

from . import assemble, stamp, units
from ..em import tables as emtable
from ..inputs import grids, kit, netlist
from ..strap import layout


def expected_files(flavour, cell, left_out):
    return units.unit_files(flavour, cell, em_table=cell not in left_out)


def unit_netlists(found, flavour, cell, grid, grid_path, left_out, netlists, straps):
    """The netlist a unit simulates and, for an EM table, its strap netlist at the committed pin access."""
    if flavour == "plain":
        return netlist.plain(found, cell, Path("build/netlists/plain")), None
    path = netlist.extracted(found, cell, Path(netlists), netlist.EXTRACTION)
    if cell in left_out:
        return path, None
    # the strap exactly as the unit build places it
    setup = SimpleNamespace(cell=cell, netlist=path)
    built = emtable.committed_access(found, setup, layout.OUTPUTS[cell], Path(straps), grid["em"]["access"],
                                     grid_path)
    return path, built["path"]


def check_flavour(found, flavour, corner, root, pending_path, left_out, netlists="build/extracted",
                  straps="build/strap", log=print):
    """Problems of one flavour's units, each a line; an empty list when every stamp holds."""
    name = units.library_name(flavour, corner)
    grid_path = grids.library_grid(units.GRIDS, name)
    grid = grids.read(grid_path, grids.sections_of(flavour))
    folder = units.unit_folder(root, flavour, corner)
    absent = assemble.present_rows(pending_path, flavour, corner)
    problems = []
    for cell in assemble.ALL_CELLS:
        files = expected_files(flavour, cell, left_out if flavour == "extracted" else {})
        there = [file for file in files if (folder / file).is_file()]
        if not there and cell in absent:
            log(f"  {flavour} {cell}: not built, as {pending_path} says")
            continue
        if cell not in grid["nldm"]["inputs"]:
            problems.append(f"{flavour} {cell}: {grid_path} has no entry for it; run {grids.REFINE}")
            continue
        before = len(problems)
        netlist_path, strap_path = unit_netlists(found, flavour, cell, grid, grid_path, left_out, netlists,
                                                 straps)
        value = stamp.stamp(stamp.inputs((flavour, corner, cell), found, netlist_path, grid_path, strap_path,
                                         left_out.get(cell) if flavour == "extracted" else None))
        for file in files:
            try:
                found_stamp = stamp.read_stamp(folder / file)
            except stamp.StampError as error:
                problems.append(f"{flavour} {cell}: {error}")
                continue
            if found_stamp != value:
                problems.append(f"{flavour} {cell}: {folder / file} has stamp {found_stamp}, today's inputs give "
                                f"{value}")
        for extra in sorted(set(path.name for path in folder.glob(f"{cell}.*")) - set(files)):
            problems.append(f"{flavour} {cell}: {folder / extra} is not a file of the unit")
        if len(problems) == before:
            log(f"  {flavour} {cell}: stamp {value} holds")
    return problems


def check_sample(sample_path, root, corner, left_out, flavours=units.FLAVOURS):
    """Every unit of the CI sample has a grid entry and committed files."""
    problems = []
    for flavour, cell in grids.read_sample(sample_path):
        if flavour not in flavours:
            continue
        name = units.library_name(flavour, corner)
        grid = grids.read(grids.library_grid(units.GRIDS, name), ("nldm",))
        if cell not in grid["nldm"]["inputs"]:
            problems.append(f"sample {flavour} {cell}: no entry in the grid file of {name}")
        folder = units.unit_folder(root, flavour, corner)
        for file in expected_files(flavour, cell, left_out if flavour == "extracted" else {}):
            if not (folder / file).is_file():
                problems.append(f"sample {flavour} {cell}: {folder / file} is not committed")
    return problems


def check(root, corner, pending_path, sample_path, left_out_path, flavours=units.FLAVOURS, kit_name=units.KIT,
          log=print):
    found = kit.find_kit(kit_name)
    left_out = grids.read_left_out(left_out_path)
    problems = check_sample(sample_path, root, corner, left_out, flavours)
    for flavour in flavours:
        problems += check_flavour(found, flavour, corner, root, pending_path, left_out, log=log)
    return problems
