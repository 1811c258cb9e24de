import json
import math
import subprocess

import pytest

from bremlim import bench
from bremlim.sim import records, spice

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


def direct_record(tmp_path, monkeypatch, types):
    """A record of one arc a timing type, every point the same, in signoff's environment."""
    arcs = {f"case A{number}->X": {"related_pin": f"A{number}", "output": "X", "side": {}, "timing_type": kind,
                                   "slews_s": [1e-11], "loads_f": [1e-13],
                                   "points": records.table([point(1e-3, 2e-3)], None)}
            for number, kind in enumerate(types)}
    record = tmp_path / "case_buf.current.json"
    record.write_text(json.dumps({"supplies": {"VPWR": 1.8, "VGND": 0.0}, "arcs": arcs}))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "case_buf.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return record


def test_direct_plays_back_combinational_arcs_only(tmp_path, monkeypatch, capsys):
    played = []
    monkeypatch.setattr(bench, "bench_points", lambda arc: arc["points"])
    monkeypatch.setattr(bench, "run_point", lambda cell, arc, *rest: (
        played.append(arc["related_pin"]) or (RATE, {"average": 1.0, "rms": 1.0, "peak": 1.0},
                                             {"average": 1.0, "rms": 1.0, "peak": 1.0})))
    record = direct_record(tmp_path, monkeypatch, ["rising_edge", "combinational"])
    assert bench.main(["direct", str(record), "case_buf"]) == 0
    assert played == ["A1"]
    assert "A0->X (rising_edge) is not played back" in capsys.readouterr().out


def test_direct_with_no_arc_to_play_back_fails(tmp_path, monkeypatch, capsys):
    record = direct_record(tmp_path, monkeypatch, ["rising_edge"])
    assert bench.main(["direct", str(record), "case_buf"]) != 0
    assert "holds no arc that the bench can play back" in capsys.readouterr().err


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


# strap bench

from bremlim.em import limits as em_limits


@pytest.mark.parametrize("order", [1, -1], ids=["first-worst", "last-worst"])
def test_worst_share_in_either_order(order):
    allowed = {"li1_a": (1e-4, 2e-4), "li1_b": (1e-4, 2e-4), "mcon_via": (3.6e-4, None)}
    measured = {"li1_a": (0.5e-4, 1.9e-4), "li1_b": (0.97e-4, 0.5e-4), "mcon_via": (3e-4, 9.9)}
    measured = dict(list(measured.items())[::order])
    # the via's RMS is not judged, so li1_b's average at 0.97 of its limit is the worst, ahead of li1_a's RMS
    assert bench.worst_share(measured, allowed) == (pytest.approx(0.97), "li1_b", "average")


def test_worst_share_with_no_limit_fails():
    with pytest.raises(bench.BenchError):
        bench.worst_share({"via": (1.0, 1.0)}, {"via": (None, None)})


def test_expected_share_by_hand():
    # at a quarter of the EM rate the average falls to a quarter of its limit and the RMS to half
    assert bench.expected_share(25e6, 100e6, "average") == pytest.approx(0.25)
    assert bench.expected_share(25e6, 100e6, "rms") == pytest.approx(0.5)
    with pytest.raises(bench.BenchError):
        bench.expected_share(25e6, 100e6, "peak")


def test_bar_limits_by_hand():
    limits = em_limits.load_limits()
    found = bench.bar_limits({"li1_a": {"layer": "li1", "width_um": 0.17}, "via": {"layer": "mcon", "width_um": None}},
                             limits)
    assert found["li1_a"] == (pytest.approx(0.8e-3 * 0.17), pytest.approx(0.60e-3 * 0.17))
    assert found["via"] == (pytest.approx(0.36e-3), None)


def grid_points(switching):
    slews, loads = [1e-11, 1e-10, 5e-10, 1.5e-9], [1e-15, 2e-15, 3e-15, 4e-15, 6e-15, 9e-15]
    return slews, loads, [{"slew_s": slew, "load_f": load, "em_rate": 1e9,
                           "switching_limit": switching(slew, load)} for slew in slews for load in loads]


