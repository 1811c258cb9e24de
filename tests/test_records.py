"""Committed records: four digits but exact grid coordinates, points as a table and back."""

import json
import math

import pytest

from bremlim.sim import records
from bremlim.sim.records import RecordError


@pytest.mark.parametrize("value, text", [(2.0223536e10, "2.022e10"), (1.5e-12, "1.5e-12"), (0.5, "0.5"),
                                         (-3.14159, "-3.142"), (0.0, "0.0"), (123456.0, "123500")])
def test_number_to_four_digits(value, text):
    assert records.number(value) == text
    assert float(text) == pytest.approx(value, rel=5e-4, abs=0)


def test_exact_number_reads_back_the_same():
    for value in (1.2345678901234e-15, 3.0e-11, 0.008):
        assert float(records.number(value, exact=True)) == value


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_a_non_finite_number_is_not_written(value):
    with pytest.raises(RecordError, match="strict JSON"):
        records.dumps({"a": [1.0, value]})


def test_grid_coordinates_stay_exact_and_figures_round():
    text = records.dumps({"slews_s": [1.23456789e-11], "rate": 1.23456789e9, "load_f": 4.5678912345e-15})
    data = json.loads(text)
    assert data["slews_s"] == [1.23456789e-11] and data["load_f"] == 4.5678912345e-15
    assert data["rate"] == 1.235e9


POINTS = [{"slew_s": slew, "load_f": load, "rise": {"charge": 1e-13 * k, "window": [0.0, 2e-9 * k]},
           "layers": {"li1": {"source": "technology LEF", "rms_rate": 3.3333333e9 * k}}, "run": "ab"}
          for k, (slew, load) in enumerate([(1e-11, 5e-16), (1e-11, 7.5e-16), (1.5e-9, 5e-16)], start=1)]


def test_table_round_trip():
    entry = json.loads(records.dumps(records.table(POINTS)))
    assert entry["same"] == {"layers.li1.source": "technology LEF", "run": "ab"}
    assert entry["columns"][:2] == ["slew_s", "load_f"]
    back = records.points(entry)
    for point, original in zip(back, POINTS):
        assert (point["slew_s"], point["load_f"]) == (original["slew_s"], original["load_f"])
        assert point["rise"]["window"] == pytest.approx(original["rise"]["window"], rel=5e-4)
        assert point["layers"]["li1"]["rms_rate"] == pytest.approx(original["layers"]["li1"]["rms_rate"], rel=5e-4)
        assert point["layers"]["li1"]["source"] == "technology LEF"


def test_table_keeps_only_the_chosen_columns():
    entry = records.table(POINTS, keep=lambda column: not column.startswith("rise"))
    assert all(not column.startswith("rise") for column in entry["columns"] + list(entry["same"]))
    assert "layers.li1.rms_rate" in entry["columns"]


def test_points_that_differ_in_their_fields_fail():
    with pytest.raises(RecordError, match="share their fields"):
        records.table([{"a": 1.0}, {"b": 1.0}])


@pytest.mark.parametrize("entry", [{"same": {}, "columns": ["a", "b"], "rows": [[1.0]]},
                                   {"columns": ["a"], "rows": [[1.0]]}, {"same": {}, "columns": ["a"], "rows": 5}],
                         ids=["short-row", "no-same", "rows-not-a-list"])
def test_garbled_table_fails(entry):
    with pytest.raises(RecordError):
        records.points(entry)


def test_read_gives_points_back(tmp_path):
    path = tmp_path / "case.em.json"
    path.write_text(records.dumps({"stamp": "0", "arcs": {"a": {"points": records.table(POINTS)}}}))
    assert len(records.read(path)["arcs"]["a"]["points"]) == 3
    path.write_text('{"arcs": {"a": {"points": {"rows": []}}}}')
    with pytest.raises(RecordError):
        records.read(path)
    path.write_text("{")
    with pytest.raises(RecordError):
        records.read(path)


def test_em_record_keeps_what_the_benches_and_verdicts_read(tmp_path):
    from bremlim.build import units

    edge = {"delay": 1e-10, "transition": 2e-10, "charge": 1e-13, "squared_charge": 1e-20, "peak": 1e-3,
            "window": [0.0, 1e-9], "energy": 1e-15, "input_capacitance": 1e-15, "input_rising": True}
    layer = {"conductor": "b1#3", "rate": 2e10, "binding": "rms", "average_rate": 5e10, "rms_rate": 2e10,
             "not_judged": [], "source": "technology LEF", "stand_in": None,
             "at_em_rate": {"peak": 1e9, "average": 1e8, "rms": 2e8, "unit": "A/m^2"},
             "limit": {"average": 1e9, "rms": 2e9, "peak": None}}
    point = {"slew_s": 1e-11, "load_f": 5e-16, "ramp_s": 1.25e-11, "rise": edge, "fall": edge, "em_rate": 2e10,
             "layer": "li1", "conductor": "b1#3", "binding": "rms", "switching_limit": 1e9, "windows": [1e-9, 1e-9],
             "layers": {"li1": layer}, "run": "0123456789abcdef"}
    second = json.loads(json.dumps(point))
    second["load_f"], second["em_rate"] = 7.5e-16, 1.5e10
    record = {"cell": "case_buf", "arcs": {"case_buf A->X": {"slews_s": [1e-11], "loads_f": [5e-16, 7.5e-16],
                                                             "points": [point, second]}}}
    path = tmp_path / "case_buf.em.json"
    units.write_record(path, record, ("extracted", "tt_025C_1v80", "case_buf"), "00ff", "EM")
    read = records.read(path)
    assert read["stamp"] == "00ff" and read["generated"].startswith("EM record of the unit extracted")
    back = read["arcs"]["case_buf A->X"]["points"]
    assert [entry["em_rate"] for entry in back] == [2e10, 1.5e10]
    assert set(back[0]["rise"]) == {"transition", "charge", "squared_charge", "peak", "window"}
    assert set(back[0]["layers"]["li1"]) == {"conductor", "average_rate", "rms_rate", "at_em_rate", "not_judged",
                                             "source", "stand_in", "limit"}
    assert back[1]["load_f"] == 7.5e-16 and "windows" not in back[0] and back[0]["run"] == "0123456789abcdef"
