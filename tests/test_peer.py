import json
import os
from pathlib import Path

import numpy as np
import pytest

from bremlim.peec.compare import (PEER, TOLERANCE, PeerError, agreement, check_peer, compare, relative_error,
                                  run_peer, within, worst)

CASES = sorted((Path(__file__).parent / "cases").glob("strap_*.json"))
SKIN = Path(__file__).parent / "cases" / "skin_met1_wide.json"
ROOT = Path(__file__).resolve().parent.parent


# accuracy gate: every case, every frequency, every port entry, R and L

@pytest.mark.parametrize("case", CASES + [SKIN], ids=lambda path: path.stem)
def test_filament_solver_agrees_with_fasterhenry(case):
    rows, times = compare([case], ROOT / PEER)
    assert len(rows) == 3 and times[0]["filaments"] > 0
    for row in rows:
        assert row["r_error"] <= TOLERANCE, row
        assert row["l_error"] <= TOLERANCE, row


def test_five_cases_are_compared():
    assert [path.stem for path in CASES] == [
        "strap_li1_bar", "strap_li1_comb", "strap_li1_l_strap", "strap_met1_landing", "strap_met1_rail"]


# the comparison itself

def test_just_past_two_percent_fails():
    assert within(1.0199, 1.0, TOLERANCE)
    assert not within(1.0201, 1.0, TOLERANCE)
    assert not within(0.9799, 1.0, TOLERANCE)


def test_non_finite_or_zero_reference_cannot_be_compared():
    for value, reference in ((1.0, 0.0), (float("nan"), 1.0), (1.0, float("inf"))):
        with pytest.raises(PeerError):
            relative_error(value, reference)


def peer_result(resistance, inductance):
    return {"resistance_ohm": np.array([resistance]), "inductance_h": np.array([inductance])}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_matrix_entry_in_either_order(order):
    reference = [[10.0, 5.0], [5.0, 10.0]]
    diagonal = [10.1, 10.6] if order == 0 else [10.6, 10.1]
    ours = [[diagonal[0], 5.0], [5.0, diagonal[1]]]
    rows = agreement("case", [1e9], peer_result(ours, ours), peer_result(reference, reference))
    assert rows[0]["r_error"] == pytest.approx(0.06) and rows[0]["l_error"] == pytest.approx(0.06)
    assert rows[0]["r_worst_entry"] == ((1, 1) if order == 0 else (0, 0))
    assert rows[0]["r_ours"] == diagonal[0]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_row_in_either_order(order):
    rows = [{"r_error": 0.001, "l_error": 0.004, "frequency_hz": 1e6},
            {"r_error": 0.003, "l_error": 0.002, "frequency_hz": 1e9}]
    if order:
        rows.reverse()
    row, label, error = worst(rows)
    assert (label, error, row["frequency_hz"]) == ("l", 0.004, 1e6)


def good_output():
    return {"case": "c", "ports": ["out"], "frequencies_hz": [1e6], "filaments": 6,
            "resistance_ohm": [[[1.0]]], "inductance_h": [[[1e-12]]], "solve_seconds": 0.001}


@pytest.mark.parametrize("change", [
    lambda d: d.pop("inductance_h"),
    lambda d: d.__setitem__("resistance_ohm", [[[1.0, 2.0]]]),
    lambda d: d.__setitem__("inductance_h", [[[float("nan")]]]),
    lambda d: d.__setitem__("frequencies_hz", [2e6]),
])
def test_garbled_peer_output_fails(change):
    data = good_output()
    check_peer(json.loads(json.dumps(data)), [1e6])
    change(data)
    with pytest.raises(PeerError):
        check_peer(data, [1e6])


def fake_peer(tmp_path, body):
    path = tmp_path / "peer"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return path


def test_peer_that_is_missing_or_fails_or_prints_garbage_fails(tmp_path):
    case = CASES[0]
    with pytest.raises(PeerError, match="not built"):
        run_peer(case, [1e6], tmp_path / "absent")
    with pytest.raises(PeerError, match="exited 2"):
        run_peer(case, [1e6], fake_peer(tmp_path, "echo 'bremlim-peer: bad' >&2; exit 2"))
    with pytest.raises(PeerError, match="no JSON"):
        run_peer(case, [1e6], fake_peer(tmp_path, "echo R = 3"))


def test_peer_refuses_a_bad_geometry(tmp_path):
    peer = ROOT / PEER
    data = json.loads(CASES[0].read_text())
    data["bars"][0]["width"] = -0.18
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PeerError, match="exited 2"):
        run_peer(path, [1e6], peer)
    assert os.access(peer, os.X_OK)
