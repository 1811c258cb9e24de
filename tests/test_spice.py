import pytest

from bremlim.sim import spice
from bremlim.sim.spice import Deck, SpiceError

pytestmark = pytest.mark.ngspice

DIVIDER = """* bremlim test divider
v1 in 0 1.8
r1 in mid 1k
.include {lower}
{extra}
.control
set wr_singlescale
set wr_vecnames
op
wrdata out.dat {vector}
quit
.endc
.end
"""


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "BUILD", tmp_path / "build")
    return tmp_path / "build"


@pytest.fixture
def ngspice_calls(monkeypatch):
    calls = []
    original = spice.subprocess.run

    def counted(command, **options):
        calls.append(command)
        return original(command, **options)

    monkeypatch.setattr(spice.subprocess, "run", counted)
    return calls


def divider(tmp_path, lower="r2 mid 0 1k\n", extra="", vector="v(mid)", outputs=("out.dat",)):
    path = tmp_path / "lower.sp"
    if lower is not None:
        path.write_text(lower)
    text = DIVIDER.format(lower=path, extra=extra, vector=vector)
    return Deck(text=text, outputs=outputs, name="divider")


# Cache

def test_cache(tmp_path, build, ngspice_calls):
    deck = divider(tmp_path)
    first = spice.run(deck)
    assert first["_cached"] is False
    assert first["out.dat"]["v(mid)"][0] == pytest.approx(0.9, rel=1e-9)
    assert len(ngspice_calls) == 1

    folder = build / "runs" / spice.deck_key(deck)[:16]
    written = {path.name: path.stat().st_mtime_ns for path in folder.iterdir()}
    assert {"divider.sp", "ngspice.txt", "out.dat"} <= set(written)

    second = spice.run(deck)
    assert second["_cached"] is True
    assert second["out.dat"]["v(mid)"][0] == first["out.dat"]["v(mid)"][0]
    assert len(ngspice_calls) == 1
    assert {path.name: path.stat().st_mtime_ns for path in folder.iterdir()} == written


def test_cache_follows_included_file(tmp_path, build, ngspice_calls):
    deck = divider(tmp_path)
    spice.run(deck)

    (tmp_path / "lower.sp").write_text("r2 mid 0 2k\n")
    again = spice.run(deck)
    assert again["_cached"] is False
    assert again["out.dat"]["v(mid)"][0] == pytest.approx(1.2, rel=1e-9)
    assert len(ngspice_calls) == 2


# Failed runs

@pytest.mark.parametrize("options", [
    {"extra": "q9 bogus"},
    {"vector": "v(nothere)"},
    {"outputs": ("out.dat", "missing.dat")},
], ids=["syntax", "unknown-vector", "missing-output"])
def test_failed_run_names_deck(tmp_path, build, options):
    deck = divider(tmp_path, **options)
    deck_path = build / "runs" / spice.deck_key(deck)[:16] / "divider.sp"
    with pytest.raises(SpiceError, match=str(deck_path)):
        spice.run(deck)


def test_missing_include(tmp_path, build, ngspice_calls):
    with pytest.raises(SpiceError, match="lower.sp"):
        spice.run(divider(tmp_path, lower=None))
    assert ngspice_calls == []


@pytest.mark.parametrize("text", [
    "time v(out)\n0 1.0 2.0\n",
    "time v(out)\n0 nan\n",
    "time v(out)\n",
], ids=["columns", "non-finite", "empty"])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "point.dat"
    path.write_text(text)
    with pytest.raises(SpiceError):
        spice.read_wrdata(path)


# Workers

@pytest.mark.parametrize("value", ["two", "0", "-1", "1.5", ""])
def test_workers_garbled(monkeypatch, value):
    monkeypatch.setenv("BREMLIM_JOBS", value)
    with pytest.raises(SpiceError, match="BREMLIM_JOBS"):
        spice.workers()


def test_workers(monkeypatch):
    monkeypatch.setenv("BREMLIM_JOBS", "1")
    assert spice.workers() == 1
    monkeypatch.delenv("BREMLIM_JOBS")
    assert spice.workers() >= 1
