"""Strap runs judged in the worker pool against the same runs judged in this process, and the run id."""

import os
import re

import pytest

from bremlim.em import limits as em_limits, tables as emtable
from bremlim.sim import measure, spice
from bremlim.timing import arcs, characterise
from strap_setup import CELL, strap_arc

pytestmark = pytest.mark.ngspice

_real_judge_run = emtable.judge_run


def _judged(arc, cell, points, jobs):
    em_arc = emtable.EmArc(arc, cell, list(arc.slews), list(arc.loads))
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("BREMLIM_JOBS", str(jobs))
        # two points a deck, so that the pool gets more decks than the first
        patch.setattr(characterise, "CHUNK", 2)
        patch.setattr(emtable, "judge_run", _judge_and_tag)
        emtable.run_and_judge([(em_arc, points)])
    return em_arc


def _judge_and_tag(cell, run, keep=False):
    _real_judge_run(cell, run, keep)
    run.process = os.getpid()


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    built, _, arc, conditions = strap_arc(tmp_path_factory.mktemp("workers"))
    cell = emtable.StrapCell(CELL, built, em_limits.load_limits(), conditions["temperature"])
    points = [(slew, load) for slew in arc.slews[:2] for load in arc.loads[:3]]
    pooled = _judged(arc, cell, points, 2)
    local = _judged(arc, cell, points, 1)
    return arc, cell, points, pooled, local


def test_pool_judges_as_this_process_does(runs):
    _, _, points, pooled, local = runs
    assert any(pooled.runs[point].process != os.getpid() for point in points)
    assert all(local.runs[point].process == os.getpid() for point in points)
    for point in points:
        ours, theirs = pooled.runs[point], local.runs[point]
        assert ours.pin == theirs.pin
        assert ours.bars == theirs.bars and ours.filaments == theirs.filaments
        assert ours.figures == theirs.figures and ours.key == theirs.key
        assert ours.ports is None and theirs.ports is None


def test_kept_node_currents_come_back_from_the_pool(runs):
    arc, cell, points, _, local = runs
    em_arc = emtable.EmArc(arc, cell, list(arc.slews), list(arc.loads))
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("BREMLIM_JOBS", "2")
        patch.setattr(characterise, "CHUNK", 2)
        emtable.run_and_judge([(em_arc, points)], keep=True)
    for point in points:
        assert set(em_arc.runs[point].ports) == {"rise", "fall"}
        assert em_arc.runs[point].pin == local.runs[point].pin


def test_a_measurement_failure_in_a_worker_names_the_point(runs, monkeypatch):
    arc, cell, points, _, _ = runs
    parent, failing = os.getpid(), points[-1]
    measure_point = arcs.measure_point

    def failing_in_a_worker(arc, data, slew, load):
        if os.getpid() != parent and (slew, load) == failing:
            raise measure.MeasureError("no output edge")
        return measure_point(arc, data, slew, load)

    monkeypatch.setattr(emtable, "measure_point", failing_in_a_worker)
    # the fixture's pool has warmed the cache, so every deck goes to a worker
    monkeypatch.setattr(spice, "_WARMED", True)
    message = f"{arc.label} at slew {failing[0]:.4g} s, load {failing[1]:.4g} F on the strap: no output edge"
    with pytest.raises(emtable.EmTableError, match=re.escape(message)):
        _judged(arc, cell, points, 2)


def test_run_id_does_not_follow_the_checkout(tmp_path, monkeypatch):
    found = {}
    for name, body in (("one", "r1 a b 1k\n"), ("two", "r1 a b 1k\n"), ("three", "r1 a b 2k\n")):
        folder = tmp_path / name
        folder.mkdir()
        # as in a strap netlist, the title names the source netlist by its absolute path
        (folder / "cell.spice").write_text(f"* generated from {folder}/source.spice\n{body}")
        monkeypatch.chdir(folder)
        deck = spice.Deck(f"* divider\n.include {folder}/cell.spice\n.end\n", ())
        found[name] = (spice.run_id(deck), spice.deck_key(deck))
    assert found["one"][0] == found["two"][0]
    assert found["one"][1] != found["two"][1]
    assert found["three"][0] != found["one"][0]
