"""pytest-xdist workers, each running one ngspice at a time in a build folder of its own."""

import os

import pytest

# A worker has a core to itself, so it runs its decks one at a time. Workers sharing build/ would run the
# same deck in the same build/runs folder, and in a fresh clone their first calls would clear each other's
# joblib cache. spice.py reads BREMLIM_BUILD on import, so both are set here. The path is relative, like
# the default, so that a clone made by test_stamp.py builds inside itself.
WORKER = os.environ.get("PYTEST_XDIST_WORKER")
if WORKER:
    os.environ["BREMLIM_JOBS"] = "1"
    os.environ["BREMLIM_BUILD"] = os.path.join("build", "pytest", WORKER)


@pytest.hookimpl(optionalhook=True)
def pytest_xdist_auto_num_workers(config):
    # with psutil installed, -n auto would count physical cores and ignore taskset
    if "PYTEST_XDIST_AUTO_NUM_WORKERS" not in os.environ:
        return len(os.sched_getaffinity(0)) or 1


def pytest_collection_modifyitems(config, items):
    # Under --dist loadgroup each ngspice module keeps to one worker, so its module fixtures are built
    # once, and the largest modules start first.
    if WORKER:
        for item in items:
            if item.get_closest_marker("ngspice"):
                item.add_marker(pytest.mark.xdist_group(item.module.__name__))