def test_strap_points_on_and_off_the_grid_and_at_the_switching_limit():
    slews, loads, points = grid_points(lambda slew, load: 5e8 if load >= 3e-15 else 2e9)
    chosen = bench.strap_points(slews, loads, points)
    kinds = {kind: (slew, load) for kind, slew, load in chosen}
    assert kinds["on the grid"] in {(point["slew_s"], point["load_f"]) for point in points}
    slew, load = kinds["off the grid"]
    assert slew not in slews and load not in loads
    slew, load = kinds["last interval"]
    assert slews[-2] < slew < slews[-1] and loads[-2] < load < loads[-1]
    assert kinds["switching limit"] == (1.5e-9, 3e-15)


def test_strap_points_without_a_switching_limited_point_fail():
    slews, loads, points = grid_points(lambda slew, load: 2e9)
    with pytest.raises(bench.BenchError, match="switching limit"):
        bench.strap_points(slews, loads, points)


def test_table_rate_of_a_missing_arc_fails():
    from pathlib import Path

    library = (Path(__file__).parents[1] / "liberty" / "extracted" / "tt_025C_1v80"
               / "sky130_fd_sc_hd__lpflow_isobufsrc_4.lib")
    with pytest.raises(bench.BenchError, match="no em_max_toggle_rate"):
        bench.table_rate(library, "sky130_fd_sc_hd__lpflow_isobufsrc_4", "X", "B")


def test_missing_strap_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cell.spice"))
    record = {"strap": {"netlist": str(tmp_path / "none.spice")}, "arcs": {"a": {"output": "X"}}}
    with pytest.raises(bench.BenchError, match="is missing"):
        bench.strap_netlist(record, "cell", tmp_path)


def test_netlist_body_leaves_out_comments(tmp_path):
    from bremlim.inputs import netlist

    (tmp_path / "a.spice").write_text("* from /one\nr1 a b 1\n")
    (tmp_path / "b.spice").write_text("* from /two\nr1 a b 1\n")
    (tmp_path / "c.spice").write_text("* from /one\nr1 a b 2\n")
    assert netlist.body(tmp_path / "a.spice") == netlist.body(tmp_path / "b.spice")
    assert netlist.body(tmp_path / "a.spice") != netlist.body(tmp_path / "c.spice")
    with pytest.raises(netlist.NetlistError):
        netlist.body(tmp_path / "missing.spice")


def test_neighbours_on_a_line_inside_a_cell_and_outside():
    slews, loads = [1.0, 2.0, 4.0], [1.0, 3.0]
    assert bench.neighbours(slews, loads, 2.0, 3.0) == [(2.0, 3.0)]
    assert bench.neighbours(slews, loads, 3.0, 3.0) == [(2.0, 3.0), (4.0, 3.0)]
    assert bench.neighbours(slews, loads, 3.0, 2.0) == [(2.0, 1.0), (2.0, 3.0), (4.0, 1.0), (4.0, 3.0)]
    with pytest.raises(bench.BenchError, match="outside"):
        bench.neighbours(slews, loads, 5.0, 2.0)


def test_worst_share_of_the_binding_figure_only():
    allowed = {"li1_a": (1e-4, 2e-4)}
    measured = {"li1_a": (0.1e-4, 0.9e-4)}
    assert bench.worst_share(measured, allowed, ("average",)) == (pytest.approx(0.1), "li1_a", "average")


@pytest.mark.parametrize("tabled, switching, ramp, expected", [
    (1e8, 2e8, 1e-9, 1e8),
    (2e8, 1e8, 1e-9, 1e8),
    (1e9, 9e8, 1e-9, 8e8),
    (9e8, 1e9, 1e-9, 8e8),
], ids=["tabled", "switching", "ramp-below-switching", "ramp-below-tabled"])
def test_run_rate_is_the_least_of_three(tabled, switching, ramp, expected):
    assert bench.run_rate(tabled, switching, ramp) == pytest.approx(expected)


@pytest.mark.parametrize("values", [(0.0, 1e8, 1e-9), (1e8, float("nan"), 1e-9), (1e8, 1e8, -1e-9)])
def test_run_rate_of_garbled_figures_fails(values):
    with pytest.raises(bench.BenchError):
        bench.run_rate(*values)
