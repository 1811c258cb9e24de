import copy
import math
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from bremlim.timing import liberty
from bremlim.timing.liberty import LibertyError

HEADER = {
    "time_unit": 1e-9,
    "voltage_unit": 1.0,
    "current_unit": 1e-3,
    "leakage_power_unit": 1e-9,
    "capacitive_load_unit": 1e-12,
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
    "default_max_transition": 1.5,
    "nom_process": 1.0,
    "nom_temperature": 25.0,
    "nom_voltage": 1.8,
    "operating_conditions": {"name": "tt_025C_1v80", "process": 1.0, "temperature": 25.0, "voltage": 1.8},
    "voltage_map": {"VPWR": 1.8, "VGND": 0.0},
}

SLEWS = [0.01, 1.5]
LOADS = [0.0005, 0.01, 0.1]
RISE = [[0.041, 0.063, 0.25], [0.12, 0.15, 0.36]]
MODEL = {
    "name": "case_buf",
    "area": 6.256,
    "attributes": {"cell_footprint": "buf"},
    "leakage_power": [{"when": "!A", "value": 0.52}, {"when": "A", "value": 0.81}],
    "cell_leakage_power": 0.665,
    "pg_pins": [
        {"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR"},
        {"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND"},
    ],
    "pins": {
        "A": {"direction": "input", "capacitance": 0.0017, "rise_capacitance": 0.0018, "fall_capacitance": 0.0016,
              "related_power_pin": "VPWR", "related_ground_pin": "VGND"},
        "X": {
            "direction": "output", "function": "A", "related_power_pin": "VPWR", "related_ground_pin": "VGND",
            "timing": [{
                "related_pin": "A", "timing_sense": "positive_unate", "timing_type": "combinational",
                "index_1": SLEWS, "index_2": LOADS,
                "tables": {"cell_rise": RISE, "cell_fall": RISE,
                           "rise_transition": RISE, "fall_transition": RISE},
            }],
            "internal_power": [{
                "related_pin": "A", "index_1": SLEWS, "index_2": LOADS,
                "tables": {"rise_power": [[0.002, 0.0021, 0.0022], [0.003, 0.0031, 0.0032]],
                           "fall_power": [[0.001, 0.0011, 0.0012], [0.004, 0.0041, -0.0]]},
            }],
        },
    },
}


def write(tmp_path, header=HEADER, model=MODEL):
    return liberty.write(tmp_path / "case.lib", "bremlim_case", header, [model], ["bremlim_case: test library"])


def output_pin(library):
    cell = library.get_groups("cell")[0]
    return next(pin for pin in cell.get_groups("pin") if pin.args[0] == "X")


def test_write_and_parse(tmp_path):
    library = parse_liberty(write(tmp_path).read_text())

    assert library["time_unit"] == "1ns"
    assert library["capacitive_load_unit"] == [1, "pf"]
    assert library["nom_voltage"] == 1.8
    cell = library.get_groups("cell")[0]
    assert cell.args == ["case_buf"]
    assert cell["area"] == 6.256

    timing = output_pin(library).get_groups("timing")[0]
    rise = timing.get_group("cell_rise")
    assert rise.get_array("values").tolist() == RISE
    assert rise.get_array("index_2").tolist() == [LOADS]
    power = output_pin(library).get_groups("internal_power")[0].get_group("fall_power")
    assert power.get_array("values")[1].tolist() == [0.004, 0.0041, 0.0]


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_value(tmp_path, value):
    model = copy.deepcopy(MODEL)
    model["pins"]["X"]["timing"][0]["tables"]["cell_fall"][1][2] = value
    with pytest.raises(LibertyError, match="non-finite"):
        write(tmp_path, model=model)


@pytest.mark.parametrize("key, value", [
    ("time_unit", 1e-10),
    ("current_unit", 1e-4),
    ("capacitive_load_unit", 1e-13),
])
def test_unknown_unit(tmp_path, key, value):
    with pytest.raises(LibertyError, match=key):
        write(tmp_path, header=dict(HEADER, **{key: value}))


def test_missing_header_value(tmp_path):
    header = {key: value for key, value in HEADER.items() if key != "default_max_transition"}
    with pytest.raises(KeyError, match="default_max_transition"):
        write(tmp_path, header=header)


