"""Whole libraries put together from the committed unit files, with no ngspice run."""

import re
import shutil
from pathlib import Path

from . import pending, units
from ..strap import layout
from ..errors import BremlimError

# every cell of the library, in the order the whole library lists them
ALL_CELLS = tuple(layout.OUTPUTS)
TEMPLATE = re.compile(r'^(lu_table_template|power_lut_template|em_lut_template) \("([a-z]+)_([0-9x]+)"\) \{$')
CELL = re.compile(r'^cell \("([\w]+)"\) \{$')
VOLTAGE_MAP = re.compile(r'^voltage_map \("(\w+)", [^)]*\);$')
UNIT_HEAD = 3


class AssembleError(BremlimError, RuntimeError):
    pass


def _items(lines, path):
    """The top-level items of a library body: each a list of lines, a group with its closing line."""
    items, group = [], None
    for number, line in enumerate(lines, 1):
        if not line.startswith("  ") or line.startswith("   ") and group is None:
            raise AssembleError(f"{path}: line {number} of the library body is not indented as written")
        text = line[2:]
        if group is not None:
            group.append(text)
            if text == "}":
                items.append(group)
                group = None
        elif text.endswith(" {"):
            group = [text]
        else:
            items.append([text])
    if group is not None:
        raise AssembleError(f"{path}: the group {group[0]!r} does not close")
    return items


def split(text, path):
    """A unit file as its comment lines, header items, voltage maps, templates and its one cell."""
    lines = text.rstrip("\n").split("\n")
    try:
        end = lines.index(" */")
    except ValueError:
        raise AssembleError(f"{path}: no header comment") from None
    if lines[0] != "/*" or end + 2 >= len(lines) or not lines[end + 1].startswith("library (") \
            or lines[-1] != "}":
        raise AssembleError(f"{path}: not a library as bremlim writes it")
    comment = [line.removeprefix(" * ") for line in lines[1:end]]
    if len(comment) < UNIT_HEAD or not comment[1].startswith("Command: ") or not comment[2].startswith("Stamp: "):
        raise AssembleError(f"{path}: its comment does not begin with the unit's name, command and stamp")
    header, maps, templates, cells = [], {}, {}, []
    for item in _items(lines[end + 2:-1], path):
        first = item[0]
        if VOLTAGE_MAP.match(first):
            maps[VOLTAGE_MAP.match(first).group(1)] = first
        elif TEMPLATE.match(first):
            templates[TEMPLATE.match(first).group(2, 3)] = (TEMPLATE.match(first).group(1), item)
        elif CELL.match(first):
            cells.append((CELL.match(first).group(1), item))
        elif cells or templates or maps:
            raise AssembleError(f"{path}: the header item {first!r} comes after the templates or cells")
        else:
            header.append(item)
    if len(cells) != 1:
        raise AssembleError(f"{path}: a unit file holds one cell, not {len(cells)}")
    return {"library": lines[end + 1], "comment": comment, "header": header, "maps": maps,
            "templates": templates, "cell": cells[0]}


def _template_order(key, kind):
    prefix, shape = key
    sizes = tuple(int(value) for value in shape.split("x"))
    rank = {"lu_table_template": 0, "power_lut_template": 1 if len(sizes) == 2 else 2, "em_lut_template": 3}[kind]
    return rank, sizes, prefix


