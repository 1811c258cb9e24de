"""Kit files and the shipped Liberty, read through a JSON cache."""

import functools
import hashlib
import json
import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import ArithExpression, EscapedString, NameBitSelection, WithUnit

from ..errors import BremlimError

LIBRARY = "sky130_fd_sc_hd"
DEFAULT_PDK_ROOT = Path("/opt/pdk")
DEFAULT_CACHE = Path("build/kit")

REQUIRED_HEADER = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_max_transition",
    "nom_voltage",
    "nom_temperature",
    "nom_process",
    "default_operating_conditions",
    "operating_conditions",
)

# Raise this whenever the converted form changes, to keep stale cache files out.
CACHE_FORMAT = 1

_UNIT_BASES = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "leakage_power_unit": "W",
    "capacitive_load_unit": "F",
}
_PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_SEQUENTIAL_GROUPS = ("latch", "ff", "latch_bank", "ff_bank")

_TOKEN = re.compile(r'"[^"\\]*(?:\\.[^"\\]*)*"|/\*.*?\*/|//[^\n]*|[{}]|"|/\*', re.S)
_GROUP_HEAD = re.compile(r"(\w+)\s*\(([^(){};]*)\)\s*\Z")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class KitError(BremlimError):
    pass


@dataclass(frozen=True)
class Kit:
    root: Path

    @property
    def library_root(self) -> Path:
        return self.root / "libs.ref" / LIBRARY

    @property
    def cell_spice(self) -> Path:
        return _existing(self.library_root / "spice" / f"{LIBRARY}.spice")

    @property
    def gds(self) -> Path:
        return _existing(self.library_root / "gds" / f"{LIBRARY}.gds")

    @property
    def lef(self) -> Path:
        return _existing(self.library_root / "lef" / f"{LIBRARY}.lef")

    @property
    def techlef(self) -> Path:
        return _existing(self.library_root / "techlef" / f"{LIBRARY}__nom.tlef")

    @property
    def models(self) -> Path:
        return _existing(self.root / "libs.tech" / "combined")

    def mag(self, cell: str) -> Path:
        return _existing(self.library_root / "mag" / f"{cell}.mag")

    def liberty(self, corner: str) -> Path:
        return _existing(self.library_root / "lib" / f"{LIBRARY}__{corner}.lib")


def _existing(path: Path) -> Path:
    if not path.exists():
        raise KitError(f"kit file {path} is missing")
    return path


def find_kit(name: str = "sky130A", pdk_root: str | os.PathLike | None = None) -> Kit:
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT") or None
    if pdk_root is None:
        if not DEFAULT_PDK_ROOT.is_dir():
            raise KitError(f"kit {name} cannot be found: PDK_ROOT is not set "
                           f"and {DEFAULT_PDK_ROOT} does not exist")
        pdk_root = DEFAULT_PDK_ROOT

    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} not found: {root} is not a folder")
    return Kit(root)


def lef_block(text: str, start: str, end: str) -> str | None:
    """Body of a LEF block between a line matching start and one matching end, or None."""
    match = re.search(rf"^\s*{start}\s*$(.*?)^\s*{end}\s*$", text, re.M | re.S)
    return None if match is None else match.group(1)


def cell_area_from_lef(kit: Kit, cell: str) -> float:
    name = re.escape(cell)
    macro = lef_block(kit.lef.read_text(), rf"MACRO\s+{name}", rf"END\s+{name}")
    if macro is None:
        raise KitError(f"{kit.lef} has no MACRO {cell}")

    size = re.search(rf"^\s*SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;", macro, re.M)
    if size is None:
        raise KitError(f"MACRO {cell} in {kit.lef} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


# Cache


def _cached(path: Path, part: str, cache_dir, convert):
    try:
        status = path.stat()
    except OSError as error:
        raise KitError(f"cannot read Liberty file {path}: {error}") from error

    signature = f"{path.resolve()}\n{status.st_size}\n{status.st_mtime_ns}\n{part}\n{CACHE_FORMAT}"
    cache_file = Path(cache_dir) / f"{hashlib.sha256(signature.encode()).hexdigest()}.json"
    if cache_file.exists():
        return json.loads(cache_file.read_text())

    data = convert(path, status)

    # Write through a temporary file so parallel workers never read half a file.
    cache_file.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=cache_file.parent, suffix=".tmp", delete=False) as handle:
        json.dump(data, handle)
    os.replace(handle.name, cache_file)
    return data


