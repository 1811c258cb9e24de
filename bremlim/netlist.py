"""Cell netlists for the characterisation decks."""

import re
from pathlib import Path


class NetlistError(RuntimeError):
    pass


def subcircuit(text, cell):
    """The .subckt block of one cell, with its port list."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    match = pattern.search(text)
    if not match:
        raise NetlistError(f"no subcircuit {cell}")
    ports = match.group(1).split()
    return match.group(0) + "\n", ports


def ports(path, cell):
    return subcircuit(Path(path).read_text(), cell)[1]


def plain(kit, cell, folder):
    """Cut the cell's subcircuit out of the kit SPICE as shipped."""
    block, _ = subcircuit(kit.cell_spice.read_text(), cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    text = f"* {cell}, plain netlist cut from the kit SPICE by bremlim.netlist\n{block}"
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path