# OpenSTA must take the file without a complaint, so a missing sta fails here rather than skipping.
def test_opensta_reads(tmp_path):
    assert shutil.which("sta"), "OpenSTA sta is not on PATH"
    path = write(tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Warning" not in log and "Error" not in log, log


# electromigration groups

EM_SLEWS = [0.01, 0.1, 1.5]
EM_LOADS = [0.0005, 0.00075, 0.001125, 0.0016875]
# every corner differs, and the rate falls with load and rises with slew as the strap runs give it
EM_RATES = [[20.0, 14.0, 9.5, 6.1], [21.0, 15.0, 10.0, 6.6], [25.0, 17.5, 11.0, 7.3]]


def read_by_opensta_and_yosys(tmp_path, path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "Warning" not in log and "Error" not in log, log
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "Warning" not in log and "ERROR" not in log, log


def em_model():
    model = copy.deepcopy(MODEL)
    pin = model["pins"]["X"]
    pin["max_capacitance"] = 0.0151
    pin["electromigration"] = [{"related_pin": "A", "index_1": EM_SLEWS, "index_2": EM_LOADS, "values": EM_RATES}]
    return model


def test_em_groups_read_by_opensta_and_yosys_without_a_warning(tmp_path):
    assert shutil.which("sta") and shutil.which("yosys"), "sta and yosys must be on PATH"
    path = write(tmp_path, model=em_model())
    text = path.read_text()
    assert 'em_lut_template ("em_3x4")' in text and "em_max_toggle_rate (\"em_3x4\")" in text
    read_by_opensta_and_yosys(tmp_path, path)


@pytest.mark.parametrize("slew,load,expected", [
    # off the grid in both axes: 0.3 of the way along slew, half way along load, in the first cell
    (0.037, 0.000625, 0.7 * (20.0 + 14.0) / 2 + 0.3 * (21.0 + 15.0) / 2),
    # the last interval of both axes
    (0.8, 0.00140625, 0.5 * (10.0 + 6.6) / 2 + 0.5 * (11.0 + 7.3) / 2),
    # on a grid line of one axis only
    (0.1, 0.0009375, (15.0 + 10.0) / 2),
])
def test_em_table_interpolates_off_the_grid(tmp_path, slew, load, expected):
    from bremlim import bench
    from bremlim.sim.table import interpolate

    path = write(tmp_path, model=em_model())
    slews, loads, rates = bench.table_rate(path, "case_buf", "X", "A")
    assert slews == pytest.approx([value * 1e-9 for value in EM_SLEWS])
    assert loads == pytest.approx([value * 1e-12 for value in EM_LOADS])
    assert interpolate(slews, loads, rates, slew * 1e-9, load * 1e-12) == pytest.approx(expected * 1e9, rel=1e-9)


@pytest.mark.parametrize("flavour", ["plain", "extracted"])
def test_committed_units_are_headed_as_generated(flavour):
    from pathlib import Path

    paths = sorted((Path(__file__).parents[1] / "liberty" / flavour / "tt_025C_1v80").glob("*.lib"))
    assert len(paths) == 6
    for path in paths:
        lines = path.read_text().splitlines()
        name = f"bremlim_lpflow_{flavour}__tt_025C_1v80"
        assert lines[1] == f" * {name}, the unit of {path.stem}: generated by python -m bremlim characterise; do not edit."
        assert lines[2].startswith(" * Command: python -m bremlim characterise") and lines[3].startswith(" * Stamp: ")
        assert any(line.startswith(" * Every figure rests on the kit's device models in libs.tech/combined,")
                   for line in lines[4:lines.index(" */")])
        assert parse_liberty("\n".join(lines)).args[0] == name


# latch groups

CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]
SETUP_RISE = [[0.005, 0.12, 0.22], [-0.17, -0.06, 0.03], [-0.34, -0.25, -0.17]]
SETUP_FALL = [[0.17, 0.44, 0.61], [0.22, 0.36, 0.58], [0.15, 0.29, 0.51]]


def latch_model():
    model = copy.deepcopy(MODEL)
    model["name"] = "case_latch"
    model["latch"] = {"names": ["IQ", "IQ_N"], "enable": "G", "data_in": "A"}
    model["pins"]["G"] = {"direction": "input", "capacitance": 0.0017, "rise_capacitance": 0.0018,
                          "fall_capacitance": 0.0016, "related_power_pin": "VPWR", "related_ground_pin": "VGND",
                          "attributes": {"clock": "true"},
                          "timing": [{"related_pin": "G", "related_output_pin": "X", "timing_type": "min_pulse_width",
                                      "index_1": CONSTRAINT_SLEWS, "tables": {"rise_constraint": [0.17, 0.5, 1.4]}}]}
    model["pins"]["A"]["timing"] = [
        {"related_pin": "G", "timing_type": kind, "index_1": CONSTRAINT_SLEWS, "index_2": CONSTRAINT_SLEWS,
         "tables": {"rise_constraint": SETUP_RISE, "fall_constraint": SETUP_FALL}}
        for kind in ("setup_falling", "hold_falling")]
    output = model["pins"]["X"]
    output["function"] = "IQ"
    enable = copy.deepcopy(output["timing"][0])
    enable.update(related_pin="G", timing_sense="non_unate", timing_type="rising_edge")
    output["timing"].append(enable)
    return model


def test_latch_groups_read_by_opensta_and_yosys_without_a_warning(tmp_path):
    assert shutil.which("sta") and shutil.which("yosys"), "sta and yosys must be on PATH"
    path = write(tmp_path, model=latch_model())
    library = parse_liberty(path.read_text())
    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}
    assert templates["constraint_3x3"]["variable_1"] == "related_pin_transition"
    assert templates["constraint_3x3"]["variable_2"] == "constrained_pin_transition"
    assert templates["constraint_3"]["variable_1"] == "related_pin_transition"
    cell = library.get_groups("cell")[0]
    latch = cell.get_groups("latch")[0]
    assert latch.args == ["IQ", "IQ_N"] and latch["enable"] == "G" and latch["data_in"] == "A"
    data = next(pin for pin in cell.get_groups("pin") if pin.args[0] == "A")
    setup = next(group for group in data.get_groups("timing") if group["timing_type"] == "setup_falling")
    # rows are the related pin's slew, columns the constrained pin's
    assert setup.get_group("rise_constraint").get_array("values").tolist() == SETUP_RISE
    assert "timing_sense" not in str(setup)
    read_by_opensta_and_yosys(tmp_path, path)