def read_header(liberty_path: str | os.PathLike, cache_dir: str | os.PathLike = DEFAULT_CACHE) -> dict:
    return _cached(Path(liberty_path), "header", cache_dir, _convert_header)


def read_cell(liberty_path: str | os.PathLike, cell: str,
              cache_dir: str | os.PathLike = DEFAULT_CACHE) -> dict:
    return _cached(Path(liberty_path), f"cell {cell}", cache_dir,
                  lambda path, status: _convert_cell(path, status, cell))


def cell_names(liberty_path: str | os.PathLike, cache_dir: str | os.PathLike = DEFAULT_CACHE) -> list:
    """Every cell of a Liberty file, in file order."""
    return _cached(Path(liberty_path), "cells", cache_dir,
                   lambda path, status: list(_cell_spans(str(path.resolve()), status.st_size, status.st_mtime_ns)))


# Cutting groups out of the text


def _top_groups(text: str, path: Path):
    """Yield (keyword, arguments, start, body_start, end) of the library and of each group directly inside it.

    The library itself is yielded when it opens, with end None, and again when it closes.
    """
    opened = []
    for match in _TOKEN.finditer(text):
        token = match.group()
        if token == "{":
            # Only the library and its direct children need their names.
            if len(opened) <= 1:
                keyword, arguments, start = _group_head(text, match.start(), path)
            else:
                keyword, arguments, start = None, [], match.start()
            opened.append((keyword, arguments, start, match.end()))
            if len(opened) == 1:
                if keyword != "library":
                    raise KitError(f"{path}: top-level group is {keyword}, not library")
                yield keyword, arguments, start, match.end(), None
        elif token == "}":
            if not opened:
                raise KitError(f"{path}: unbalanced closing brace at line {_line_of(text, match.start())}")
            group = opened.pop()
            if len(opened) <= 1:
                yield *group, match.end()
        elif token in ('"', "/*"):
            raise KitError(f"{path}: unterminated string or comment at line {_line_of(text, match.start())}")
    if opened:
        raise KitError(f"{path}: {len(opened)} group(s) left open at the end of the file")


def _group_head(text: str, brace: int, path: Path):
    head = _GROUP_HEAD.search(text, max(0, brace - 2000), brace)
    if head is None:
        raise KitError(f"{path}: brace without a group name at line {_line_of(text, brace)}")
    arguments = [argument.strip().strip('"') for argument in head.group(2).split(",") if argument.strip()]
    return head.group(1), arguments, head.start()


def _line_of(text: str, offset: int) -> int:
    return text.count("\n", 0, offset) + 1


def _header_text(text: str, path: Path):
    """Return the library name, the header body and the line the body starts on."""
    name = body_start = None
    for keyword, arguments, start, body, end in _top_groups(text, path):
        if keyword == "library" and end is None:
            name = arguments[0] if arguments else ""
            body_start = body
            continue
        if keyword == "cell":
            return name, text[body_start:start], _line_of(text, body_start)
        if keyword == "library":
            return name, text[body_start:end - 1], _line_of(text, body_start)
    raise KitError(f"{path} has no library group")


@functools.lru_cache(maxsize=8)
def _cell_spans(path: str, size: int, mtime_ns: int) -> dict:
    text = Path(path).read_text()
    spans = {}
    for keyword, arguments, start, _, end in _top_groups(text, Path(path)):
        if keyword != "cell" or not arguments:
            continue
        if arguments[0] in spans:
            raise KitError(f"{path} holds cell {arguments[0]} twice")
        spans[arguments[0]] = (start, end)
    return spans


def _parse_piece(name: str, body: str, first_line: int, path: Path, what: str):
    # The wrapper adds one line ahead of the body, hence the offset in the message.
    wrapped = f'library ("{name}") {{\n{body}\n}}\n'
    try:
        return parse_liberty(wrapped)
    except LibertyParserError as error:
        line = getattr(error, "line_num", None)
        where = f" near line {first_line + line - 1}" if line else ""
        detail = getattr(error, "e", error)
        raise KitError(f"{path}: cannot parse {what}{where}: {detail!r}") from error


# Header


