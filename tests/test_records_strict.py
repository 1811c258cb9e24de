"""Strict JSON records: a rate that sets no limit is null with its reason, and readers refuse Infinity."""

import json

import pytest

from bremlim import bench
from bremlim.build import units
from bremlim.em import limits as em_limits
from bremlim.reports import em as em_report, settling
from bremlim.sim import records
from bremlim.sim.records import RecordError

CELL = "case_buf"
EDGE = {"transition": 2e-10, "charge": 1e-13, "squared_charge": 1e-20, "peak": 1e-3, "window": [0.0, 1e-9],
        "input_rising": True}


def strict(text):
    def refuse(word):
        raise ValueError(f"{word} in strict JSON")

    return json.loads(text, parse_constant=refuse)


def pin(idle=False):
    """A pin judged on a met1 bar and an mcon cut; the cut has no RMS figure, and with idle set the bar
    carries no current."""
    charge, squared, peak = (0.0, 0.0, 0.0) if idle else (1e-13, 1e-20, 1e-3)
    conductors = [em_limits.Conductor("met1", "met1_0", charge, charge, squared, squared, peak, 0.14),
                  em_limits.Conductor("mcon", "mcon_via", 1e-13, 1e-13, 1e-20, 1e-20, 1e-3)]
    return em_limits.pin_rate(conductors, em_limits.load_limits(), 25, (1e-9, 1e-9))


def point(load, idle=False):
    figures = {"rise": dict(EDGE), "fall": dict(EDGE, input_rising=False)}
    return {"slew_s": 1e-11, "load_f": load, "ramp_s": 1.25e-11, **figures,
            **em_limits.point_record(pin(idle), figures), "run": "0123456789abcdef"}


def write(path, points):
    loads = [entry["load_f"] for entry in points]
    record = {"cell": CELL, "arcs": {f"{CELL} A->X": {"slews_s": [1e-11], "loads_f": loads, "points": points}}}
    units.write_record(path, record, ("extracted", "tt_025C_1v80", CELL), "00ff", "EM")
    return path.read_text()


# writing

def test_a_rate_without_a_figure_is_null_with_its_reason():
    layer = point(5e-16)["layers"]["mcon"]
    assert layer["rms_rate"] is None and "no RMS figure" in layer["rms_rate_reason"]
    assert layer["average_rate"] > 0 and "average_rate_reason" not in layer


def test_a_conductor_without_current_sets_no_limit():
    layer = point(5e-16, idle=True)["layers"]["met1"]
    for key in ("rate", "average_rate", "rms_rate"):
        assert layer[key] is None and layer[f"{key}_reason"] == "met1_0 carries no current."


def test_the_record_is_strict_json_and_reads_back(tmp_path):
    text = write(tmp_path / f"{CELL}.em.json", [point(5e-16), point(7.5e-16)])
    assert '"layers.mcon.rms_rate": null,\n' in text
    assert text.index('"layers.mcon.rms_rate_reason"') > text.index('"layers.mcon.rms_rate"')
    strict(text)
    back = records.read(tmp_path / f"{CELL}.em.json")["arcs"][f"{CELL} A->X"]["points"]
    assert [entry["layers"]["mcon"]["rms_rate"] for entry in back] == [None, None]
    assert all("not judged" in entry["layers"]["mcon"]["rms_rate_reason"] for entry in back)


def test_a_reason_stands_only_in_the_rows_that_need_it(tmp_path):
    text = write(tmp_path / f"{CELL}.em.json", [point(5e-16), point(7.5e-16, idle=True)])
    table = strict(text)["arcs"][f"{CELL} A->X"]["points"]
    assert "layers.met1.average_rate_reason" in table["columns"]
    back = records.read(tmp_path / f"{CELL}.em.json")["arcs"][f"{CELL} A->X"]["points"]
    assert back[0]["layers"]["met1"]["average_rate"] > 0 and "average_rate_reason" not in back[0]["layers"]["met1"]
    assert back[1]["layers"]["met1"]["average_rate"] is None
    assert back[1]["layers"]["met1"]["average_rate_reason"] == "met1_0 carries no current."


def test_a_reason_goes_where_its_figure_goes():
    rows = [{"a": None, "a_reason": "none", "b": 1.0}, {"a": None, "a_reason": "none", "b": 2.0}]
    assert records.table(rows, keep=lambda column: column != "a")["same"] == {}
    assert records.table(rows)["same"] == {"a": None, "a_reason": "none"}
    with pytest.raises(RecordError, match="beside no figure"):
        records.table([{"b": 1.0, "c_reason": "none"}])


def test_an_infinite_figure_is_not_written(tmp_path):
    with pytest.raises(RecordError, match="null with its reason"):
        write(tmp_path / f"{CELL}.em.json", [dict(point(5e-16), em_rate=float("inf"))])


# reading

@pytest.mark.parametrize("word", ["Infinity", "-Infinity", "NaN"])
def test_infinity_or_nan_in_a_record_fails_in_one_line(tmp_path, word):
    path = tmp_path / f"{CELL}.em.json"
    path.write_text('{\n "stamp": "00",\n "arcs": {},\n "rate": [1.0,\n  ' + word + ']\n}\n')
    with pytest.raises(RecordError) as caught:
        records.read(path)
    assert str(caught.value) == f"{path}: {word} on line 5 is not strict JSON"


@pytest.mark.parametrize("text", ["{", "", '{"arcs": [1]}', '{"arcs": {"a": {"points": {"rows": []}}}}'],
                         ids=["cut-short", "empty", "arcs-not-a-table", "table-without-columns"])
def test_a_garbled_record_fails_in_one_line(tmp_path, text):
    path = tmp_path / f"{CELL}.em.json"
    path.write_text(text)
    with pytest.raises(RecordError) as caught:
        records.read(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: ") and "\n" not in message


def test_a_missing_record_fails_in_one_line(tmp_path):
    with pytest.raises(RecordError, match="No such file"):
        records.load(tmp_path / "absent.em.json")


def infinite(tmp_path):
    path = tmp_path / f"{CELL}.em.json"
    path.write_text('{"stamp": "00", "arcs": {}, "rate": Infinity}\n')
    return path


def test_the_benches_refuse_infinity(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "1.8" if name == "SIGNOFF_VDD" else str(tmp_path))
    path = infinite(tmp_path)
    for command in (["direct", str(path), CELL], ["strap", str(path), str(tmp_path / "case.lib"), CELL]):
        assert bench.main(command) == 1
        assert capsys.readouterr().err == f"bench failed: {path}: Infinity on line 1 is not strict JSON\n"


def test_the_reports_refuse_infinity(tmp_path, capsys):
    path = infinite(tmp_path)
    assert em_report.main([str(path), "--out", str(tmp_path / "em.md")]) == 1
    assert capsys.readouterr().err == f"python -m bremlim.reports.em: {path}: Infinity on line 1 is not strict JSON\n"
    with pytest.raises(settling.SettlingError, match="Infinity on line 1 is not strict JSON"):
        settling.rows(path)
