"""Stamps of the build units: a hash of each unit's inputs by content, never by path."""

import ast
import functools
import hashlib
import json
import re
from pathlib import Path

import klayout

from ..em import limits as em_limits
from ..inputs import grids, magic, netlist
from ..sim import records, spice
from ..errors import BremlimError, one_line

PACKAGE = Path(__file__).resolve().parents[1]
BUILD_MODULE = "build/units.py"
LENGTH = 16
STAMP_LINE = re.compile(r"^ \* Stamp: ([0-9a-f]+)$", re.MULTILINE)


class StampError(BremlimError, RuntimeError):
    pass


# package source

def _source(path):
    try:
        return path.read_text()
    except (OSError, ValueError) as error:
        raise StampError(f"{path}: {one_line(error)}") from None


def _parse(path, text):
    try:
        return ast.parse(text, filename=str(path))
    except SyntaxError as error:
        raise StampError(f"{path}, line {error.lineno}: {error.msg}") from None
    except ValueError as error:
        raise StampError(f"{path}: {one_line(error)}") from None


def _module_paths(parts):
    """The file of a module given by its parts under the package, and its __init__ for a package."""
    path = PACKAGE.joinpath(*parts)
    if path.with_suffix(".py").is_file():
        return [path.with_suffix(".py")]
    if (path / "__init__.py").is_file():
        return [path / "__init__.py"]
    return []


def unit_modules(start=BUILD_MODULE):
    """Every module of the package that the unit build imports, directly or through others, lazily too."""
    seen, todo = set(), [PACKAGE / start]
    while todo:
        path = todo.pop()
        if path in seen:
            continue
        seen.add(path)
        here = list(path.relative_to(PACKAGE).parent.parts)
        for node in ast.walk(_parse(path, _source(path))):
            if not isinstance(node, ast.ImportFrom) or not node.level:
                continue
            base = here[:len(here) - (node.level - 1)] if node.level > 1 else list(here)
            if node.module:
                base = base + node.module.split(".")
                todo += _module_paths(base)
            # a name may be a submodule (from .peec import filaments)
            for alias in node.names:
                todo += _module_paths(base + [alias.name])
    return sorted(seen)


def _has_docstring(node):
    first = node.body[0] if node.body else None
    return isinstance(first, ast.Expr) and isinstance(first.value, ast.Constant) and isinstance(first.value.value, str)


@functools.lru_cache(maxsize=None)
def _tree_digest(path, text):
    tree = _parse(path, text)
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)) and _has_docstring(node):
            # a class or function body must keep a statement, a module may be empty
            node.body = node.body[1:] or ([] if isinstance(node, ast.Module) else [ast.Pass()])
    return digest(ast.dump(tree))


def module_digest(path):
    """A hash of a module's syntax tree without its docstrings, so comments, docstrings and layout never count."""
    # every unit hashes the same modules, and a tree costs far more than a read
    path = Path(path)
    return _tree_digest(path, _source(path))


# kit text

def _group_end(text, start):
    depth = 0
    for index in range(text.index("{", start), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise StampError("a Liberty group does not close")


def shipped_texts(liberty_path, cell):
    """The shipped library's header (everything before its first cell) and the cell's own group."""
    text = Path(liberty_path).read_text()
    first = re.search(r'^\s*cell\s*\(\s*"?[\w]+"?\s*\)', text, re.MULTILINE)
    own = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)', text, re.MULTILINE)
    if first is None or own is None:
        raise StampError(f"{liberty_path} has no cell group of {cell}")
    return text[:first.start()], text[own.start():_group_end(text, own.start())]


# grid entries

def grid_entry(grid, cell, section):
    """A cell's part of one section of a grid file: its input key, its arcs and, for EM, its pin access."""
    part = grid[section]
    entry = {"input": part["inputs"].get(cell),
             "arcs": {label: axes for label, axes in part["arcs"].items() if label.startswith(f"{cell} ")}}
    if section == "em":
        access = part["access"].get(cell)
        entry["access"] = None if access is None else list(access["position_nm"])
    return entry


# the stamp

def digest(text):
    return hashlib.sha256(text if isinstance(text, bytes) else text.encode()).hexdigest()


def klayout_version():
    return f"klayout-{klayout.__version__}"


def model_files(found, process):
    """Content hashes of the device model files a deck reads, keyed by their path under the kit."""
    files = spice.included_files(spice.model_block(found.models, process))
    return {str(path.relative_to(found.root)): value for path, value in sorted(files.items())}


def inputs(unit, found, netlist_path, grid_path, strap_path=None, left_out=None):
    """Every input of a unit that shapes its files, as name and content hash.

    unit is (flavour, corner, cell). strap_path is the strap netlist of the EM runs, in the extracted
    flavour only; left_out is the reason its EM table is left out, where it is.
    """
    flavour, corner, cell = unit
    process = corner.split("_")[0]
    header, shipped = shipped_texts(found.liberty(corner), cell)
    grid = grids.read(grid_path, grids.sections_of(flavour))
    parts = {
        "unit": digest(" ".join(unit)),
        "netlist": digest(netlist.body(netlist_path)),
        "kit header": digest(header),
        "kit cell": digest(shipped),
        "cell LEF": digest(found.lef.read_bytes()),
        "grid nldm": digest(json.dumps(grid_entry(grid, cell, "nldm"), sort_keys=True)),
        "grid constraints": digest(json.dumps(grid_entry(grid, cell, "constraints"), sort_keys=True)),
        "ngspice": digest(spice.ngspice_version()),
    }
    for name, value in model_files(found, process).items():
        parts[f"model {name}"] = value
    for template in sorted(spice.DECKS.glob("*.sp")):
        parts[f"deck {template.name}"] = digest(template.read_bytes())
    for path in unit_modules():
        parts[f"module {path.relative_to(PACKAGE).as_posix()}"] = module_digest(path)
    if flavour == "extracted":
        parts["magic"] = digest(magic.version())
        parts["klayout"] = digest(klayout_version())
        parts["limits"] = digest(em_limits.LIMITS.read_bytes())
        parts["grid em"] = digest(json.dumps(grid_entry(grid, cell, "em"), sort_keys=True))
        parts["left out"] = digest(left_out or "")
        if strap_path is not None:
            parts["strap"] = digest(netlist.body(strap_path))
    return parts


def stamp(parts):
    return digest(json.dumps(parts, sort_keys=True))[:LENGTH]


def read_stamp(path):
    """The stamp a unit file carries: the Stamp line of a Liberty comment, or the stamp key of a record."""
    path = Path(path)
    try:
        text = path.read_text()
        if path.suffix == ".lib":
            found = STAMP_LINE.search(text)
            if found is None:
                raise ValueError("no Stamp line in its header comment")
            return found.group(1)
        value = records.load(path).get("stamp")
        if not isinstance(value, str) or not re.fullmatch(r"[0-9a-f]+", value):
            raise ValueError("no stamp key")
        return value
    except records.RecordError as error:
        raise StampError(str(error)) from None
    except (OSError, ValueError, AttributeError) as error:
        raise StampError(f"{path}: {error}") from None
