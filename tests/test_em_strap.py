"""EM figures of the isobufsrc_4 strap netlist at one grid point, against hand figures."""

import math
import tomllib

import pytest

from bremlim.em import limits as em_limits
from bremlim.sim import spice
from bremlim.strap import strap as strap_netlist
from bremlim.timing import arcs
from strap_setup import strap_arc

pytestmark = pytest.mark.ngspice



@pytest.fixture(scope="module")
def point(tmp_path_factory):
    built, setup, arc, conditions = strap_arc(tmp_path_factory.mktemp("em"))
    slew, load = arc.slews[1], arc.loads[-1]
    vectors = strap_netlist.bar_vectors(built["strap"])
    deck = arcs.arc_deck(arc, [(slew, load)], extra=vectors.values())
    data = spice.run(deck)[deck.outputs[0]]
    figures = arcs.measure_point(arc, data, slew, load)
    conductors = em_limits.strap_conductors(arc, built["strap"], vectors, data, slew, load, figures)
    limits = em_limits.load_limits()
    windows = (figures["rise"]["window"][1] - figures["rise"]["window"][0],
               figures["fall"]["window"][1] - figures["fall"]["window"][0])
    pin = em_limits.pin_rate(conductors, limits, conditions["temperature"], windows)
    return {"built": built, "figures": figures, "conductors": conductors, "pin": pin, "load": load,
            "vdd": setup.vdd, "limits": limits, "capacitance": built["capacitance"]}


def test_charge_through_the_via_is_c_v(point):
    via = next(conductor for conductor in point["conductors"] if conductor.layer == "mcon")
    # The load and the strap's own capacitance above the drains are charged through the via.
    expected = point["load"] * point["vdd"]
    for charge in (via.q_rise, via.q_fall):
        assert charge == pytest.approx(expected, rel=0.05), "charge per toggle through the via is not C V"


def test_rate_of_the_worst_bar_by_hand(point):
    pin = point["pin"]
    worst = next(conductor for conductor in point["conductors"] if conductor.name == pin.conductor)
    # the file's own figures, in mA, converted here by hand
    figures = tomllib.loads(em_limits.LIMITS.read_text())["layer"][worst.layer]
    if worst.width_um is None:
        average, rms = figures["avg_ma_per_cut"] * 1e-3, None
    else:
        average = figures["avg_ma_per_um"] * 1e-3 * worst.width_um
        rms = figures["rms_ma_per_um"] * 1e-3 * worst.width_um
    by_hand = 2 * average / (worst.q_rise + worst.q_fall)
    if rms is not None:
        by_hand = min(by_hand, 2 * rms ** 2 / (worst.s_rise + worst.s_fall))
    assert pin.rate == pytest.approx(by_hand, rel=1e-9)
    assert all(em_limits.conductor_rate(conductor, point["limits"].layer(conductor.layer)).rate >= pin.rate
               for conductor in point["conductors"])


def test_every_layer_of_the_strap_is_judged(point):
    assert set(point["pin"].layers) == {"li1", "licon_ndiff", "licon_pdiff", "mcon", "met1"}
    record = em_limits.point_record(point["pin"], point["figures"])
    assert record["layer"] == point["pin"].layer and math.isfinite(record["em_rate"])
    assert record["switching_limit"] == pytest.approx(1 / max(record["windows"]))
    assert set(record["layers"]) == set(point["pin"].layers)
