"""Build units: one cell in one flavour at one corner, characterised and written with its stamp."""

import json
import time
from pathlib import Path

from . import stamp
from ..em import limits as em_limits, tables as emtable
from ..inputs import grids, kit, magic, netlist
from ..sim import records, spice
from ..timing import characterise, liberty
from ..timing.arcs import STEADY_LEAKAGE_SPAN, STEADY_SPAN
from ..errors import BremlimError

CELLS = ("sky130_fd_sc_hd__lpflow_inputiso1p_1", "sky130_fd_sc_hd__lpflow_isobufsrc_4",
         "sky130_fd_sc_hd__lpflow_isobufsrc_16", "sky130_fd_sc_hd__lpflow_clkbufkapwr_8",
         "sky130_fd_sc_hd__lpflow_clkinvkapwr_16", "sky130_fd_sc_hd__lpflow_inputisolatch_1")
FLAVOURS = ("plain", "extracted")
CORNER = "tt_025C_1v80"
KIT = "sky130A"
GRIDS = "grids"
SAMPLE = "grids/ci_sample"
LEFT_OUT = "grids/em_left_out"
LIBRARIES = "make libraries"
STATS = "build/stats"


class UnitError(BremlimError, RuntimeError):
    pass


def library_name(flavour, corner):
    return f"bremlim_lpflow_{flavour}__{corner}"


def unit_folder(root, flavour, corner):
    return Path(root) / flavour / corner


def unit_files(flavour, cell, em_table=True):
    """The files of a unit: its Liberty, its current record and, in the extracted flavour, its EM record."""
    names = [f"{cell}.lib", f"{cell}.current.json"]
    if flavour == "extracted" and em_table:
        names.append(f"{cell}.em.json")
    return names


# The EM record keeps, at every grid point, what the benches and a verdict read: the edge figures of the
# output current, the pin's rate, and each layer's worst conductor with its average and RMS rates and
# peak. The densities at the EM rate follow from those rates and the limits, so they are left out.
EM_EDGE = ("transition", "charge", "squared_charge", "peak", "window")
EM_POINT = ("slew_s", "load_f", "ramp_s", "em_rate", "layer", "conductor", "binding", "switching_limit", "run")
EM_LAYER = ("conductor", "average_rate", "rms_rate", "at_em_rate.peak", "at_em_rate.unit", "source", "stand_in",
            "limit", "not_judged")


def em_column(column):
    parts = column.split(".")
    if parts[0] in ("rise", "fall"):
        return parts[1] in EM_EDGE
    if parts[0] == "layers":
        field = ".".join(parts[2:])
        return any(field == name or field.startswith(name + ".") for name in EM_LAYER)
    return column in EM_POINT


def write_record(path, record, unit, value, kind):
    """A record with each arc's points, and a latch's searches, as a table at the records' precision, headed
    as generated."""
    flavour, corner, cell = unit
    keep = em_column if kind == "EM" else None
    arcs = {label: dict(arc, points=records.table(arc["points"], keep)) for label, arc in record["arcs"].items()}
    latch = {"latch": dict(record["latch"], searches=records.table(record["latch"]["searches"]))} \
        if "latch" in record else {}
    text = records.dumps({"generated": f"{kind} record of the unit {flavour} {corner} {cell}, written by python -m "
                                      f"bremlim characterise; do not edit", "stamp": value,
                          **dict(record, arcs=arcs, **latch)})
    Path(path).write_text(text + "\n")


def grid_corners(flavour, folder=GRIDS):
    """Corners that have a grid file of the flavour in folder."""
    prefix = library_name(flavour, "")
    return sorted(path.stem.removeprefix(prefix) for path in Path(folder).glob(f"{prefix}*.json"))


def check_cells(shipped_path, cells):
    """Stops on a cell that is not one of the six or that the kit's Liberty does not hold."""
    held = set(kit.cell_names(shipped_path))
    unknown = [cell for cell in cells if cell not in CELLS or cell not in held]
    if unknown:
        known = [cell for cell in CELLS if cell in held]
        raise UnitError(f"{shipped_path.name} has no cell {', '.join(unknown)} among the six built here; --cells "
                        f"takes {', '.join(known) or 'none of them from this kit'}")


