"""Headless Magic runs on the kit layouts, and the extraction files they leave."""

import functools
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..sim import spice
from .kit import KitError
from ..errors import BremlimError

MAGIC = "magic"
MODES = ("c", "rc", "rc_output")

# Magic warns about the open-file limit on every start, which is no failure of ours.
_BENIGN = re.compile(r"^WARNING: RLIMIT_NOFILE is above")
_UNIT_SCRIPT = ["set unit [open unit.txt w]", "puts $unit [cif scale out]", "close $unit"]
_NET_STATISTICS = re.compile(r"Total Nets: (\d+)\s+Nets extracted: (\d+) \([^)]*\)\s+Nets output: (\d+)")


class MagicError(BremlimError, RuntimeError):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    use: str
    direction: str


@functools.lru_cache(maxsize=1)
def version():
    try:
        result = subprocess.run([MAGIC, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MagicError(f"cannot start {MAGIC}: {error}") from None
    match = re.search(r"\b(\d+\.\d+\.\d+)\b", result.stdout)
    if result.returncode != 0 or not match:
        raise MagicError(f"{MAGIC} --version printed no version")
    return match.group(1)


def magicrc(kit):
    path = kit.root / "libs.tech" / "magic" / f"{kit.root.name}.magicrc"
    if not path.is_file():
        raise MagicError(f"kit Magic startup file {path} is missing")
    return path


def _port_lines(text, net=None):
    """(label fields, port fields) of every port label in a layout's text, of one net where given."""
    lines = text.splitlines()
    for label, port in zip(lines, lines[1:]):
        fields = label.split()
        if re.match(r"[fr]label\s", label) and port.startswith("port ") and (net is None or fields[-1] == net):
            yield fields, port.split()


def pins(mag_path):
    """Pins of a layout from its port labels, in port order."""
    found = {}
    for label, port in _port_lines(Path(mag_path).read_text(errors="replace")):
        use, direction = (port[3:5] + ["", ""])[:2]
        found.setdefault(label[-1], (int(port[1]), Pin(label[-1], use, direction)))
    return [pin for _, pin in sorted(found.values(), key=lambda item: item[0])]


def port_labels(text, net):
    """Rectangles (layout units) of the port labels of a net, in file order."""
    return [tuple(int(value) for value in label[3:7]) for label, _ in _port_lines(text, net)]


# scripts

def _script(cell, mode, net, netlist):
    lines = [
        "crashbackups stop",
        f"load ./{cell}.mag",
        "select top cell",
        "extract path .",
        "extract all",
        *_UNIT_SCRIPT,
    ]
    if mode != "c":
        lines += ["ext2sim labels on", "ext2sim"]
        if mode == "rc_output":
            lines.append(f"extresist include {{{net}}}")
        lines.append("extresist all")
    if netlist:
        lines += [
            "ext2spice format ngspice",
            "ext2spice scale off",
            "ext2spice subcircuit top on",
            "ext2spice merge none",
            "ext2spice cthresh 0",
            f"ext2spice extresist {'off' if mode == 'c' else 'on'}",
            f"ext2spice -o {cell}.spice",
        ]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


@functools.lru_cache(maxsize=4)
def unit_um(kit):
    """Microns per layout unit, as Magic reports it for the kit's technology."""
    parent = spice.BUILD / "magic"
    parent.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="unit.", dir=parent)).resolve()
    (folder / "unit.tcl").write_text("\n".join(_UNIT_SCRIPT + ["quit -noprompt", ""]))
    environment = dict(os.environ, PDK_ROOT=str(kit.root.parent))
    try:
        subprocess.run([MAGIC, "-dnull", "-noconsole", "-rcfile", str(magicrc(kit)), "unit.tcl"], cwd=folder,
                       capture_output=True, env=environment, stdin=subprocess.DEVNULL)
        return round(float((folder / "unit.txt").read_text()), 9)
    except (OSError, ValueError):
        raise MagicError(f"Magic reported no layout unit (see {folder})") from None
    finally:
        if (folder / "unit.txt").is_file():
            shutil.rmtree(folder, ignore_errors=True)


def one_port(text, net, place):
    """Layout text whose net has a single label, a port at place (layout units).

    extresist gives the net's own name to the node at every port label and to the node where the net
    starts, and resistors between such nodes cannot be told apart, so every other label of the net is
    taken out.
    """
    lines = text.splitlines()
    if "<< labels >>" not in lines:
        raise MagicError(f"layout has no port label {net}")
    kept, port_line, layer = [], None, None
    for number, line in enumerate(lines):
        fields = line.split()
        if re.match(r"[fr]label\s", line) and fields[-1] == net:
            if port_line is None and number + 1 < len(lines) and lines[number + 1].startswith("port "):
                port_line, layer = lines[number + 1], fields[1]
            continue
        if line.startswith("port ") and kept and re.match(r"[fr]label\s", lines[number - 1]) \
                and lines[number - 1].split()[-1] == net:
            continue
        kept.append(line)
    if port_line is None:
        raise MagicError(f"layout has no port label {net}")
    x, y = (int(round(value)) for value in place)
    at = kept.index("<< labels >>") + 1
    kept[at:at] = [f"flabel {layer} s {x} {y} {x} {y} 0 FreeSans 200 0 0 0 {net}", port_line]
    return "\n".join(kept) + "\n"


# runs

@dataclass(frozen=True)
class Run:
    folder: Path
    unit_um: float


