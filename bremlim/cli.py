"""python -m bremlim commands."""

import argparse
import json
import sys
import time
from pathlib import Path

from .build import assemble, unitcheck, units
from .inputs import kit, netlist
from .strap import layout, strap as strap_netlist
from .errors import BremlimError, one_line
from .build.units import CELLS, CORNER, GRIDS, KIT, LEFT_OUT, SAMPLE

PENDING = "signoff/pending"
UNITS = "liberty"


class CommandError(BremlimError, RuntimeError):
    pass


def command_strap(*, kit_name, cells, netlists, out, compare, record):
    """Strap netlists of the cells, with the strap's DC resistance against a 2-D solve and Magic."""
    unknown = [cell for cell in cells if cell not in layout.OUTPUTS]
    if unknown:
        raise CommandError(f"no output strap is known for {', '.join(unknown)}; --cells takes "
                           f"{', '.join(layout.OUTPUTS)}")
    found = kit.find_kit(kit_name)
    rows = {}
    for cell in cells:
        started = time.time()
        pin = layout.OUTPUTS[cell]
        path = netlist.extracted(found, cell, Path(netlists), netlist.EXTRACTION)
        built = strap_netlist.build(found, cell, pin, path, Path(out))
        x, y = (value / 1000 for value in built["position"])
        print(f"{cell}: {len(built['strap'].bars)} bars, {len(built['strap'].ports)} drain clusters, via at "
              f"({x:.3f}, {y:.3f}) um of {len(built['screen'])}, wrote {built['path']}")
        entry = {"bars": len(built["strap"].bars), "position_um": [x, y], "candidates": len(built["screen"])}
        if compare:
            sheet = strap_netlist.sheet_comparison(built["strap"], built["net_layout"], built["position"])
            try:
                magic_rows = strap_netlist.magic_comparison(found, built["strap"], built["net_layout"], built["position"])
            except strap_netlist.StrapError as error:
                magic_rows, entry["magic"] = [], str(error)
            magic_by = {row["cluster"]: row for row in magic_rows}
            entry["clusters"] = []
            for row in sheet:
                magic_row = magic_by.get(row["cluster"], {})
                entry["clusters"].append({"cluster": row["cluster"], "ours_ohm": row["ours_ohm"],
                                          "sheet_ohm": row["sheet_ohm"], "magic_ohm": magic_row.get("magic_ohm")})
                magic_text = f"{magic_row['magic_ohm']:7.1f}" if magic_row else "      -"
                print(f"  {row['cluster']:8s} ours {row['ours_ohm']:7.1f}  2-D {row['sheet_ohm']:7.1f}  "
                      f"Magic {magic_text} ohm")
        entry["seconds"] = time.time() - started
        rows[cell] = entry
    if record:
        Path(record).write_text(json.dumps(rows, indent=1))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bremlim")
    commands = parser.add_subparsers(dest="command", required=True)
    straps = commands.add_parser("strap", help="write the strap netlists of the cells' outputs")
    straps.add_argument("--kit", default=KIT, help=f"kit folder under $PDK_ROOT (default: {KIT})")
    straps.add_argument("--cells", nargs="+", default=list(layout.OUTPUTS), metavar="CELL",
                        help="cells whose output strap is built (default: all six)")
    straps.add_argument("--netlists", default="build/extracted", metavar="DIR",
                        help="folder for the extracted netlists that are rewritten (default: build/extracted)")
    straps.add_argument("--out", default="build/screen", metavar="DIR",
                        help="folder for the strap netlists (default: build/screen)")
    straps.add_argument("--compare", action="store_true",
                        help="also print each drain's DC resistance against a 2-D solve and Magic (default: off)")
    straps.add_argument("--record", metavar="FILE", help="write the figures as JSON to FILE (default: none)")
    run = commands.add_parser("characterise", help="characterise cells and write their Liberty")
    run.add_argument("--kit", default=KIT,
                     help=f"kit folder under $PDK_ROOT, or under {kit.DEFAULT_PDK_ROOT} when it is unset (default: {KIT})")
    run.add_argument("--flavour", default="plain", choices=("plain", "extracted"),
                     help="the kit SPICE as shipped, or our Magic extraction of the kit layout (default: plain)")
    run.add_argument("--extraction", default=netlist.EXTRACTION, choices=tuple(netlist.EXTRACTION_MODES),
                     help=f"Magic extraction mode of the extracted flavour (default: {netlist.EXTRACTION})")
    run.add_argument("--netlists", default="build/extracted", metavar="DIR",
                     help="folder for the extracted netlists (default: build/extracted)")
    run.add_argument("--corner", default=CORNER,
                     help=f"corner of the kit's shipped Liberty, which gives the header (default: {CORNER})")
    run.add_argument("--cells", nargs="+", default=list(CELLS), metavar="CELL",
                     help="cells to characterise (default: all six)")
    run.add_argument("--out", default="build/units", metavar="DIR",
                     help="root of the unit files, one Liberty and its records a cell in DIR/FLAVOUR/CORNER/ "
                          "(default: build/units)")
    run.add_argument("--grid", default=None, metavar="FILE",
                     help=f"committed grid file of the library (default: {GRIDS}/LIBRARY.json)")
    run.add_argument("--refine", action="store_true",
                     help="extend and refine every axis afresh and write the grid file (default: run the file)")
    run.add_argument("--sample", default=SAMPLE, metavar="FILE",
                     help=f"flavours and cells whose midpoints a run on the grid file checks (default: {SAMPLE})")
    run.add_argument("--em-left-out", default=LEFT_OUT, metavar="FILE",
                     help=f"cells whose EM tables are left out, each with its reason (default: {LEFT_OUT})")
    run.add_argument("--straps", default="build/strap", metavar="DIR",
                     help="folder for the strap netlists of the EM runs, extracted flavour (default: build/strap)")
    run.add_argument("--midpoints", default="sample", choices=("sample", "all"),
                     help="on a grid file, check the midpoints of the sampled cells only, or every midpoint of every "
                          "cell (default: sample)")
    whole = commands.add_parser("assemble", help="write the whole libraries from the committed unit files")
    whole.add_argument("--units", default=UNITS, metavar="DIR",
                       help=f"root of the unit files, as DIR/FLAVOUR/CORNER/CELL.lib (default: {UNITS})")
    whole.add_argument("--out", default="build/lib", metavar="DIR",
                       help="root of the whole libraries and records, as DIR/FLAVOUR/ (default: build/lib)")
    whole.add_argument("--flavours", nargs="+", default=list(units.FLAVOURS), choices=units.FLAVOURS,
                       help="flavours to assemble (default: both)")
    whole.add_argument("--corner", default=CORNER, help=f"corner (default: {CORNER})")
    whole.add_argument("--pending", default=PENDING, metavar="FILE",
                       help=f"the list of unmet items, which names the cells not built (default: {PENDING})")
    whole.add_argument("--cells", nargs="+", default=None, metavar="CELL",
                       help="a library of these cells alone, with no pending file read (default: every cell with a "
                            "unit file, the others on the pending file)")
    stamps = commands.add_parser("stamps", help="recompute the stamp of every committed unit and compare")
    stamps.add_argument("--units", default=UNITS, metavar="DIR", help=f"root of the unit files (default: {UNITS})")
    stamps.add_argument("--corner", default=CORNER, help=f"corner (default: {CORNER})")
    stamps.add_argument("--pending", default=PENDING, metavar="FILE", help=f"the list of unmet items (default: {PENDING})")
    stamps.add_argument("--sample", default=SAMPLE, metavar="FILE", help=f"the CI sample (default: {SAMPLE})")
    stamps.add_argument("--em-left-out", default=LEFT_OUT, metavar="FILE",
                        help=f"cells whose EM tables are left out (default: {LEFT_OUT})")
    stamps.add_argument("--flavours", nargs="+", default=list(units.FLAVOURS), choices=units.FLAVOURS,
                        help="flavours to check (default: both)")
    arguments = parser.parse_args(argv)
    command_line = "python -m bremlim " + " ".join(sys.argv[1:] if argv is None else argv)
    if arguments.command == "assemble":
        cells = None if arguments.cells is None else tuple(dict.fromkeys(arguments.cells))
        try:
            for flavour in arguments.flavours:
                path, count = assemble.library(arguments.units, arguments.out, flavour, arguments.corner,
                                               None if cells else arguments.pending, cells=cells)
                print(f"wrote {path} from {count} unit files")
        except BremlimError as error:
            print(f"{whole.prog}: {one_line(error)}", file=sys.stderr)
            return 1
        return 0
    if arguments.command == "stamps":
        try:
            problems = unitcheck.check(arguments.units, arguments.corner, arguments.pending, arguments.sample,
                                       arguments.em_left_out, tuple(arguments.flavours))
        except BremlimError as error:
            print(f"{stamps.prog}: {one_line(error)}", file=sys.stderr)
            return 1
        for problem in problems:
            print(f"{stamps.prog}: {problem}", file=sys.stderr)
        if problems:
            print(f"{stamps.prog}: {len(problems)} units are not what today's inputs give; run {units.LIBRARIES} "
                  f"and commit the unit files", file=sys.stderr)
            return 1
        print("every unit's stamp holds")
        return 0
    if arguments.command == "strap":
        try:
            return command_strap(kit_name=arguments.kit, cells=tuple(dict.fromkeys(arguments.cells)),
                                 netlists=arguments.netlists, out=arguments.out, compare=arguments.compare,
                                 record=arguments.record)
        except BremlimError as error:
            print(f"{straps.prog}: {one_line(error)}", file=sys.stderr)
            return 1
    if arguments.command == "characterise":
        try:
            return units.characterise_units(
                cells=tuple(dict.fromkeys(arguments.cells)), flavour=arguments.flavour, corner=arguments.corner,
                out=arguments.out, command_line=command_line, kit_name=arguments.kit,
                extraction=arguments.extraction, netlists=arguments.netlists, grid_file=arguments.grid,
                refine=arguments.refine, midpoints=arguments.midpoints, sample_file=arguments.sample,
                left_out_file=arguments.em_left_out, straps=arguments.straps)
        except BremlimError as error:
            print(f"{run.prog}: {one_line(error)}", file=sys.stderr)
            return 1
    return 1


if __name__ == "__main__":
    sys.exit(main())
