"""Stamps of the build units: by code in any folder, blind to comments and benches, checked on every unit."""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bremlim.build import stamp, unitcheck
from bremlim.inputs import grids, kit

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).parents[1]
CORNER = "tt_025C_1v80"
PENDING = ROOT / "signoff" / "pending"
UNITS = [("plain", "sky130_fd_sc_hd__lpflow_inputiso1p_1"), ("extracted", "sky130_fd_sc_hd__lpflow_clkbufkapwr_8")]

# edits of the package in a clone, each as (module, old text, new text), undone before the next
EDITS = {
    "comment": [("em/limits.py", "TIE = 1e-6\n", "TIE = 1e-6  # a tie\n\n# an added comment\n")],
    "docstring": [
        ("timing/arcs.py", '"""What the combinational cells', '"""What the cells'),
        ("timing/arcs.py", '"""A DC source per pin, named v_PIN, from pin names to volts."""',
         '"""A DC source per pin (v_PIN).\n\n    Keyed by pin name, in volts.\n    """'),
    ],
    "constant": [("em/limits.py", "TIE = 1e-6\n", "TIE = 2e-6\n")],
    "bench": [("bench.py", "STRAP_BOUND_PCT = 5.0\n", "STRAP_BOUND_PCT = 4.0\n# an added comment\n")],
}

# Run inside a clone: the stamps of the units as committed, after each edit and with each tool version faked.
PROBE = """
import json, sys
from pathlib import Path
import bremlim
from bremlim.build import stamp, unitcheck, units
from bremlim.inputs import grids, kit, magic
from bremlim.sim import spice

CORNER = "tt_025C_1v80"
found = kit.find_kit()
left_out = grids.read_left_out("grids/em_left_out")

# netlists once, with the real tool versions
setups = []
for flavour, cell in json.loads(sys.argv[1]):
    grid_path = grids.library_grid("grids", units.library_name(flavour, CORNER))
    grid = grids.read(grid_path, ("nldm", "em") if flavour == "extracted" else ("nldm",))
    netlist_path, strap_path = unitcheck.unit_netlists(found, flavour, cell, grid, grid_path, left_out,
                                                       "build/extracted", "build/strap")
    setups.append(((flavour, CORNER, cell), netlist_path, grid_path, strap_path))

def stamps():
    return {" ".join(unit[::2]): stamp.stamp(stamp.inputs(unit, found, *paths)) for unit, *paths in setups}

def edited(changes):
    texts = {}
    for module, old, new in changes:
        path = Path(bremlim.__file__).parent / module
        texts.setdefault(path, path.read_text())
        text = path.read_text()
        assert text.count(old) == 1, f"{module} holds {old!r} {text.count(old)} times"
        path.write_text(text.replace(old, new))
    try:
        return stamps()
    finally:
        for path, text in texts.items():
            path.write_text(text)

def faked(owner, name, version):
    real = getattr(owner, name)
    setattr(owner, name, lambda: version)
    try:
        return stamps()
    finally:
        setattr(owner, name, real)

result = {"package": bremlim.__file__, "as committed": stamps()}
for label, changes in json.loads(sys.argv[2]).items():
    result[label] = edited(changes)
result["ngspice"] = faked(spice, "ngspice_version", "ngspice-0")
result["magic"] = faked(magic, "version", "0.0.0")
result["klayout"] = faked(stamp, "klayout_version", "klayout-0.0.0")
result["as committed again"] = stamps()
print(json.dumps(result))
"""