def check_grid_file(path, flavour, corner, named):
    """Stops when the grid file a run reads does not exist, naming the corners that have one."""
    if Path(path).is_file():
        return
    if named:
        raise UnitError(f"grid file {path} does not exist")
    corners = grid_corners(flavour)
    there = f"{GRIDS}/ has {flavour} grid files for {', '.join(corners)}" if corners else \
        f"{GRIDS}/ has no {flavour} grid file"
    raise UnitError(f"corner {corner} has no {flavour} grid file {path}; {there}, and {grids.REFINE} CORNER={corner} "
                    f"writes one")


def characterise_units(*, cells, flavour, corner, out, command_line, kit_name=KIT, extraction=netlist.EXTRACTION,
                       netlists="build/extracted", grid_file=None, refine=False, midpoints="sample",
                       sample_file=SAMPLE, left_out_file=LEFT_OUT, straps="build/strap"):
    """Characterise the cells and write their units to out/FLAVOUR/CORNER/."""
    started = time.time()
    found = kit.find_kit(kit_name)
    try:
        shipped_path = found.liberty(corner)
    except kit.KitError as error:
        raise kit.KitError(f"kit {kit_name} has no Liberty for corner {corner}: {error}") from None

    # inputs checked before any run
    check_cells(shipped_path, cells)
    name = library_name(flavour, corner)
    grid_path = Path(grid_file or grids.library_grid(GRIDS, name))
    grid, sample = {}, set()
    if not refine:
        check_grid_file(grid_path, flavour, corner, named=grid_file is not None)
        grid = grids.read(grid_path, grids.sections_of(flavour))
        if midpoints == "all":
            sample = set(cells)
        else:
            sample = {cell for sampled, cell in grids.read_sample(sample_file) if sampled == flavour} & set(cells)
    left_out = grids.read_left_out(left_out_file) if flavour == "extracted" else {}

    header = kit.read_header(shipped_path)
    conditions = header["operating_conditions"]
    process = corner.split("_")[0]
    shipped, setups = {}, []
    for cell in cells:
        shipped[cell] = kit.read_cell(shipped_path, cell)
        if flavour == "plain":
            path = netlist.plain(found, cell, Path("build/netlists/plain"))
        else:
            path = netlist.extracted(found, cell, Path(netlists), extraction)
        setups.append(characterise.cell_setup(found, header, shipped[cell], cell, flavour, corner,
                                              path, process, conditions["temperature"], conditions["voltage"]))
    print(f"characterising {len(setups)} cells, {flavour}, {corner}, {spice.workers()} workers")
    if not refine:
        checked = [cell for cell in cells if cell in sample]
        unchecked = [cell for cell in cells if cell not in sample]
        print(f"on the committed grid {grid_path}, midpoints ({midpoints}) checked on: {', '.join(checked) or 'none'}"
              + (f"; no midpoint checked on: {', '.join(unchecked)}" if unchecked else ""))
    models, arcs, stages = characterise.characterise(
        setups, shipped, header, grid=None if refine else (grid, grid_path), sample=sample, every=midpoints == "all")
    for cell, model in models.items():
        model["area"] = kit.cell_area_from_lef(found, cell)
        attributes = shipped[cell].get("attributes", {})
        model["attributes"] = {key: attributes[key] for key in liberty.CELL_ATTRIBUTES if key in attributes}
        for pin_name, pin in model["pins"].items():
            source = shipped[cell]["pins"][pin_name]
            pin["attributes"] = {key: source[key] for key in liberty.PIN_ATTRIBUTES if key in source}

    em_lines, em_records, em_section = [], {}, None
    if flavour == "extracted":
        em_grid = None if refine else (grid["em"], grid_path)
        em_lines, em_records, em_section = electromigration(
            found, header, shipped, setups, arcs, models, stages, em_grid, sample, corner=corner, left_out=left_out,
            straps=straps, every=refine or midpoints == "all")
    if refine:
        sections = {"nldm": {"inputs": {setup.cell: characterise.grid_key(setup) for setup in setups},
                             "arcs": {arc.label: {"slews_s": arc.slews, "loads_f": arc.loads}
                                      for cell_arcs in arcs.values() for arc in cell_arcs}}}
        latches = [arc for cell_arcs in arcs.values() for arc in cell_arcs if arc.constraints]
        sections["constraints"] = {"inputs": {arc.setup.cell: characterise.grid_key(arc.setup) for arc in latches},
                                   "arcs": {table.label: table.axes() for arc in latches for table in arc.constraints}}
        if em_section is not None:
            sections["em"] = em_section
        grids.write(grid_path, "make refine", grids.merged(grid_path, sections, cells))
        print(f"wrote {grid_path}")

    folder = unit_folder(out, flavour, corner)
    folder.mkdir(parents=True, exist_ok=True)
    comment = [
        f"Every table comes from ngspice runs of the {flavour} netlists ({spice.ngspice_version()}).",
        f"Every figure rests on the kit's device models in {found.models.relative_to(found.root)}, the per-file "
        f"include set of process {process}; the kit's other set (libs.tech/ngspice) gives other figures.",
        *([f"The netlists are our Magic {magic.version()} extraction of the kit layout, mode "
           f"{extraction} ({netlist.EXTRACTION_MODES[extraction]})."]
          if flavour == "extracted" else []),
        f"Units, thresholds, derate and operating conditions are read from the header of {shipped_path.name}.",
        f"Input pin power is the supply energy over {STEADY_SPAN * 1e9:g} ns from the start of "
        f"each input ramp, less the supply current of the {STEADY_LEAKAGE_SPAN * 1e9:g} ns before it.",
        *(em_lines or ["max_capacitance and the electromigration groups are written in the extracted flavour only."]),
    ]
    for setup in setups:
        cell = setup.cell
        unit = (flavour, corner, cell)
        strap_path = em_records[cell]["strap"]["netlist"] if cell in em_records else None
        value = stamp.stamp(stamp.inputs(unit, found, setup.netlist, grid_path, strap_path, left_out.get(cell)))
        head = [f"{name}, the unit of {cell}: generated by python -m bremlim characterise; do not edit.",
                f"Command: {command_line}", f"Stamp: {value}"]
        own = [f"The EM table and max_capacitance of {cell} are left out: {left_out[cell]}"] if cell in left_out else []
        liberty.write(folder / f"{cell}.lib", name, header, [models[cell]], head + comment + own)
        write_record(folder / f"{cell}.current.json", models[cell]["record"], unit, value, "current")
        if cell in em_records:
            write_record(folder / f"{cell}.em.json", em_records[cell], unit, value, "EM")
    wall = time.time() - started
    stats = dict(spice.STATS, wall_s=wall, workers=spice.workers(), steps=stages)
    statistics = Path(STATS) / f"{name}.json"
    statistics.parent.mkdir(parents=True, exist_ok=True)
    statistics.write_text(json.dumps(stats, indent=1))
    print(f"wrote {len(setups)} units to {folder}")
    for arc_list in arcs.values():
        for arc in arc_list:
            checked = refine or arc.setup.cell in sample
            print(f"  {arc.label}: grid {len(arc.slews)}x{len(arc.loads)}, {midpoint_words(checked, arc.misses)}")
            for table in arc.constraints:
                shape = f"{len(table.related)}" if table.pulse else f"{len(table.related)}x{len(table.constrained)}"
                print(f"  {table.label}: grid {shape}, {midpoint_words(checked, table.misses)}")
    for row in stages:
        print(f"  step {row['step']}: decks {row['decks']} ({row['cached']} from the cache), grid points "
              f"{row['points']}, ngspice CPU {row['cpu_s']:.1f} s, wall {row['wall_s']:.1f} s")
    print(f"decks {stats['decks']} ({stats['cached']} from the cache), grid points {stats['points']}, "
          f"ngspice CPU {stats['cpu_s']:.1f} s, wall {wall:.1f} s")
    return 0