def _convert_header(path: Path, status) -> dict:
    text = path.read_text()
    name, body, first_line = _header_text(text, path)
    library = _parse_piece(name, body, first_line, path, "the library header")

    values = {}
    for attribute in library.attributes:
        values.setdefault(attribute.name, []).append(attribute.value)
    conditions = {group.args[0]: group for group in library.get_groups("operating_conditions") if group.args}

    missing = [key for key in REQUIRED_HEADER if key not in values and key != "operating_conditions"]
    if not conditions:
        missing.append("operating_conditions")
    if missing:
        raise KitError(f"{path}: header lacks {', '.join(missing)}")

    def single(key):
        if len(values[key]) != 1:
            raise KitError(f"{path}: header gives {key} {len(values[key])} times")
        return values[key][0]

    header = {"library_name": _plain(library.args[0]) if library.args else name}

    # Units as SI scale factors
    for key in _UNIT_BASES:
        header[key] = _unit_scale(key, single(key), path)

    # Thresholds, derate and nominal point
    for key in REQUIRED_HEADER:
        if key in _UNIT_BASES or key.endswith("operating_conditions"):
            continue
        header[key] = _number(single(key), key, path)

    default = _text_value(single("default_operating_conditions"), "default_operating_conditions", path)
    header["default_operating_conditions"] = default
    if default not in conditions:
        raise KitError(f"{path}: header lacks operating_conditions {default}, "
                       "which default_operating_conditions names")
    group = conditions[default]
    header["operating_conditions"] = {"name": default}
    for key in ("voltage", "temperature", "process"):
        if key not in group:
            raise KitError(f"{path}: operating_conditions {default} lacks {key}")
        header["operating_conditions"][key] = _number(group[key], f"operating_conditions {key}", path)

    header["voltage_map"] = {}
    for entry in values.get("voltage_map", []):
        if not isinstance(entry, list) or len(entry) != 2:
            raise KitError(f"{path}: voltage_map {entry!r} is not a name and a voltage")
        supply = _text_value(entry[0], "voltage_map", path)
        header["voltage_map"][supply] = _number(entry[1], "voltage_map", path)

    waveforms = library.get_groups("normalized_driver_waveform")
    if waveforms:
        header["normalized_driver_waveform"] = _driver_waveform(waveforms[0], path)
        header["driver_waveforms"] = [_driver_waveform(group, path) for group in waveforms]

    header["templates"] = {}
    for group in library.groups:
        if group.group_name.endswith("_template") and group.args:
            kind = header["templates"].setdefault(group.group_name, {})
            kind[_plain(group.args[0])] = _template(group, path)
    return header


def _unit_scale(key: str, value, path: Path) -> float:
    if key == "capacitive_load_unit":
        if not isinstance(value, list) or len(value) != 2:
            raise KitError(f"{path}: capacitive_load_unit {value!r} is not a number and a unit")
        size, symbol = _number(value[0], key, path), _text_value(value[1], key, path)
    else:
        if isinstance(value, WithUnit):
            value = f"{value.value}{value.unit}"
        quantity = re.fullmatch(rf"\s*({NUMBER})\s*([A-Za-z]+)\s*", _text_value(value, key, path))
        if quantity is None:
            raise KitError(f"{path}: {key} {value!r} is not a number and a unit")
        size, symbol = float(quantity.group(1)), quantity.group(2)

    # Liberty writes capacitance as "pf" or "ff", so the base letter is matched in either case.
    base = _UNIT_BASES[key]
    prefix = symbol[: -len(base)]
    if not symbol.lower().endswith(base.lower()) or prefix not in _PREFIXES:
        raise KitError(f"{path}: {key} unit {symbol!r} is not a known multiple of {base}")
    return size * _PREFIXES[prefix]


def _driver_waveform(group, path: Path) -> dict:
    table = _lookup_table(group, path)
    name = group.get("driver_waveform_name")
    table["driver_waveform_name"] = None if name is None else _text_value(name, "driver_waveform_name", path)
    return table


def _template(group, path: Path) -> dict:
    result = {"kind": group.group_name}
    for attribute in group.attributes:
        if attribute.name.startswith("index_"):
            result[attribute.name] = _numbers(attribute.value, attribute.name, path)
        else:
            result[attribute.name] = _plain(attribute.value)
    return result


# Cells


