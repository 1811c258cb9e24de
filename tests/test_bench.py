import json
import math
import subprocess

import pytest

from bremlim import bench, spice

RATE = 1e8


def point(peak_rise, peak_fall, **fields):
    return {
        "slew_s": 1e-11, "load_f": 1e-13, "ramp_s": 1.25e-11,
        "rise": {"charge": 2e-13, "squared_charge": 4e-21, "peak": peak_rise, "transition": 4e-10,
                 "window": [0.0, 2e-9], **fields.get("rise", {})},
        "fall": {"charge": 1e-13, "squared_charge": 2e-21, "peak": peak_fall, "transition": 3e-10,
                 "window": [0.0, 1e-9], **fields.get("fall", {})},
    }


# Expected figures

@pytest.mark.parametrize("peak_rise, peak_fall", [(1e-3, 2e-3), (2e-3, 1e-3)], ids=["fall-larger", "rise-larger"])
def test_expected_hand_figure(peak_rise, peak_fall):
    figures = bench.expected(point(peak_rise, peak_fall), RATE)
    assert figures["average"] == pytest.approx(1.5e-5, rel=1e-12)
    assert figures["rms"] == pytest.approx(5.477226e-7, rel=1e-6)
    assert figures["peak"] == 2e-3


@pytest.mark.parametrize("ours, direct, ratio", [
    (1.052e-3, 1e-3, 1.04),
    (0.948e-3, 1e-3, 1.04),
    (1.048e-3, 1e-3, 0.96),
    (15.2e-6, 10e-6, 1.04),
    (14.8e-6, 10e-6, 0.96),
], ids=["past-bound", "past-bound-below", "inside-bound", "past-floor", "inside-floor"])
def test_error_ratio(ours, direct, ratio):
    assert bench.error_ratio(ours, direct) == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("rise, fall", [(4e-10, 3e-10), (3e-10, 4e-10)])
def test_step_follows_faster_edge(rise, fall):
    assert bench.step(point(1e-3, 1e-3, rise={"transition": rise}, fall={"transition": fall})) == pytest.approx(1.5e-11)


def test_step_limits():
    assert bench.step(point(1e-3, 1e-3, rise={"transition": 1e-12})) == 1e-12
    assert bench.step(point(1e-3, 1e-3, fall={"transition": 2e-9})) == pytest.approx(2e-11)
    assert bench.step(point(1e-3, 1e-3, rise={"transition": 2e-9}, fall={"transition": 3e-9})) == 5e-11


def test_bench_points():
    slews, loads = [1e-11, 1e-10, 1e-9], [1e-15, 1e-14, 5e-14, 1e-13]
    points = [{"slew_s": slew, "load_f": load} for slew in slews for load in loads]
    arc = {"slews_s": slews, "loads_f": loads, "points": points}
    chosen = bench.bench_points(arc)
    assert [(item["slew_s"], item["load_f"]) for item in chosen] == [(1e-11, 1e-13), (1e-9, 5e-14)]


# The toggle period comes from the longer of the two windows; ngspice is replaced by a fixed printout.
@pytest.mark.parametrize("rise_end, fall_end", [(2e-9, 1e-9), (1e-9, 2e-9)])
def test_run_point_period(tmp_path, monkeypatch, rise_end, fall_end):
    netlist = tmp_path / "case_buf.spice"
    netlist.write_text(".subckt case_buf A VGND VPWR X\n.ends\n")
    printout = "charge_abs = 2.0e-12\ncharge_squared = 4.0e-20\ncurrent_peak = 1.5e-3\n"
    decks = []

    def fake_run(command, cwd, **options):
        decks.append((cwd / command[-1]).read_text())
        return subprocess.CompletedProcess(command, 0, stdout=printout, stderr="")

    monkeypatch.setattr(bench.subprocess, "run", fake_run)
    arc = {"related_pin": "A", "output": "X", "side": {}}
    case = point(1e-3, 2e-3, rise={"window": [0.0, rise_end]}, fall={"window": [0.0, fall_end]})
    rate, ours, direct = bench.run_point("case_buf", arc, case, "header.spice", str(netlist), tmp_path, 1.8,
                                         {"VPWR": 1.8, "VGND": 0.0})

    half = 1.5 * 2e-9 + 1.25e-11
    assert rate == pytest.approx(1 / half, rel=1e-5)
    duration = bench.PERIODS * 2 * half
    assert direct["average"] == pytest.approx(2e-12 / duration)
    assert direct["rms"] == pytest.approx(math.sqrt(4e-20 / duration))
    assert direct["peak"] == 1.5e-3
    assert ours["peak"] == 2e-3
    assert "xdut a vgnd vpwr x_cell case_buf" in decks[0]


# Outside signoff

def test_direct_without_signoff(tmp_path, monkeypatch, capsys):
    record = tmp_path / "case_buf.current.json"
    record.write_text(json.dumps({"supplies": {}, "arcs": {}}))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER")

    assert bench.main(["direct", str(record), "case_buf"]) != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_direct_garbled_vdd(tmp_path, monkeypatch):
    record = tmp_path / "case_buf.current.json"
    record.write_text(json.dumps({"supplies": {}, "arcs": {}}))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1v8")

    assert bench.main(["direct", str(record), "case_buf"]) != 0


def test_usage():
    with pytest.raises(SystemExit, match="usage"):
        bench.main(["direct", "record.json"])


# A run that reports a time-step failure but still prints its measurements gives no figure
def test_run_point_time_step_failure(tmp_path, monkeypatch):
    netlist = tmp_path / "case_buf.spice"
    netlist.write_text(".subckt case_buf A VGND VPWR X\n.ends\n")
    printout = ("charge_abs = 2.0e-12\ncharge_squared = 4.0e-20\ncurrent_peak = 1.5e-3\n"
                "doAnalyses: TRAN:  Timestep too small; time = 1e-07\ntran simulation(s) aborted\n")

    def fake_run(command, cwd, **options):
        return subprocess.CompletedProcess(command, 0, stdout=printout, stderr="")

    monkeypatch.setattr(bench.subprocess, "run", fake_run)
    arc = {"related_pin": "A", "output": "X", "side": {}}
    case = point(1e-3, 2e-3, rise={"window": [0.0, 1e-9]}, fall={"window": [0.0, 1e-9]})
    with pytest.raises(spice.SpiceError):
        bench.run_point("case_buf", arc, case, "header.spice", str(netlist), tmp_path, 1.8, {"VPWR": 1.8, "VGND": 0.0})