def run(kit, cell, mode, net=None, netlist=True, port=None):
    """Extract a copy of the kit layout in a run folder of its own under the build folder.

    port, where given, is the one place (x, y in layout units) where the net keeps a port label. The
    caller removes the folder once it has read what it needs (`finish`).
    """
    if mode not in MODES:
        raise MagicError(f"unknown extraction mode {mode!r}, expected one of {', '.join(MODES)}")
    if mode == "rc_output" and not net:
        raise MagicError("rc_output extraction needs the output net")
    try:
        source = kit.mag(cell)
    except KitError as error:
        raise MagicError(f"{cell}: {error}") from None
    if not Path(source).is_file():
        raise MagicError(f"{cell}: layout {source} is missing")
    rcfile = magicrc(kit)

    # Magic writes its .ext files beside the layout it loaded, so it only ever sees a copy.
    parent = spice.BUILD / "magic"
    parent.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{cell}.{mode}.", dir=parent)).resolve()
    text = Path(source).read_text(errors="replace")
    if port is not None:
        text = one_port(text, net, port)
    (folder / f"{cell}.mag").write_text(text)
    (folder / "extract.tcl").write_text(_script(cell, mode, net, netlist))

    environment = dict(os.environ, PDK_ROOT=str(kit.root.parent))
    try:
        result = subprocess.run([MAGIC, "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                                cwd=folder, capture_output=True, text=True, env=environment,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MagicError(f"{cell}: cannot start {MAGIC}: {error}") from None
    log = result.stdout + result.stderr
    (folder / "magic.log").write_text(log)

    where = f"(log in {folder / 'magic.log'})"
    if result.returncode != 0:
        raise MagicError(f"{cell}: Magic {mode} extraction exited with {result.returncode} {where}")
    complaints = [line for line in result.stderr.splitlines() if line.strip() and not _BENIGN.match(line)]
    if complaints:
        raise MagicError(f"{cell}: Magic {mode} extraction reported: {complaints[0].strip()} {where}")
    if mode != "c":
        _check_statistics(cell, mode, result.stdout, where)

    try:
        unit_um = round(float((folder / "unit.txt").read_text()), 9)
    except (OSError, ValueError):
        raise MagicError(f"{cell}: Magic wrote no grid unit {where}") from None
    return Run(folder=folder, unit_um=unit_um)


def _check_statistics(cell, mode, stdout, where):
    counts = _NET_STATISTICS.findall(stdout)
    if len(counts) != 1:
        raise MagicError(f"{cell}: Magic {mode} extraction printed no resistance network summary {where}")
    total, extracted, written = (int(count) for count in counts[0])
    wanted = 1 if mode == "rc_output" else total
    if extracted != wanted or written != wanted:
        raise MagicError(f"{cell}: Magic {mode} extraction wrote {written} of {wanted} resistance networks "
                         f"{where}")


def finish(result):
    shutil.rmtree(result.folder, ignore_errors=True)


# .ext and .res.ext records

def _records(path):
    if not path.is_file():
        raise MagicError(f"Magic wrote no {path.name}")
    for line in path.read_text().splitlines():
        fields = re.findall(r'"[^"]*"|\S+', line)
        if fields:
            yield [field.strip('"') for field in fields]


@dataclass(frozen=True)
class Device:
    model: str
    box: tuple[int, int, int, int]
    width: float
    length: float
    bulk: str
    gate: str
    diffusions: tuple[str, str]


def devices(path, unit_um):
    """Transistors of an .ext file, with width and length in microns."""
    found = []
    for fields in _records(path):
        if fields[0] != "device" or fields[1] != "msubckt":
            continue
        parameters = dict(field.split("=", 1) for field in fields[7:] if "=" in field)
        names = [field for field in fields[7:] if "=" not in field]
        try:
            box = tuple(int(value) for value in fields[3:7])
            width, length = int(parameters["w"]) * unit_um, int(parameters["l"]) * unit_um
            bulk, gate, first, second = names[0], names[1], names[4], names[7]
        except (KeyError, ValueError, IndexError):
            raise MagicError(f"{path.name}: unreadable device record {' '.join(fields)}") from None
        found.append(Device(fields[2], box, round(width, 6), round(length, 6), bulk, gate, (first, second)))
    return found


def substrate(path):
    names = [fields[1] for fields in _records(path) if fields[0] == "substrate"]
    if len(names) != 1:
        raise MagicError(f"{path.name} names {len(names)} substrate nodes")
    return names[0]


def node_capacitance(path):
    """Capacitance (F) of each node of an .ext file to the substrate."""
    found = {}
    for fields in _records(path):
        if fields[0] == "node":
            try:
                found[fields[1]] = float(fields[3]) * 1e-18
            except (ValueError, IndexError):
                raise MagicError(f"{path.name}: unreadable node record {' '.join(fields)}") from None
    return found


def resistance_records(path, unit_um):
    """Nodes, resistors and device records of a .res.ext file.

    Nodes map a name to its places (x, y in microns) and its capacitance (F). A net with several port
    labels gets a node of its name at each of them, and ext2spice makes one node of them all, so a name can
    have more than one place and its capacitance is the sum.
    """
    nodes, resistors, terminals = {}, [], []
    for fields in _records(path):
        kind = fields[0]
        try:
            if kind == "rnode":
                place = (round(int(fields[4]) * unit_um, 6), round(int(fields[5]) * unit_um, 6))
                places, capacitance = nodes.get(fields[1], ((), 0.0))
                if place not in places:
                    places += (place,)
                nodes[fields[1]] = (places, capacitance + float(fields[3]) * 1e-18)
            elif kind == "resist":
                resistors.append((fields[1], fields[2], float(fields[3])))
            elif kind == "device":
                box = tuple(int(value) for value in fields[3:7])
                names = [field for field in fields[7:] if "=" not in field]
                terminals.append((fields[2], box, names[0], names[1], (names[4], names[7])))
        except (ValueError, IndexError):
            raise MagicError(f"{path.name}: unreadable record {' '.join(fields)}") from None
    return nodes, resistors, terminals
