"""Current and EM records in their committed form: each arc's points as a table, at a fixed precision."""

import json
import math
import re
from pathlib import Path

import numpy as np

from ..errors import BremlimError

# Figures are printed to four digits, so that a rebuild on another machine of the same kind prints the same
# words: round-off between machines moves a figure by about 1e-12, and no check reads one closer than 1e-3.
DIGITS = 4
# Grid coordinates come from the committed grid files, the same on every machine, and the benches look
# points up by them, so they are printed exactly.
EXACT = ("slews_s", "loads_f", "slew_s", "load_f")
# A figure that sets no limit is written as null, with the reason under its key and this suffix.
REASON = "_reason"


class RecordError(BremlimError, ValueError):
    pass


def _shortest(value):
    """The shorter of a float's positional and scientific forms, each with the fewest digits that give it back."""
    positional = np.format_float_positional(value, unique=True, trim="-")
    scientific = np.format_float_scientific(value, unique=True, trim="-").replace("e+", "e")
    mantissa, exponent = scientific.split("e")
    scientific = f"{mantissa}e{int(exponent)}"
    return min(positional, scientific, key=len)


def number(value, exact=False, digits=DIGITS):
    """A float as JSON text, to the given significant digits unless exact."""
    if not math.isfinite(value):
        raise RecordError(f"a record holds {value}, which strict JSON does not allow; a figure that sets no "
                          f"limit is written as null with its reason")
    if value == 0:
        return "0.0"
    return _shortest(value if exact else float(f"{value:.{digits}g}"))


def dumps(value, exact=False, depth=0):
    """JSON with every float to the records' digits (grid coordinates exactly), a table row a line."""
    pad = " " * depth
    if isinstance(value, dict):
        if not value:
            return "{}"
        items = [f'{pad} {json.dumps(str(key))}: {dumps(item, exact or key in EXACT, depth + 1)}'
                 for key, item in value.items()]
        return "{\n" + ",\n".join(items) + f"\n{pad}}}"
    if isinstance(value, (list, tuple)):
        if all(not isinstance(item, dict) and not (isinstance(item, (list, tuple)) and _nested(item))
               for item in value):
            return "[" + ", ".join(dumps(item, exact, depth) for item in value) + "]"
        return "[\n" + ",\n".join(f"{pad} {dumps(item, exact, depth + 1)}" for item in value) + f"\n{pad}]"
    if hasattr(value, "item"):
        value = value.item()
    if isinstance(value, bool) or value is None or isinstance(value, (int, str)):
        return json.dumps(value)
    if isinstance(value, float):
        return number(value, exact or isinstance(value, Exact))
    raise RecordError(f"a record holds a {type(value).__name__}")


def _nested(items):
    return any(isinstance(item, (dict, list, tuple)) for item in items)


class Exact(float):
    """A float that a table prints exactly."""


def rate_field(key, value, reason):
    """A rate under its key, or null with the reason beside it where the rate is infinite."""
    if value == math.inf:
        return {key: None, key + REASON: reason}
    return {key: value}


# points as tables

def _flatten(point, prefix=""):
    flat = {}
    for key, value in point.items():
        if isinstance(value, dict):
            flat.update(_flatten(value, f"{prefix}{key}."))
        else:
            flat[f"{prefix}{key}"] = value
    return flat


def _nest(flat):
    point = {}
    for key, value in flat.items():
        parts = key.split(".")
        place = point
        for part in parts[:-1]:
            place = place.setdefault(part, {})
        place[parts[-1]] = value
    return point


def _printed(column, value):
    exact = column.split(".")[-1] in EXACT
    if isinstance(value, float) and exact:
        return Exact(value)
    return json.loads(dumps(value))


def _columns(flat):
    """The columns the points share, each reason right after the figure it explains.

    A reason stands only beside a null figure, so a point can lack it; its row holds null there.
    """
    columns = [column for column in flat[0] if not column.endswith(REASON)]
    if any([column for column in row if not column.endswith(REASON)] != columns for row in flat):
        raise RecordError("the points of a table do not share their fields")
    reasons = {column for row in flat for column in row if column.endswith(REASON)}
    stray = reasons - {column + REASON for column in columns}
    if stray:
        raise RecordError(f"the reason {min(stray)} of a table stands beside no figure")
    ordered = []
    for column in columns:
        ordered += [column, column + REASON] if column + REASON in reasons else [column]
    return ordered


def table(points, keep=None):
    """Points (dicts alike) as one row each under shared columns, as printed; a column equal on every row
    is kept once.

    keep, where given, tells which columns to write; the others are left out. A reason goes wherever
    its figure goes.
    """
    flat = [_flatten(point) for point in points]
    if not flat:
        return {"same": {}, "columns": [], "rows": []}
    columns = _columns(flat)
    if keep is not None:
        columns = [column for column in columns if keep(column.removesuffix(REASON))]
    printed = [{column: _printed(column, row.get(column)) for column in columns} for row in flat]
    same = {column: printed[0][column] for column in columns
            if len(printed) > 1 and all(row[column] == printed[0][column] for row in printed)}
    varying = [column for column in columns if column not in same]
    return {"same": same, "columns": varying, "rows": [[row[column] for column in varying] for row in printed]}


def points(entry):
    """The points of a table back as dicts, without the null reasons of rows whose figure is a number."""
    try:
        same, columns, rows = entry["same"], entry["columns"], entry["rows"]
        if any(len(row) != len(columns) for row in rows):
            raise RecordError("a row of the table does not fit its columns")
        found = []
        for row in rows:
            flat = {**same, **dict(zip(columns, row))}
            found.append(_nest({key: value for key, value in flat.items()
                                if value is not None or not key.endswith(REASON)}))
        return found
    except (KeyError, TypeError) as error:
        raise RecordError(f"a record's table is garbled: {error}") from None


# reading

class _NotFinite(ValueError):
    pass


def _refuse(word):
    raise _NotFinite(word)


def _where(text, word):
    found = re.search(rf"[\[:,]\s*({re.escape(word)})\s*[\]}},]", text)
    if found is None:
        return ""
    line = text.count("\n", 0, found.start(1)) + 1
    return f" on line {line}"


def load(path):
    """A record file as strict JSON. A garbled file, or one holding Infinity or NaN, fails with one line."""
    try:
        text = Path(path).read_text()
        return json.loads(text, parse_constant=_refuse)
    except _NotFinite as error:
        raise RecordError(f"{path}: {error}{_where(text, str(error))} is not strict JSON") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None


def read(path):
    """A committed record with every arc's points as dicts again."""
    record = load(path)
    try:
        for arc in record["arcs"].values():
            arc["points"] = points(arc["points"])
    except (KeyError, TypeError, AttributeError, RecordError) as error:
        raise RecordError(f"{path}: {error}") from None
    return record
