"""Report of the built cells: kit medians, worst arcs items, pin access and the isobufsrc_16 strap gap."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from .histograms import DatasheetError, median_error, read_reference
from ..sim import records as record_files
from ..errors import BremlimError, one_line

FLAVOURS = ("plain", "extracted")
ARC_REL, ARC_ABS_PS = 0.05, 2.0


class ReportError(BremlimError, RuntimeError):
    pass


def _short(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def read_run(folder):
    """signoff's report.json and reference CSV of one configuration's run."""
    folder = Path(folder)
    try:
        report = json.loads((folder / "report.json").read_text())
        checks = report["checks"]
        csv = next((folder / "models").glob("reference.*.csv"))
        rows = read_reference(csv)
    except (OSError, ValueError, KeyError, StopIteration, DatasheetError) as error:
        raise ReportError(f"{folder}: {error}") from None
    return report, checks, rows


def worst_arcs_item(items, cell):
    """The delay or slew item of a cell furthest from its bound, as (ratio of the bound, item)."""
    worst = None
    for item in items:
        if not item["name"].startswith(cell + "/") or "table_ps" not in item:
            continue
        # signoff gives a range where its runs differ, and the table is judged against the nearest end
        table = item["table_ps"]
        ratio, value = min((abs(table - value) / max(ARC_REL * abs(value), ARC_ABS_PS), value)
                           for value in item["ngspice_ps"])
        if worst is None or ratio > worst[0]:
            worst = (ratio, item, value)
    if worst is None:
        raise ReportError(f"no delay or slew item of {cell} in the arcs check")
    return worst


def median_rows(runs):
    lines = ["| Cell | Flavour | Kit median (entries) | Worst `arcs` item | Table (ps) | ngspice (ps) | Share of bound |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for flavour, (report, checks, rows) in runs.items():
        cells = sorted({row["cell"] for row in rows})
        for cell in cells:
            own = [row for row in rows if row["cell"] == cell]
            ratio, item, value = worst_arcs_item(checks["arcs"]["items"], cell)
            where = item["name"].split("/", 2)[2]
            lines.append(f"| {_short(cell)} | {flavour} | {median_error(own):.1%} ({len(own)}) | {where} | "
                         f"{item['table_ps']:.4g} | {value:.4g} | {ratio:.2f} |")
        figure = next(value for name, value in report["figures"].items() if name.startswith("kit_median_error"))
        lines.append(f"| library | {flavour} | {figure:.2f}% ({len(rows)}) | `arcs` {checks['arcs']['status']}, "
                     f"`reference` {checks['reference']['status']} | | | |")
    return lines


def access_rows(records):
    lines = ["| Cell | Legal positions | Via at (um) | Its rate (toggles/s) | Binding conductor | "
             "Rate at the rectangle centres (toggles/s) |",
             "| --- | --- | --- | --- | --- | --- |"]
    for record in records:
        strap = record["strap"]
        positions = strap["access"]["positions"]
        chosen = next((row for row in positions if row["position_um"] == strap["position_um"]), None)
        if chosen is None:
            raise ReportError(f"{record['cell']}: the via position {strap['position_um']} is not among its positions")
        centres = [row["rate"] for row in positions if row["centre"]]
        spread = f"{min(centres):.4g} to {max(centres):.4g}" if centres else "none legal"
        lines.append(f"| {_short(record['cell'])} | {len(positions)} | ({chosen['position_um'][0]:.3f}, "
                     f"{chosen['position_um'][1]:.3f}){' centre' if chosen['centre'] else ''} | {chosen['rate']:.4g} | "
                     f"{chosen['layer']} {chosen['conductor']} | {spread} |")
    return lines


# the isobufsrc_16 gap to the kit

GAP_CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_16"
GAP_NETLISTS = (("plain", "kit SPICE"), ("c", "Magic, C only"), ("rc_output", "Magic, R on the output net (the library's)"),
                ("strap", "our strap in place of the output net"), ("rc", "Magic, R on every net"))


def strap_gap(folder):
    """Delay and slew of isobufsrc_16 on each netlist at three points an arc, against the kit's tables."""
    from ..inputs import kit, netlist
    from ..sim import spice
    from ..strap import strap as strap_netlist
    from ..timing import characterise
    from ..timing.arcs import arc_deck, measure_point
    from ..sim.table import interpolate

    found = kit.find_kit()
    shipped_path = found.liberty("tt_025C_1v80")
    header = kit.read_header(shipped_path)
    shipped = kit.read_cell(shipped_path, GAP_CELL)
    conditions = header["operating_conditions"]
    folder = Path(folder)
    paths = {"plain": netlist.plain(found, GAP_CELL, folder / "plain")}
    for mode in ("c", "rc_output", "rc"):
        paths[mode] = netlist.extracted(found, GAP_CELL, folder / mode, mode)
    paths["strap"] = strap_netlist.build(found, GAP_CELL, "X", paths["rc_output"], folder / "strap")["path"]
    errors = {}
    for name, path in paths.items():
        setup = characterise.cell_setup(found, header, shipped, GAP_CELL, name, "tt_025C_1v80", path, "tt",
                                        conditions["temperature"], conditions["voltage"])
        for arc in characterise.make_arcs(setup, shipped):
            points = [(arc.slews[0], arc.loads[3]), (arc.slews[3], arc.loads[3]), (arc.slews[-1], arc.loads[-1])]
            deck = arc_deck(arc, points)
            output = spice.run(deck)
            for point, file in zip(points, deck.outputs):
                figures = measure_point(arc, output[file], *point)
                for table in characterise.TIMING_TABLES:
                    reference = arc.reference[table]
                    kit_value = interpolate(reference["index_1"], reference["index_2"], reference["values"],
                                            point[0] * 1e9, point[1] * 1e12) * 1e-9
                    ours = characterise.table_value(figures, table)
                    errors.setdefault(name, {}).setdefault(table.split("_")[0], []).append(kit_value / ours - 1)
    lines = ["| Netlist | Kit over ours, median | delays (cell_rise, cell_fall) | transitions |",
             "| --- | --- | --- | --- |"]
    for name, label in GAP_NETLISTS:
        found_errors = errors[name]
        every = sum(found_errors.values(), [])
        delays = found_errors["cell"]
        transitions = found_errors["rise"] + found_errors["fall"]
        lines.append(f"| {label} | {np.median(every):+.1%} | {np.median(delays):+.1%} | {np.median(transitions):+.1%} |")
    return lines


