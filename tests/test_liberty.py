import copy
import math
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from bremlim import liberty
from bremlim.liberty import LibertyError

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
