"""Error histograms of a written library against the kit's tables."""

import argparse
import csv
import math
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from ..errors import BremlimError, one_line

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class DatasheetError(BremlimError, RuntimeError):
    pass


def read_reference(path):
    """Rows of signoff's models/reference.CORNER.csv, with the signed error of each entry."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
            if missing:
                raise DatasheetError(f"{path}: no column {', '.join(missing)}")
            rows = []
            for number, row in enumerate(reader, start=2):
                try:
                    own, kit = float(row["own_ps"]), float(row["kit_ps"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}:{number}: own_ps {row['own_ps']!r} or kit_ps {row['kit_ps']!r} "
                                         "is not a number") from None
                # A kit delay can be negative (SLEEP to X falling at the least load), never zero.
                if not (math.isfinite(own) and math.isfinite(kit)) or kit == 0:
                    raise DatasheetError(f"{path}:{number}: own_ps {own} and kit_ps {kit} cannot be compared")
                rows.append(dict(row, own_ps=own, kit_ps=kit, error=own / kit - 1))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not rows:
        raise DatasheetError(f"{path}: no entries")
    return rows


def by_arc(rows):
    arcs = defaultdict(list)
    for row in rows:
        arcs[(row["cell"], row["arc"])].append(row)
    return dict(arcs)


def median_error(rows):
    return float(np.median([abs(row["error"]) for row in rows]))


def histograms(rows, folder, label):
    """One PNG an arc, each table as a step histogram of the signed error in percent."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for (cell, arc), entries in sorted(by_arc(rows).items()):
        errors = np.array([row["error"] for row in entries]) * 100
        edges = np.linspace(min(errors.min(), -5), max(errors.max(), 5), 31)
        figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
        for table in TABLES:
            values = [row["error"] * 100 for row in entries if row["table"] == table]
            if values:
                axes.hist(values, bins=edges, histtype="step", linewidth=1.4, label=f"{table} ({len(values)})")
        axes.axvline(0, color="grey", linewidth=0.8)
        short = cell.removeprefix("sky130_fd_sc_hd__")
        axes.set_title(f"{short} {arc}, {label}: median |error| {median_error(entries):.1%}", fontsize=9)
        axes.set_xlabel("own / kit - 1 (%)")
        axes.set_ylabel("table entries")
        axes.legend(fontsize=7)
        figure.tight_layout()
        path = folder / f"{short}_{arc}.png"
        figure.savefig(path)
        plt.close(figure)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bremlim.reports.histograms", description=__doc__)
    parser.add_argument("reference", help="signoff's models/reference.CORNER.csv of one run")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    parser.add_argument("--label", default="", help="flavour named in each title (default: none)")
    arguments = parser.parse_args(argv)
    try:
        rows = read_reference(arguments.reference)
        paths = histograms(rows, arguments.out, arguments.label)
    except (BremlimError, OSError) as error:
        print(f"python -m bremlim.reports.histograms: {one_line(error)}", file=sys.stderr)
        return 1
    for (cell, arc), entries in sorted(by_arc(rows).items()):
        print(f"{cell} {arc}: {len(entries)} entries, median |error| {median_error(entries):.2%}")
    print(f"all: {len(rows)} entries, median |error| {median_error(rows):.2%}; {len(paths)} plots in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
