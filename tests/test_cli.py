import importlib
import inspect
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bremlim import cli
from bremlim.errors import BremlimError

ROOT = Path(__file__).parents[1]
PROG = "python -m bremlim characterise"


def run_command(*arguments, out):
    out.mkdir()
    return subprocess.run([sys.executable, "-m", "bremlim", "characterise", *arguments, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def one_line(text):
    lines = text.strip().splitlines()
    assert len(lines) == 1, text
    return lines[0]


# Failing inputs, through the command as a user runs it

@pytest.mark.parametrize("arguments, message", [
    (["--cells", "nokit_cell"], "has no cell nokit_cell"),
    (["--kit", "nokit"], "kit nokit not found"),
    (["--corner", "ss_125C_1v80"], "kit sky130A has no Liberty for corner ss_125C_1v80"),
], ids=["missing-cell", "missing-kit", "missing-corner"])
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
        "--out DIR": "build/units/FLAVOUR/CORNER",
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
