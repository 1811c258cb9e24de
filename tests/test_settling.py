"""The energy past each window: the tail measurement, the report's picks and the pending row."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from bremlim.reports import settling
from bremlim.timing import arcs
from bremlim.timing.arcs import CharacteriseError
from bremlim.reports.settling import SettlingError

ROOT = Path(__file__).parents[1]
CORNER = "tt_025C_1v80"
VDD = 1.8


# the tail of one run

def decaying(tau, excess, final, span=10e-3, start=1e-10):
    """A supply current that decays from final + excess at the edge to final with time constant tau."""
    time = np.concatenate([[0.0], start + np.geomspace(1e-13, span - start, 4000)])
    current = final + excess * np.exp(-(time - start).clip(min=0) / tau)
    current[0] = final
    return time, current


def test_tail_against_a_hand_calculation():
    # the supply energy past the window of an exponential: V * excess * tau * exp(-window / tau)
    tau, excess, final, window = 50e-6, 2e-11, 1e-10, (0.0, 10e-9)
    time, current = decaying(tau, excess, final)
    tail = arcs.tail_energy(time, current, VDD, 1e-10, window, 40e-15, "made-up edge")
    assert tail == pytest.approx(VDD * excess * tau * math.exp(-window[1] / tau), rel=1e-3)
    # about 1.8 fJ, so a factor of 2 or a sign would show
    assert 1.7e-15 < tail < 1.9e-15


@pytest.mark.parametrize("factor, settled", [(1.01, True), (0.99, False)], ids=["inside", "past"])
def test_a_run_still_moving_fails_at_its_limit(factor, settled):
    # a slow ramp of the supply current over the whole run moves it by 1e-17 A over the second half,
    # 1e-17 A * 1.8 V * 5 ms = 9e-20 J, which is SETTLED_SHARE of an edge of 9e-18 J
    time = np.linspace(0.0, 10e-3, 2001)
    current = 1e-10 + 2e-17 * (1 - time / 10e-3)
    moving = 1e-17 * VDD * 5e-3
    edge = factor * moving / arcs.SETTLED_SHARE
    if settled:
        arcs.tail_energy(time, current, VDD, 1e-10, (0.0, 10e-9), edge, "made-up edge")
    else:
        with pytest.raises(CharacteriseError, match="still moves"):
            arcs.tail_energy(time, current, VDD, 1e-10, (0.0, 10e-9), edge, "made-up edge")


@pytest.mark.parametrize("garble, says", [
    (lambda time, current: (time, np.where(time > 5e-3, np.nan, current)), "garbled"),
    (lambda time, current: (time[time < 5e-9], current[time < 5e-9]), "ends inside the window"),
], ids=["nan", "short"])
def test_a_garbled_or_short_run_fails(garble, says):
    time, current = garble(*decaying(50e-6, 2e-11, 1e-10))
    with pytest.raises(CharacteriseError, match=says):
        arcs.tail_energy(time, current, VDD, 1e-10, (0.0, 10e-9), 40e-15, "made-up edge")


# the report's picks

def row(share, cell="sky130_fd_sc_hd__lpflow_isobufsrc_16", pin="SLEEP", edge="rise", output=None):
    return {"cell": cell, "flavour": "plain", "pin": pin, "output": output, "when": "!A", "edge": edge,
            "slew_s": 1e-11, "load_f": 5e-16, "window_s": [0.0, 1e-8], "energy_j": 2e-14, "tail_j": share * 2e-14,
            "share": share}


@pytest.mark.parametrize("energy, tail", [(-2e-14, 1.1e-15), (2e-14, -1.1e-15), (-2e-14, -1.1e-15)],
                         ids=["negative-edge", "negative-tail", "both-negative"])
def test_a_share_is_taken_in_magnitude(energy, tail):
    found = arcs.settling_row("A", None, "SLEEP", "rise", (1e-11, 5e-16), (0.0, 1e-8), energy, tail)
    assert found["share"] == pytest.approx(0.055)
    assert settling.over_bound([dict(found, cell="sky130_fd_sc_hd__lpflow_isobufsrc_4", flavour="plain")])


def test_a_tail_just_past_the_bound_is_named():
    found = [row(0.0501, pin="A"), row(0.05, pin="SLEEP")]
    assert [settling.label(entry) for entry in settling.over_bound(found)] == ["isobufsrc_16 A rise"]


@pytest.mark.parametrize("order", [1, -1], ids=["larger-first", "larger-last"])
def test_the_largest_tail_comes_first_in_either_order(order):
    found = [row(0.08, edge="fall"), row(0.11, edge="rise", output="X")][::order]
    assert [settling.label(entry) for entry in settling.over_bound(found)] == ["isobufsrc_16 SLEEP to X rise",
                                                                              "isobufsrc_16 SLEEP fall"]


def _record(tmp_path, edges):
    path = tmp_path / "unit.current.json"
    path.write_text(json.dumps({"cell": "c", "flavour": "plain", "arcs": {},
                                "settling": {"span_s": 1e-2, "step_s": 2e-5, "edges": edges}}))
    return path


@pytest.mark.parametrize("edges, says", [
    (None, "settling"),
    ([], "no settling rows"),
    ([{"pin": "A"}], "no edge"),
], ids=["no-section", "empty", "garbled-row"])
def test_a_record_without_its_settling_rows_fails(tmp_path, edges, says):
    path = _record(tmp_path, edges) if edges is not None else tmp_path / "unit.current.json"
    if edges is None:
        path.write_text(json.dumps({"cell": "c", "flavour": "plain", "arcs": {}}))
    with pytest.raises(SettlingError, match=says):
        settling.rows(path)


# the committed units against the pending list

def _pending_row():
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.split() and line.split()[0] == settling.ROW:
            return line
    return None


def test_every_tail_past_the_bound_stands_on_the_pending_row():
    found = [entry for flavour in settling.FLAVOURS
             for path in sorted((ROOT / "liberty" / flavour / CORNER).glob("*.current.json"))
             for entry in settling.rows(path)]
    assert found
    over = settling.over_bound(found)
    pending = _pending_row()
    if not over:
        assert pending is None, f"{settling.ROW} stands on signoff/pending with no tail past the bound"
        return
    assert pending is not None
    missing = [f"{entry['flavour']} {settling.label(entry)}" for entry in over
               if f"{entry['flavour']} {settling.label(entry)} " not in pending]
    assert not missing, f"not named on {settling.ROW}: {missing}"
