import re
from pathlib import Path

import pytest

from bremlim.inputs import kit
from bremlim.inputs.kit import KitError

CASE = Path(__file__).parent / "cases" / "kit_case.lib"
CELL = "sky130_fd_sc_hd__lpflow_inputiso1p_1"


@pytest.fixture(scope="module")
def real_kit():
    return kit.find_kit()


@pytest.fixture(scope="module")
def real_liberty(real_kit):
    return real_kit.liberty("tt_025C_1v80")


def write_variant(tmp_path, old, new, count=1):
    text = CASE.read_text()
    changed, found = re.subn(old, new, text, flags=re.M | re.S)
    assert found == count
    path = tmp_path / "variant.lib"
    path.write_text(changed)
    return path


# Made-up library


def test_case_header(tmp_path):
    header = kit.read_header(CASE, cache_dir=tmp_path)

    assert set(kit.REQUIRED_HEADER) <= set(header)
    assert header["library_name"] == "bremlim_case"
    assert header["time_unit"] == pytest.approx(1e-12)
    assert header["voltage_unit"] == 1.0
    assert header["current_unit"] == pytest.approx(1e-6)
    assert header["leakage_power_unit"] == pytest.approx(1e-12)
    assert header["capacitive_load_unit"] == pytest.approx(1e-15)
    assert header["slew_lower_threshold_pct_rise"] == 10.0
    assert header["slew_upper_threshold_pct_fall"] == 90.0
    assert header["slew_derate_from_library"] == 0.8
    assert header["default_max_transition"] == 1500.0
    assert header["nom_temperature"] == 40.0
    conditions = {"name": "typical", "voltage": 1.2, "temperature": 40.0, "process": 1.0}
    assert header["operating_conditions"] == conditions
    assert header["voltage_map"] == {"VDD": 1.2, "VSS": 0.0}

    waveform = header["normalized_driver_waveform"]
    assert waveform["driver_waveform_name"] == "ramp"
    assert waveform["index_1"] == [10.0, 1000.0]
    assert waveform["values"] == [[0.0, 12.5], [0.0, 1250.0]]


@pytest.mark.parametrize("name", kit.REQUIRED_HEADER)
def test_case_header_missing(tmp_path, name):
    if name == "operating_conditions":
        path = write_variant(tmp_path, r"^\s*operating_conditions \(.*?\}\n", "", count=2)
    else:
        path = write_variant(tmp_path, rf"^\s*{name}\b[^;]*;\n", "")

    with pytest.raises(KitError, match=rf"\b{name}\b"):
        kit.read_header(path, cache_dir=tmp_path)


@pytest.mark.parametrize("old, new", [
    (r"nom_process : 1.0;", "nom_process 1.0;"),
    (r'operating_conditions \("typical"\).*', ""),
    (r'"1uA"', '"1xA"'),
    (r"slew_derate_from_library : 0.8;", 'slew_derate_from_library : "fast";'),
], ids=["syntax", "truncated", "unit", "non_numeric"])
def test_case_header_garbled(tmp_path, old, new):
    path = write_variant(tmp_path, old, new)
    with pytest.raises(KitError):
        kit.read_header(path, cache_dir=tmp_path)


def test_case_cell(tmp_path):
    cell = kit.read_cell(CASE, "case_inv", cache_dir=tmp_path)

    assert cell["area"] == 1.5
    assert cell["cell_leakage_power"] == 20.0
    assert cell["attributes"] == {"cell_footprint": "inv"}
    assert cell["leakage_power"] == [{"when": "A", "value": 30.0}, {"when": "!A", "value": 10.0}]
    assert [pin["name"] for pin in cell["pg_pins"]] == ["VDD", "VSS"]

    output = cell["pins"]["Y"]
    assert output["function"] == "!A"
    assert output["max_capacitance"] == 50.0
    assert output["timing"][0]["timing_sense"] == "negative_unate"
    assert output["timing"][0]["tables"]["cell_rise"] == {
        "template": "delay_2x2",
        "index_1": [10.0, 1000.0],
        "index_2": [1.0, 50.0],
        "values": [[20.0, 200.0], [400.0, 600.0]],
    }
    power = cell["pins"]["A"]["internal_power"][0]["tables"]["fall_power"]
    assert power["values"] == [[0.25, 0.5]]
    assert "sequential" not in cell


def test_case_cell_missing(tmp_path):
    with pytest.raises(KitError, match="case_nand"):
        kit.read_cell(CASE, "case_nand", cache_dir=tmp_path)


def test_case_cell_names(tmp_path):
    assert kit.cell_names(CASE, cache_dir=tmp_path) == ["case_inv"]


# Finding the kit


def test_find_kit_missing():
    with pytest.raises(KitError, match="nokit"):
        kit.find_kit("nokit")


def test_find_kit_without_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(kit, "DEFAULT_PDK_ROOT", tmp_path / "absent")
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.find_kit()


def test_real_kit_files(real_kit):
    for path in (real_kit.cell_spice, real_kit.gds, real_kit.lef, real_kit.techlef, real_kit.mag(CELL)):
        assert path.is_file()
    assert real_kit.models.is_dir()
    with pytest.raises(KitError, match="ss_999C_9v99"):
        real_kit.liberty("ss_999C_9v99")


# Shipped Liberty


def test_real_header(tmp_path, real_liberty):
    header = kit.read_header(real_liberty, cache_dir=tmp_path)

    assert header["time_unit"] == pytest.approx(1e-9)
    assert header["slew_lower_threshold_pct_rise"] == 20.0
    assert header["slew_upper_threshold_pct_fall"] == 80.0
    assert header["default_max_transition"] == 1.5
    assert header["operating_conditions"]["name"] == "tt_025C_1v80"


def test_real_cell(tmp_path, real_liberty):
    cell = kit.read_cell(real_liberty, CELL, cache_dir=tmp_path)

    assert len(cell["pg_pins"]) == 4
    output = cell["pins"]["X"]
    assert output["function"] == "(A) | (SLEEP)"
    assert sorted(arc["related_pin"] for arc in output["timing"]) == ["A", "SLEEP"]
    for arc in output["timing"]:
        table = arc["tables"]["cell_rise"]
        assert len(table["index_1"]) == len(table["index_2"]) == 7
        assert [len(row) for row in table["values"]] == [7] * 7


def test_real_lef_area(real_kit):
    assert kit.cell_area_from_lef(real_kit, CELL) == pytest.approx(6.256, rel=1e-9)
    with pytest.raises(KitError, match="case_inv"):
        kit.cell_area_from_lef(real_kit, "case_inv")


def test_cache(tmp_path, real_liberty, monkeypatch):
    first = kit.read_cell(real_liberty, CELL, cache_dir=tmp_path)
    assert len(list(tmp_path.glob("*.json"))) == 1

    def refuse(text):
        raise AssertionError("parsed again instead of reading the cache")

    monkeypatch.setattr(kit, "parse_liberty", refuse)
    assert kit.read_cell(real_liberty, CELL, cache_dir=tmp_path) == first


def test_real_cell_names_are_cached(tmp_path, real_liberty, monkeypatch):
    names = kit.cell_names(real_liberty, cache_dir=tmp_path)
    assert CELL in names and len(names) == len(set(names))
    monkeypatch.setattr(kit, "_cell_spans", lambda *arguments: {})
    assert kit.cell_names(real_liberty, cache_dir=tmp_path) == names