def midpoint_words(checked, misses):
    if not checked:
        return "no midpoint checked"
    return f"worst midpoint miss {misses[0][0]:.2f} of the bound" if misses else "no midpoint miss"


def electromigration(found, header, shipped, setups, arcs, models, stages, grid, sample, *, corner, left_out,
                     straps, every):
    """EM tables and max_capacitance on the strap netlists; returns header lines, per-cell records and
    the EM section of the grid file.

    left_out maps each cell whose EM table is left out to its reason; every is set where every midpoint
    is checked.
    """
    limits = em_limits.load_limits()
    corner_c = header["operating_conditions"]["temperature"]
    em_stages = characterise.Stages()
    for cell, reason in left_out.items():
        print(f"  {cell}: EM table and max_capacitance left out ({reason})")
    kept = [setup for setup in setups if setup.cell not in left_out]
    access = None if grid is None else (grid[0]["access"], grid[1])
    cells, em_arcs = emtable.build_cells(found, header, shipped, kept, arcs, limits, corner_c,
                                         Path(straps), access=access)
    slew_limit = header["default_max_transition"] * header["time_unit"]
    emtable.tables(em_arcs, limits, slew_limit, em_stages, grid=grid, sample=sample,
                   every=every)
    stages += em_stages.rows

    missed = [em_arc for em_arc in em_arcs if em_arc.misses]
    if missed:
        raise UnitError(f"EM midpoints miss linear interpolation by more than {emtable.MIDPOINT_BOUND:.0%} "
                           f"(run {grids.REFINE}): " +
                           ", ".join(f"{em_arc.label} {em_arc.misses[0][0]:.1%} at slew {em_arc.misses[0][1][0]:.4g} s, "
                                     f"load {em_arc.misses[0][1][1]:.4g} F" for em_arc in missed))
    time_unit, cap_unit = header["time_unit"], header["capacitive_load_unit"]
    checked = "every" if every else "sampled"
    for em_arc in em_arcs:
        term = em_arc.max_capacitance
        miss = "no midpoint checked" if em_arc.worst_miss is None else \
            f"worst {checked} midpoint miss {em_arc.worst_miss:.2%}"
        print(f"  {em_arc.label} EM: grid {len(em_arc.slews)}x{len(em_arc.loads)}, {miss}, "
              f"max_capacitance {term['value_f'] / cap_unit:.4g} ({term['binding']} binds)")
    for em_arc in em_arcs:
        pin = models[em_arc.cell.cell]["pins"][em_arc.arc.output]
        pin.setdefault("electromigration", []).append(emtable.liberty_group(em_arc, time_unit, cap_unit))
        value = em_arc.max_capacitance["value_f"] / cap_unit
        pin["max_capacitance"] = min(pin.get("max_capacitance", value), value)

    records = {}
    for cell_name, cell in cells.items():
        setup = next(em_arc.arc.setup for em_arc in em_arcs if em_arc.cell is cell)
        records[cell_name] = {
            "cell": cell_name, "corner": corner, "corner_c": corner_c,
            "limits": {"file": str(limits.path.name), "reference_rate": limits.reference_rate,
                       "reference_reason": limits.reference_reason,
                       "layers": {name: {"source": limit.source, "stand_in": limit.stand_in, "tj_c": limit.tj_c}
                                  for name, limit in limits.layers.items()}},
            "strap": emtable.strap_record(cell.built),
            "filament_transfer": {"solves": cell.transfer.solves, "lowest_hz": cell.transfer.lowest,
                                  "highest_hz": cell.transfer.highest},
            "vdd": setup.vdd, "supplies": setup.supplies,
            "arcs": {em_arc.label: emtable.arc_record(em_arc) for em_arc in em_arcs if em_arc.cell is cell},
        }
    stand_ins = sorted(name for name, limit in limits.layers.items() if limit.stand_in)
    lines = [
        "em_max_toggle_rate is in toggles per time_unit (1/ns), one output edge a toggle. The stored copies of the "
        "Liberty reference read here do not state the unit of the attribute.",
        f"It is the EM rate alone, from strap runs of each output on load steps of at most {emtable.LOAD_STEP:g} "
        f"times, refined until every midpoint is within {emtable.MIDPOINT_BOUND:.0%} ({grids.REFINE}). The "
        "switching limit is in CELL.em.json.",
        f"EM limits from {limits.path.name} at Tj {min(limit.tj_c for limit in limits.layers.values()):g} C; "
        f"stand-ins: {', '.join(stand_ins) or 'none'} (their reasons are in the limit file).",
        f"max_capacitance is the smaller of the load where the EM rate falls to {limits.reference_rate:g} toggles/s "
        f"on any slew row and the load where the output slew reaches default_max_transition.",
    ]
    return lines, records, emtable.grid_section(em_arcs)