def report(runs, records, gap, command, run):
    lines = ["# The five combinational cells", "", f"Generated by `{command}`; do not edit.", "", f"Run: {run}", "",
             "Each cell's median error against the kit's delay and slew tables (|ours / kit - 1| over the entries "
             "that signoff's `reference` check compared, from its `models/reference.CORNER.csv`) and the delay or "
             "slew item of signoff's `arcs` check that came closest to its bound of 5% or 2 ps, as the share of "
             "that bound, against the nearer end where signoff's runs give a range. The library rows give signoff's own median over every entry.", ""]
    lines += median_rows(runs)
    lines += ["", "## Pin access", "",
              "Every legal via position of each output pin, judged by the least allowed toggle rate over the "
              "strap's bars and cuts on the drain currents of the middle grid point of each arc (note \"Output "
              "strap\"). The via goes where that rate is lowest. The last column gives the same rate at the pin "
              "rectangles' centres that can hold the via.", ""]
    lines += access_rows(records)
    if gap:
        lines += ["", "## What the strap adds on isobufsrc_16", "",
                  "The kit's isobufsrc_16 tables lie well above our runs. The table gives the median of kit over "
                  "ours, less one, at three points of each arc (the first slew and fourth load, the fourth slew and "
                  "load, and the last of both; 24 entries a netlist), on five netlists of the cell.", ""]
        lines += gap
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bremlim.reports.cells", description=__doc__)
    parser.add_argument("--plain", required=True, help="signoff's output folder of lpflow_plain")
    parser.add_argument("--extracted", required=True, help="signoff's output folder of lpflow_extracted")
    parser.add_argument("--records", nargs="+", required=True, help="CELL.em.json of the extracted build")
    parser.add_argument("--gap", metavar="DIR", help="run the isobufsrc_16 netlists in DIR and add their table "
                                                     "(default: leave it out)")
    parser.add_argument("--out", required=True, help="Markdown file to write")
    parser.add_argument("--run", default="", help="a line naming the run (default: none)")
    arguments = parser.parse_args(argv)
    command = "python -m bremlim.reports.cells " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        runs = {"plain": read_run(arguments.plain), "extracted": read_run(arguments.extracted)}
        records = [record_files.load(path) for path in arguments.records]
        gap = strap_gap(arguments.gap) if arguments.gap else None
        text = report(runs, records, gap, command, arguments.run)
    except (OSError, ValueError, KeyError, BremlimError) as error:
        print(f"python -m bremlim.reports.cells: {one_line(error)}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