def assemble(paths, source, cells=ALL_CELLS):
    """The text of the whole library from its unit files, in the fixed order of the cells.

    source names the folder of the unit files in the comment. The header of every unit must be the same.
    """
    parts = [split(Path(path).read_text(), path) for path in paths]
    if not parts:
        raise AssembleError(f"no unit file in {source}")
    for part in parts:
        if part["cell"][0] not in cells:
            raise AssembleError(f"{source}: {part['cell'][0]} is not a cell of the library")
    parts.sort(key=lambda part: cells.index(part["cell"][0]))
    names = [part["cell"][0] for part in parts]
    if len(set(names)) != len(names):
        raise AssembleError(f"{source}: a cell has two unit files")
    first = parts[0]
    maps, templates = {}, {}
    for part in parts:
        if part["library"] != first["library"] or part["header"] != first["header"]:
            raise AssembleError(f"{source}: the header of {part['cell'][0]} differs from that of {first['cell'][0]}")
        for name, line in part["maps"].items():
            if maps.setdefault(name, line) != line:
                raise AssembleError(f"{source}: two voltage maps of {name}")
        for key, entry in part["templates"].items():
            if templates.setdefault(key, entry) != entry:
                raise AssembleError(f"{source}: two templates named {key[0]}_{key[1]}")

    name = re.match(r'library \("(\w+)"\)', first["library"])
    comment = [f"{name.group(1) if name else 'library'}: assembled by python -m bremlim assemble from the unit "
               f"files in {source}; do not edit.",
               "Each unit file names the command that wrote it. The stamps of the units:"]
    comment += [f"  {part['cell'][0]} {part['comment'][2].removeprefix('Stamp: ')}" for part in parts]
    for part in parts:
        comment += [line for line in part["comment"][UNIT_HEAD:] if line not in comment]
    lines = ["/*", *(f" * {line}" for line in comment), " */", first["library"]]
    body = [line for item in first["header"] for line in item]
    body += [maps[key] for key in sorted(maps)]
    for key in sorted(templates, key=lambda key: _template_order(key, templates[key][0])):
        body += templates[key][1]
    for part in parts:
        body += part["cell"][1]
    lines += [f"  {line}" for line in body]
    lines.append("}")
    return "\n".join(lines) + "\n"


def present_rows(path, flavour, corner):
    """Cells whose absence from a library a row of the pending list states."""
    rows = pending.parse(Path(path).read_text())
    pattern = re.compile(rf"^lpflow_{flavour}:liberty:(\w+)/{re.escape(corner)}/present$")
    return {match.group(1) for key, _ in rows if (match := pattern.match(key))}


def library(units_root, out, flavour, corner, pending_path=None, cells=None):
    """Write the whole library of a flavour and corner, and put its records where the benches read them.

    With cells, the library holds those cells alone and no pending file is read. Without, every cell of the
    library must have a unit file or stand on the pending file as not present.
    """
    folder = units.unit_folder(units_root, flavour, corner)
    found = {path.stem for path in folder.glob("*.lib")}
    built = [cell for cell in ALL_CELLS if cell in found]
    if cells is not None:
        unknown = [cell for cell in cells if cell not in ALL_CELLS]
        if unknown:
            raise AssembleError(f"{', '.join(unknown)} is not a cell of the library; --cells takes "
                                f"{', '.join(ALL_CELLS)}")
        missing = [cell for cell in cells if cell not in found]
        if missing and not built:
            raise AssembleError(f"{folder} holds no unit file, of {', '.join(missing)} or any other cell; "
                                f"--flavours names the flavours that were built")
        if missing:
            raise AssembleError(f"{folder} has no unit file of {', '.join(missing)}; it holds units of "
                                f"{', '.join(built)}")
        chosen = list(cells)
    else:
        if not found:
            raise AssembleError(f"{folder} holds no unit file; python -m bremlim characterise --flavour {flavour} "
                                f"--corner {corner} --out {units_root} writes them")
        absent = present_rows(pending_path, flavour, corner)
        missing = [cell for cell in ALL_CELLS if cell not in found and cell not in absent]
        if missing:
            raise AssembleError(f"{folder} has no unit file of {', '.join(missing)}, and {pending_path} does not "
                                f"list {'it' if len(missing) == 1 else 'them'} as not present; to assemble the "
                                f"cells built, name them with --cells {' '.join(built)}")
        listed = sorted(found & absent)
        if listed:
            raise AssembleError(f"{', '.join(listed)} stands on {pending_path} as not present, yet {folder} "
                                f"holds it")
        chosen = sorted(found)
    text = assemble([folder / f"{cell}.lib" for cell in chosen], folder.as_posix())
    out = Path(out) / flavour
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{units.library_name(flavour, corner)}.lib"
    target.write_text(text)
    records = sorted(folder.glob("*.json")) if cells is None else \
        sorted(path for cell in chosen for path in folder.glob(f"{cell}.*.json"))
    for path in records:
        shutil.copyfile(path, out / path.name)
    return target, len(chosen)
