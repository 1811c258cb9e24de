import argparse
import contextlib
import copy
import importlib
import inspect
import io
import json
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from bremlim import cli
from bremlim.build import units
from bremlim.errors import BremlimError
from test_liberty import MODEL

ROOT = Path(__file__).parents[1]
PROG = "python -m bremlim characterise"
CORNER = "tt_025C_1v80"
SAMPLED = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
UNSAMPLED = "sky130_fd_sc_hd__lpflow_isobufsrc_4"


def run_command(*arguments, out):
    out.mkdir()
    return subprocess.run([sys.executable, "-m", "bremlim", "characterise", *arguments, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def one_line(text):
    lines = text.strip().splitlines()
    assert len(lines) == 1, text
    return lines[0]


# Failing inputs, through the command as a user runs it

def missing_grid(flavour, corner):
    return (f"corner {corner} has no {flavour} grid file grids/bremlim_lpflow_{flavour}__{corner}.json; grids/ has "
            f"{flavour} grid files for {', '.join(units.grid_corners(flavour))}, and make refine CORNER={corner} "
            f"writes one")


def unknown_cell(name):
    return (f"sky130_fd_sc_hd__{CORNER}.lib has no cell {name} among the six built here; --cells takes "
            f"{', '.join(units.CELLS)}")


@pytest.mark.parametrize("arguments, message", [
    (["--cells", "nokit_cell"], unknown_cell("nokit_cell")),
    (["--cells", SAMPLED, "lpflow_isobufsrc_4"], unknown_cell("lpflow_isobufsrc_4")),
    (["--kit", "nokit"], "kit nokit not found"),
    (["--corner", "ss_125C_1v80"], "kit sky130A has no Liberty for corner ss_125C_1v80"),
    (["--corner", "ss_100C_1v60"], missing_grid("plain", "ss_100C_1v60")),
    (["--flavour", "extracted", "--corner", "ss_100C_1v60"], missing_grid("extracted", "ss_100C_1v60")),
], ids=["missing-cell", "short-cell", "missing-kit", "missing-corner", "corner-without-grid",
        "extracted-corner-without-grid"])
def test_known_error_is_one_line(tmp_path, arguments, message):
    out = tmp_path / "out"
    result = run_command(*arguments, out=out)
    assert result.returncode != 0
    line = one_line(result.stderr)
    assert line.startswith(f"{PROG}: ")
    assert message in line
    assert "Traceback" not in result.stderr + result.stdout
    assert list(out.iterdir()) == []


def test_stale_grid_key_is_one_line_naming_refine(tmp_path):
    grid = json.loads((ROOT / "grids" / "bremlim_lpflow_plain__tt_025C_1v80.json").read_text())
    cell = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
    grid["nldm"]["inputs"][cell] = "0" * 16
    path = tmp_path / "grid.json"
    path.write_text(json.dumps(grid))
    out = tmp_path / "out"
    result = run_command("--cells", cell, "--grid", str(path), out=out)
    assert result.returncode != 0
    line = one_line(result.stderr)
    assert line.startswith(f"{PROG}: {cell}: its inputs changed since {path} was made; run make refine")
    assert "Traceback" not in result.stderr + result.stdout
    assert list(out.iterdir()) == []


def test_corner_list_holds_the_committed_grids():
    assert CORNER in units.grid_corners("plain") and CORNER in units.grid_corners("extracted")


def test_cell_message_names_only_the_six_that_the_kit_holds(monkeypatch, capsys, tmp_path):
    held = [units.CELLS[0], units.CELLS[2], "sky130_fd_sc_hd__inv_1"]
    monkeypatch.setattr(units.kit, "cell_names", lambda path: held)
    assert cli.main(["characterise", "--cells", units.CELLS[1], "--out", str(tmp_path / "out")]) == 1
    line = one_line(capsys.readouterr().err)
    assert line == (f"{PROG}: sky130_fd_sc_hd__{CORNER}.lib has no cell {units.CELLS[1]} among the six built here; "
                    f"--cells takes {units.CELLS[0]}, {units.CELLS[2]}")
    assert not (tmp_path / "out").exists()


# A run with the simulation faked: where the units go, and what it says of the midpoints

def fake_characterise(received):
    def characterise(setups, shipped, header, grid=None, sample=(), every=False):
        received.update(grid=grid, sample=set(sample), every=every)
        models, arcs = {}, {}
        for setup in setups:
            models[setup.cell] = dict(copy.deepcopy(MODEL), name=setup.cell, record={"arcs": {}})
            arcs[setup.cell] = [SimpleNamespace(label=f"{setup.cell} A to X", slews=[1e-11, 1e-10],
                                                loads=[1e-15, 1e-14], misses=[], setup=setup, constraints=[])]
        return models, arcs, []
    return characterise


@pytest.fixture(scope="module")
def faked_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("faked")
    received, printed = {}, io.StringIO()
    sample = folder / "sample"
    sample.write_text(f"plain {SAMPLED}\nextracted {UNSAMPLED}\n")
    argv = ["characterise", "--cells", SAMPLED, UNSAMPLED, "--sample", str(sample), "--out", str(folder / "units")]
    with pytest.MonkeyPatch.context() as patch, contextlib.redirect_stdout(printed):
        patch.setattr(units.characterise, "characterise", fake_characterise(received))
        patch.setattr(units, "STATS", str(folder / "stats"))
        status = cli.main(argv)
    return SimpleNamespace(status=status, folder=folder, root=folder / "units", received=received,
                           printed=printed.getvalue(), command_line="python -m bremlim " + " ".join(argv))


def test_out_is_the_root_of_flavour_and_corner(faked_run):
    assert faked_run.status == 0
    assert sorted(path.name for path in faked_run.folder.iterdir()) == ["sample", "stats", "units"]
    assert [path.name for path in faked_run.root.iterdir()] == ["plain"]
    folder = faked_run.root / "plain" / CORNER
    assert sorted(path.name for path in folder.iterdir()) == sorted(
        f"{cell}.{suffix}" for cell in (SAMPLED, UNSAMPLED) for suffix in ("lib", "current.json"))
    assert f"wrote 2 units to {folder}" in faked_run.printed
    lines = (folder / f"{SAMPLED}.lib").read_text().splitlines()
    assert lines[2] == f" * Command: {faked_run.command_line}"


def test_assemble_reads_what_characterise_wrote(faked_run, capsys):
    out = faked_run.folder / "lib"
    assert cli.main(["assemble", "--units", str(faked_run.root), "--flavours", "plain", "--cells", UNSAMPLED,
                     SAMPLED, "--out", str(out)]) == 0
    library = out / "plain" / f"bremlim_lpflow_plain__{CORNER}.lib"
    assert capsys.readouterr().out == f"wrote {library} from 2 unit files\n"
    assert re.findall(r'^  cell \("(\w+)"\)', library.read_text(), re.M) == [SAMPLED, UNSAMPLED]


def test_assemble_without_cells_names_the_missing_ones(faked_run, capsys):
    out = faked_run.folder / "whole"
    assert cli.main(["assemble", "--units", str(faked_run.root), "--flavours", "plain", "--out", str(out)]) == 1
    line = one_line(capsys.readouterr().err)
    missing = [cell for cell in units.CELLS if cell not in (SAMPLED, UNSAMPLED)]
    assert line == (f"python -m bremlim assemble: {faked_run.root / 'plain' / CORNER} has no unit file of "
                    f"{', '.join(missing)}, and signoff/pending does not list them as not present; to assemble the "
                    f"cells built, name them with --cells {SAMPLED} {UNSAMPLED}")
    assert "make libraries" not in line
    assert not out.exists()


def test_a_cell_outside_the_sample_checks_no_midpoint(faked_run):
    assert faked_run.received["sample"] == {SAMPLED} and faked_run.received["every"] is False
    assert (f"midpoints (sample) checked on: {SAMPLED}; no midpoint checked on: {UNSAMPLED}\n"
            in faked_run.printed)
    assert f"  {SAMPLED} A to X: grid 2x2, no midpoint miss\n" in faked_run.printed
    assert f"  {UNSAMPLED} A to X: grid 2x2, no midpoint checked\n" in faked_run.printed


# No stage sees the parsed options

PLAIN = (str, int, float, bool, type(None))


def is_plain(value):
    if isinstance(value, (tuple, list)):
        return all(is_plain(item) for item in value)
    return isinstance(value, PLAIN)


def recorder(calls, result=0):
    def record(*arguments, **options):
        calls.append((arguments, options))
        return result
    return record


@pytest.mark.parametrize("argv, stage", [
    (["characterise", "--cells", SAMPLED, "--flavour", "extracted", "--midpoints", "all"], "units.characterise_units"),
    (["assemble", "--cells", SAMPLED], "assemble.library"),
    (["assemble"], "assemble.library"),
    (["stamps"], "unitcheck.check"),
    (["strap", "--cells", SAMPLED, "--compare"], "command_strap"),
], ids=["characterise", "assemble-cells", "assemble", "stamps", "strap"])
def test_each_stage_gets_plain_values(monkeypatch, capsys, argv, stage):
    calls = []
    owner = cli
    for name in stage.split(".")[:-1]:
        owner = getattr(owner, name)
    result = {"assemble.library": (Path("library.lib"), 1), "unitcheck.check": []}.get(stage, 0)
    monkeypatch.setattr(owner, stage.split(".")[-1], recorder(calls, result))
    assert cli.main(argv) == 0
    assert calls
    for arguments, options in calls:
        values = list(arguments) + list(options.values())
        assert not any(isinstance(value, argparse.Namespace) for value in values)
        assert all(is_plain(value) for value in values), values


def test_characterise_gets_the_command_line(monkeypatch):
    calls = []
    monkeypatch.setattr(cli.units, "characterise_units", recorder(calls))
    cli.main(["characterise", "--cells", SAMPLED, SAMPLED, "--out", "somewhere"])
    options = calls[0][1]
    assert options["command_line"] == f"python -m bremlim characterise --cells {SAMPLED} {SAMPLED} --out somewhere"
    assert options["cells"] == (SAMPLED,) and options["out"] == "somewhere"


def test_the_em_stage_gets_plain_values(monkeypatch, tmp_path):
    calls, received = [], {}
    monkeypatch.setattr(units.characterise, "characterise", fake_characterise(received))
    # the kit netlist stands in for Magic's
    def extracted(found, cell, folder, mode):
        return units.netlist.plain(found, cell, Path("build/netlists/plain"))
    monkeypatch.setattr(units.netlist, "extracted", extracted)
    monkeypatch.setattr(units, "electromigration", recorder(calls, ([], {}, None)))
    monkeypatch.setattr(units, "STATS", str(tmp_path / "stats"))
    with contextlib.redirect_stdout(io.StringIO()):
        assert cli.main(["characterise", "--flavour", "extracted", "--cells", SAMPLED, "--out", str(tmp_path)]) == 0
    arguments, options = calls[0]
    assert not any(isinstance(value, argparse.Namespace) for value in list(arguments) + list(options.values()))
    assert set(options) == {"corner", "left_out", "straps", "every"}
    assert options["corner"] == CORNER and options["straps"] == "build/strap" and options["every"] is False
    assert all(isinstance(key, str) and isinstance(value, str) for key, value in options["left_out"].items())
    assert (tmp_path / "extracted" / CORNER / f"{SAMPLED}.lib").is_file()


def test_every_midpoint_asks_for_every_constraint_midpoint(monkeypatch, tmp_path):
    received = {}
    monkeypatch.setattr(units.characterise, "characterise", fake_characterise(received))
    monkeypatch.setattr(units, "STATS", str(tmp_path / "stats"))
    with contextlib.redirect_stdout(io.StringIO()):
        assert cli.main(["characterise", "--cells", SAMPLED, "--midpoints", "all", "--out", str(tmp_path)]) == 0
    assert received["sample"] == {SAMPLED} and received["every"] is True


def test_no_stage_takes_a_namespace_parameter():
    for function in (units.characterise_units, units.electromigration, cli.command_strap):
        assert "arguments" not in inspect.signature(function).parameters


# Every kind of known error, raised where the command starts

def package_errors():
    """Every error class that a module of the package defines."""
    found = []
    for path in sorted((ROOT / "bremlim").rglob("*.py")):
        if path.name == "__main__.py":
            continue
        name = ".".join(path.relative_to(ROOT).with_suffix("").parts).removesuffix(".__init__")
        module = importlib.import_module(name)
        found += [value for key, value in vars(module).items()
                  if inspect.isclass(value) and key.endswith("Error") and value.__module__ == name]
    return found


def test_every_error_of_the_package_is_a_known_one():
    errors = package_errors()
    assert len(errors) >= 25
    assert all(issubclass(error, BremlimError) for error in errors)


@pytest.mark.parametrize("error", package_errors(), ids=lambda error: error.__name__)
def test_each_known_error(monkeypatch, capsys, tmp_path, error):
    def fail(name):
        raise error("first part\n  second part")
    monkeypatch.setattr(cli.kit, "find_kit", fail)
    assert cli.main(["characterise", "--out", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert one_line(captured.err) == f"{PROG}: first part second part"
    assert not (tmp_path / "out").exists()


def test_extraction_that_fails_gives_one_line(monkeypatch, capsys, tmp_path):
    def fail(*arguments, **options):
        raise cli.netlist.magic.MagicError("Magic wrote no netlist")
    monkeypatch.setattr(cli.netlist.magic, "run", fail)
    assert cli.main(["characterise", "--flavour", "extracted", "--netlists", str(tmp_path / "netlists"),
                     "--out", str(tmp_path / "out")]) == 1
    assert one_line(capsys.readouterr().err).startswith(f"{PROG}: ")
    assert not (tmp_path / "out").exists()


def test_unexpected_error_keeps_traceback(monkeypatch, tmp_path):
    def fail(name):
        raise ZeroDivisionError("not a known error")
    monkeypatch.setattr(cli.kit, "find_kit", fail)
    with pytest.raises(ZeroDivisionError):
        cli.main(["characterise", "--out", str(tmp_path / "out")])


# Help

def test_every_option_gives_its_default(capsys, monkeypatch):
    # wide enough that argparse does not break the grid file's path
    monkeypatch.setenv("COLUMNS", "250")
    with pytest.raises(SystemExit) as stop:
        cli.main(["characterise", "--help"])
    assert stop.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    expected = {
        "--kit KIT": "sky130A",
        "--flavour {plain,extracted}": "plain",
        "--extraction {c,rc,rc_output}": cli.netlist.EXTRACTION,
        "--netlists DIR": "build/extracted",
        "--corner CORNER": "tt_025C_1v80",
        "--cells CELL [CELL ...]": "all six",
        "--out DIR": "build/units",
        "--grid FILE": "grids/LIBRARY.json",
        "--refine": "run the file",
        "--sample FILE": cli.SAMPLE,
        "--em-left-out FILE": cli.LEFT_OUT,
        "--straps DIR": "build/strap",
        "--midpoints {sample,all}": "sample",
    }
    usage, options = text.split(" options: ")
    assert set(re.findall(r"\[(--[\w-]+)", usage)) == {option.split()[0] for option in expected}
    help_text = r"(?:(?!--)[^()])+"
    for option, default in expected.items():
        assert re.search(rf"{re.escape(option)} {help_text}\(default: {re.escape(default)}\)", options), option
