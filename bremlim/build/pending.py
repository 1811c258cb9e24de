"""The list of unmet items: printed by CI, which fails when a row holds back an accuracy gate."""

import re
import sys
from pathlib import Path

from ..errors import BremlimError, one_line

# signoff checks and own items that gate accuracy; a miss there leaves the part out instead
GATE_CHECKS = ("arcs", "reference")
GATE_SPECS = ("direct", "strap")
GATE_ITEMS = ("timed_paths", "kit_median", "direct_bench", "strap_bench", "unseen_points")
# items of signoff's arcs check that it compares only roughly, so a row may hold them
ROUGH_ARCS = ("energy", "capacitance", "leakage")
KEY = re.compile(r"^[A-Za-z0-9_*.-]+:[A-Za-z0-9_*]+(?::\S+)?$")


class PendingError(BremlimError, ValueError):
    pass


def parse(text):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if not KEY.match(parts[0]):
            raise PendingError(f"line {number}: {parts[0]!r} is not a key of the form NAME:CHECK or NAME:CHECK:ITEM")
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"line {number}: {parts[0]} has no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def gate(key):
    """The accuracy gate a key holds back, or None."""
    parts = key.split(":", 2)
    check = parts[1]
    item = parts[2] if len(parts) > 2 else ""
    if check == "arcs" and len(item.split("/")) > 3 and item.split("/")[2] in ROUGH_ARCS and "*" not in item:
        return None
    if check in GATE_CHECKS:
        return check
    if check == "spec" and item.split("/")[0].startswith(GATE_SPECS):
        return f"spec {item}"
    if any(item == name or item.startswith(name + "/") for name in GATE_ITEMS):
        return item
    return None


def main(argv):
    if len(argv) != 1:
        print("usage: python -m bremlim.build.pending signoff/pending", file=sys.stderr)
        return 2
    path = Path(argv[0])
    if not path.is_file():
        print(f"{path} is missing", file=sys.stderr)
        return 1
    try:
        rows = parse(path.read_text())
    except BremlimError as error:
        print(f"{path}: {one_line(error)}", file=sys.stderr)
        return 1
    print(f"{path}: {len(rows)} open items")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    gated = [(key, gate(key)) for key, _ in rows if gate(key)]
    for key, name in gated:
        print(f"{path}: {key} holds back the accuracy gate {name}; leave the part out and list it instead",
              file=sys.stderr)
    return 1 if gated else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