def _convert_cell(path: Path, status, cell: str) -> dict:
    spans = _cell_spans(str(path.resolve()), status.st_size, status.st_mtime_ns)
    if cell not in spans:
        raise KitError(f"{path} has no cell {cell}")
    start, end = spans[cell]

    text = path.read_text()
    library = _parse_piece("cell", text[start:end], _line_of(text, start), path, f"cell {cell}")
    group = library.get_group("cell")

    data = {"name": cell, "attributes": {}, "pg_pins": [], "leakage_power": [], "pins": {}}
    others = []
    for key, value in _attributes(group, path).items():
        if key in ("area", "cell_leakage_power"):
            data[key] = _number(value, key, path)
        else:
            data["attributes"][key] = value
    if "area" not in data:
        raise KitError(f"{path}: cell {cell} has no area")

    for child in group.groups:
        kind = child.group_name
        if kind == "pg_pin":
            data["pg_pins"].append({"name": _plain(child.args[0]), **_attributes(child, path)})
        elif kind == "leakage_power":
            leakage = _attributes(child, path)
            leakage["value"] = _number(leakage.get("value"), "leakage_power value", path)
            data["leakage_power"].append(leakage)
        elif kind in ("pin", "bus"):
            for name in child.args:
                data["pins"][_plain(name)] = _pin(child, path)
        elif kind in _SEQUENTIAL_GROUPS:
            if "sequential" in data:
                raise KitError(f"{path}: cell {cell} has more than one latch or flip-flop group")
            data["sequential"] = {"kind": kind, "names": [_plain(name) for name in child.args],
                                  **_attributes(child, path)}
        else:
            others.append(_generic(child))
    if others:
        data["groups"] = others
    return data


def _pin(group, path: Path) -> dict:
    data = _attributes(group, path)
    data["timing"] = []
    data["internal_power"] = []
    others = []
    for child in group.groups:
        if child.group_name in ("timing", "internal_power"):
            data[child.group_name].append(_arc(child, path))
        else:
            others.append(_generic(child))
    if others:
        data["groups"] = others
    return data


def _arc(group, path: Path) -> dict:
    data = _attributes(group, path)
    data["tables"] = {}
    others = []
    for child in group.groups:
        if "values" not in child:
            others.append(_generic(child))
        elif child.group_name in data["tables"]:
            raise KitError(f"{path}: {group.group_name} group holds {child.group_name} twice")
        else:
            data["tables"][child.group_name] = _lookup_table(child, path)
    if others:
        data["groups"] = others
    return data


def _lookup_table(group, path: Path) -> dict:
    table = {"template": _plain(group.args[0]) if group.args else None}
    for key in ("index_1", "index_2", "index_3"):
        if key in group:
            table[key] = _numbers(group[key], key, path)
    rows = group["values"]
    if not isinstance(rows, list):
        rows = [rows]
    table["values"] = [_numbers([row], f"{group.group_name} values", path) for row in rows]
    return table


def _generic(group) -> dict:
    return {
        "group": group.group_name,
        "arguments": [_plain(argument) for argument in group.args],
        "attributes": [[attribute.name, _plain(attribute.value)] for attribute in group.attributes],
        "groups": [_generic(child) for child in group.groups],
    }


def _attributes(group, path: Path) -> dict:
    result = {}
    for attribute in group.attributes:
        if attribute.name in result:
            raise KitError(f"{path}: {group.group_name} {group.args} gives {attribute.name} twice")
        result[attribute.name] = _plain(attribute.value)
    return result


# Values


def _plain(value):
    if isinstance(value, list):
        return [_plain(item) for item in value]
    if isinstance(value, (EscapedString, ArithExpression)):
        return value.value
    if isinstance(value, (WithUnit, NameBitSelection)):
        return str(value)
    if isinstance(value, bool) or value is None:
        return value
    if isinstance(value, (int, float)):
        return float(value)
    return str(value)


def _number(value, name: str, path: Path) -> float:
    text = _plain(value)
    try:
        return float(text)
    except (TypeError, ValueError):
        raise KitError(f"{path}: {name} {text!r} is not a number") from None


def _numbers(value, name: str, path: Path) -> list:
    result = []
    for item in value if isinstance(value, list) else [value]:
        item = _plain(item)
        if isinstance(item, float):
            result.append(item)
            continue
        for field in re.split(r"[,\s]+", str(item).strip()):
            result.append(_number(field, name, path))
    return result


def _text_value(value, name: str, path: Path) -> str:
    if not isinstance(value, (EscapedString, str)):
        raise KitError(f"{path}: {name} {_plain(value)!r} is not a name")
    return _plain(value)