def clone(folder):
    """A clone of the checkout as it stands, with its uncommitted edits and new files, so today's code runs."""
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(folder)], check=True, timeout=120)
    edits = subprocess.run(["git", "diff", "HEAD", "--binary"], cwd=ROOT, capture_output=True, check=True).stdout
    if edits:
        subprocess.run(["git", "apply"], cwd=folder, input=edits, capture_output=True, check=True)
    added = subprocess.run(["git", "ls-files", "--others", "--exclude-standard", "-z"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout
    for name in filter(None, added.split("\0")):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, folder / name)


def clone_stamps(folder):
    clone(folder)
    result = subprocess.run([sys.executable, "-c", PROBE, json.dumps(UNITS), json.dumps(EDITS)], cwd=folder,
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stderr
    found = json.loads(result.stdout.strip().splitlines()[-1])
    assert Path(found["package"]).resolve().is_relative_to(folder.resolve())
    return found


@pytest.fixture(scope="module")
def clones(tmp_path_factory):
    return clone_stamps(tmp_path_factory.mktemp("first") / "bremlim"), \
        clone_stamps(tmp_path_factory.mktemp("second") / "elsewhere" / "bremlim")


def test_two_clones_give_equal_stamps(clones):
    first, second = clones
    assert first["as committed"] == second["as committed"]
    assert len(set(first["as committed"].values())) == len(UNITS)
    assert {key: value for key, value in first.items() if key != "package"} == \
        {key: value for key, value in second.items() if key != "package"}


@pytest.mark.parametrize("label", ["comment", "docstring", "bench"])
def test_an_edit_outside_the_code_of_a_stamped_module_leaves_the_stamps(clones, label):
    first, _ = clones
    assert first[label] == first["as committed"]


@pytest.mark.parametrize("label", ["constant", "ngspice"])
def test_a_changed_constant_or_ngspice_moves_every_stamp(clones, label):
    first, _ = clones
    for unit, value in first[label].items():
        assert value != first["as committed"][unit], unit


@pytest.mark.parametrize("label", ["magic", "klayout"])
def test_a_changed_layout_tool_moves_the_extracted_stamps_alone(clones, label):
    first, _ = clones
    for unit, value in first[label].items():
        assert (value != first["as committed"][unit]) == unit.startswith("extracted "), unit


def test_the_probe_undoes_its_edits(clones):
    first, _ = clones
    assert first["as committed again"] == first["as committed"]


def test_modules_of_the_unit_build():
    names = {path.relative_to(stamp.PACKAGE).as_posix() for path in stamp.unit_modules()}
    assert {"build/units.py", "build/stamp.py", "em/limits.py", "em/tables.py", "em/access.py",
            "timing/characterise.py", "timing/arcs.py", "strap/layout.py", "peec/crowding.py", "peec/__init__.py",
            "peec/filaments.py"} <= names
    assert not names & {"bench.py", "cli.py", "build/pending.py", "build/assemble.py", "build/unitcheck.py",
                        "reports/cells.py", "reports/histograms.py"}


# the tree hash

MODULE = '''"""A module."""

LIMIT = 1.5


class Figure:
    """A figure."""


def scaled(value):
    """Scaled by the limit."""
    return value * LIMIT

NOTE = "a string after the first statement is code"
'''


@pytest.mark.parametrize("old, new, moves", [
    ("LIMIT = 1.5\n", "LIMIT = 1.5  # in volts\n\n# a comment\n", False),
    ('"""A module."""', '"""Another module.\n\nWith more lines.\n"""', False),
    ('"""A figure."""', "pass", False),
    ('"""Scaled by the limit."""', '"""Scaled."""', False),
    ("    return value", "\n    return  value", False),
    ("LIMIT = 1.5", "LIMIT = 1.6", True),
    ("code", "code too", True),
    ("value * LIMIT", "LIMIT * value", True),
])
def test_the_tree_hash_sees_code_alone(tmp_path, old, new, moves):
    path = tmp_path / "module.py"
    path.write_text(MODULE)
    before = stamp.module_digest(path)
    assert MODULE.count(old) == 1
    path.write_text(MODULE.replace(old, new))
    assert (stamp.module_digest(path) != before) == moves


def test_a_garbled_module_is_named(tmp_path, monkeypatch):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "units.py").write_text("from ..garbled import LIMIT\n")
    garbled = tmp_path / "garbled.py"
    garbled.write_text("LIMIT = (1.5\n")
    with pytest.raises(stamp.StampError, match=re.escape(f"{garbled}, line 1")):
        stamp.module_digest(garbled)
    monkeypatch.setattr(stamp, "PACKAGE", tmp_path)
    with pytest.raises(stamp.StampError, match=re.escape(str(garbled))):
        stamp.unit_modules()


# the check of the committed units

@pytest.fixture(scope="module")
def found():
    return kit.find_kit()


def copy_units(tmp_path, flavour="plain"):
    source = ROOT / "liberty" / flavour / CORNER
    target = tmp_path / "units" / flavour / CORNER
    shutil.copytree(source, target)
    return tmp_path / "units", target


def test_the_committed_plain_units_hold(tmp_path, found):
    root, _ = copy_units(tmp_path)
    assert unitcheck.check_flavour(found, "plain", CORNER, root, PENDING, {}, log=lambda line: None) == []


@pytest.mark.parametrize("damage, message", [
    ("stale", "has stamp 0123456789abcdef, today's inputs give"),
    ("missing", "No such file"),
    ("garbled", "Expecting value"),
    ("no-stamp-line", "no Stamp line"),
    ("stray", "is not a file of the unit"),
])
def test_a_damaged_unit_is_named(tmp_path, found, damage, message):
    root, folder = copy_units(tmp_path)
    cell = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
    library, record = folder / f"{cell}.lib", folder / f"{cell}.current.json"
    if damage == "stale":
        text = library.read_text()
        library.write_text(text.replace(stamp.read_stamp(library), "0123456789abcdef", 1))
    elif damage == "missing":
        record.unlink()
    elif damage == "garbled":
        record.write_text("not a record")
    elif damage == "no-stamp-line":
        library.write_text("\n".join(line for line in library.read_text().splitlines() if "Stamp:" not in line))
    else:
        (folder / f"{cell}.em.json").write_text("{}")
    problems = unitcheck.check_flavour(found, "plain", CORNER, root, PENDING, {}, log=lambda line: None)
    assert len(problems) == 1 and problems[0].startswith(f"plain {cell}: ") and message in problems[0]


def test_a_unit_missing_with_no_pending_row_is_named(tmp_path, found):
    root, folder = copy_units(tmp_path)
    for path in folder.glob("sky130_fd_sc_hd__lpflow_isobufsrc_16.*"):
        path.unlink()
    problems = unitcheck.check_flavour(found, "plain", CORNER, root, PENDING, {}, log=lambda line: None)
    assert len(problems) == 2 and all("isobufsrc_16" in problem for problem in problems)


def test_a_sampled_unit_with_no_grid_entry_is_named(tmp_path):
    sample = tmp_path / "ci_sample"
    sample.write_text("plain sky130_fd_sc_hd__lpflow_inputiso1p_1\nextracted case_latch_1\n")
    problems = unitcheck.check_sample(sample, ROOT / "liberty", CORNER, grids.read_left_out(ROOT / "grids" / "em_left_out"))
    assert problems and all("case_latch_1" in problem for problem in problems)
    assert any("no entry in the grid file" in problem for problem in problems)


def test_the_committed_sample_is_whole():
    left_out = grids.read_left_out(ROOT / "grids" / "em_left_out")
    assert unitcheck.check_sample(ROOT / "grids" / "ci_sample", ROOT / "liberty", CORNER, left_out) == []


def test_a_stale_unit_stops_the_command_naming_make_libraries(tmp_path):
    root, folder = copy_units(tmp_path)
    library = folder / "sky130_fd_sc_hd__lpflow_inputiso1p_1.lib"
    library.write_text(library.read_text().replace(stamp.read_stamp(library), "0123456789abcdef", 1))
    result = subprocess.run([sys.executable, "-m", "bremlim", "stamps", "--units", str(root), "--flavours", "plain"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 2 and "inputiso1p_1" in lines[0] and "run make libraries" in lines[1]
    assert "Traceback" not in result.stderr
