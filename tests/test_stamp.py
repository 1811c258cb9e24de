"""Stamps of the build units: by content in any folder, blind to the benches, and checked on every unit."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bremlim import grids, kit, stamp, unitcheck

ROOT = Path(__file__).parents[1]
CORNER = "tt_025C_1v80"
PENDING = ROOT / "signoff" / "pending"
UNITS = [("plain", "sky130_fd_sc_hd__lpflow_inputiso1p_1"), ("extracted", "sky130_fd_sc_hd__lpflow_clkbufkapwr_8")]

# Run inside a clone: the stamps of two units, then again after an edit of bench.py and after one of em.py.
PROBE = """
import json, sys
from pathlib import Path
import bremlim
from bremlim import grids, kit, stamp, unitcheck, units

found = kit.find_kit()
left_out = grids.read_left_out("grids/em_left_out")

def stamps():
    values = {}
    for flavour, cell in json.loads(sys.argv[1]):
        grid_path = grids.library_grid("grids", units.library_name(flavour, "tt_025C_1v80"))
        grid = grids.read(grid_path, ("nldm", "em") if flavour == "extracted" else ("nldm",))
        netlist_path, strap_path = unitcheck.unit_netlists(found, flavour, cell, grid, grid_path, left_out,
                                                           "build/extracted", "build/strap")
        parts = stamp.inputs((flavour, "tt_025C_1v80", cell), found, netlist_path, grid_path, strap_path)
        values[f"{flavour} {cell}"] = stamp.stamp(parts)
    return values

result = {"package": bremlim.__file__, "as committed": stamps()}
for module in ("bench", "em"):
    path = Path(bremlim.__file__).parent / f"{module}.py"
    path.write_text(path.read_text() + "\\n# an edit\\n")
    result[f"{module} edited"] = stamps()
print(json.dumps(result))
"""


def clone_stamps(folder):
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(folder)], check=True, timeout=120)
    result = subprocess.run([sys.executable, "-c", PROBE, json.dumps(UNITS)], cwd=folder, capture_output=True,
                            text=True, timeout=600)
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


def test_an_edit_of_the_bench_leaves_the_stamps(clones):
    first, _ = clones
    assert first["bench edited"] == first["as committed"]


def test_an_edit_of_em_moves_every_extracted_stamp(clones):
    first, _ = clones
    for unit, value in first["em edited"].items():
        if unit.startswith("extracted "):
            assert value != first["as committed"][unit]


def test_modules_of_the_unit_build():
    names = {path.relative_to(stamp.PACKAGE).as_posix() for path in stamp.unit_modules()}
    assert {"units.py", "stamp.py", "em.py", "emtable.py", "characterise.py", "access.py", "peec/crowding.py",
            "peec/__init__.py", "peec/filaments.py"} <= names
    assert not names & {"bench.py", "datasheet.py", "pending.py", "cellreport.py", "assemble.py", "unitcheck.py",
                        "cli.py"}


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
