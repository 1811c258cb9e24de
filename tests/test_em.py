import math

import pytest

from bremlim.em.limits import (LIMITS, Budget, Conductor, EmError, binding_layer, load_limits, peak_verdict, pin_rate,
                        switching_limit, toggle_rate, verdict)
from bremlim.peec import load_stack

TEXT = LIMITS.read_text()
CORNER_C = 25.0
WINDOWS = (2e-9, 3e-9)

# Hand figures from the LEF numbers: mA per um over the thickness (met1 0.35 um, li1 0.1 um) in A/m^2,
# and A per cut. li1 is 0.8 mA/um average and 0.60 mA/um RMS.
DENSITY = {
    "met1": (8.0e9, 1.7428571e10),
    "li1": (8.0e9, 6.0e9),
}
PER_CUT = {"mcon": 3.6e-4, "licon_ndiff": 3.6e-4, "licon_pdiff": 3.6e-4}
# a bar of each layer for the verdict tests, with its allowed currents worked by hand
BARS = {
    "li1": (0.17, 1.36e-4, 1.02e-4),
    "met1": (1.0, 2.8e-3, 6.1e-3),
    "mcon": (None, 3.6e-4, None),
    "licon_ndiff": (None, 3.6e-4, None),
    "licon_pdiff": (None, 3.6e-4, None),
}


@pytest.fixture(scope="module")
def limits():
    return load_limits()


def edited(tmp_path, old, new):
    assert old in TEXT, f"{old!r} is not in the limit file"
    path = tmp_path / "limits.toml"
    path.write_text(TEXT.replace(old, new, 1))
    return path


def bar_at(layer, rate, side, name="bar"):
    """A bar whose allowed toggle rate on the given side is exactly rate, by the hand figures."""
    width, average, rms = BARS[layer]
    if side == "average":
        charge = average / rate
        return Conductor(layer, name, charge, charge, 0.0, 0.0, 0.0, width)
    squared = rms**2 / rate
    return Conductor(layer, name, 0.0, 0.0, squared, squared, 0.0, width)


def met1_average_of_1um_bar(limits):
    return limits.layer("met1").allowed(1.0).average


# conversion

@pytest.mark.parametrize("layer", sorted(DENSITY))
def test_routing_densities_match_hand_figures(limits, layer):
    limit = limits.layer(layer)
    assert limit.kind == "routing"
    assert limit.average == pytest.approx(DENSITY[layer][0], rel=1e-6)
    assert limit.rms == pytest.approx(DENSITY[layer][1], rel=1e-6)
    assert limit.peak is None and limit.tj_c == 90.0


@pytest.mark.parametrize("layer", sorted(PER_CUT))
def test_cuts_per_cut_match_hand_figures(limits, layer):
    limit = limits.layer(layer)
    assert limit.kind == "cut"
    assert limit.allowed().average == pytest.approx(PER_CUT[layer], rel=1e-6)
    assert limit.not_judged == ("rms", "peak")


@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_bar_currents_match_hand_figures(limits, layer):
    width, average, rms = BARS[layer]
    allowed = limits.layer(layer).allowed(width)
    assert allowed.average == pytest.approx(average, rel=1e-6)
    assert allowed.rms == pytest.approx(rms, rel=1e-6)
    assert allowed.peak is None


def test_met1_average_of_a_1um_bar(limits):
    assert met1_average_of_1um_bar(limits) == pytest.approx(2.8e-3, rel=1e-6), \
        "met1 average limit of a 1 um bar is not the hand figure 2.8 mA"


def test_a_file_written_in_amperes_misses_the_hand_figure(tmp_path):
    path = edited(tmp_path, "avg_ma_per_um = 2.8", "avg_ma_per_um = 0.0028")
    assert met1_average_of_1um_bar(load_limits(path)) != pytest.approx(2.8e-3, rel=1e-6)


def test_li1_stand_ins(limits):
    stack = load_stack()
    li1, met1 = limits.layer("li1"), limits.layer("met1")
    assert li1.stand_in["layer"] == "met1" and "DR11" in li1.stand_in["reason"]
    assert li1.average == pytest.approx(met1.average, rel=1e-9)

    # equal heating per area, within the rounding of 0.603 to 0.60, and far from density scaling (1.74)
    heating = 6.1 * math.sqrt(stack["met1"].sheet_ohm_per_sq / stack["li1"].sheet_ohm_per_sq)
    assert li1.allowed(1.0).rms * 1e3 == pytest.approx(heating, rel=0.01)
    assert li1.allowed(1.0).rms * 1e3 < 0.7


@pytest.mark.parametrize("layer", ["licon_ndiff", "licon_pdiff"])
def test_licon_stands_in_from_mcon(limits, layer):
    assert limits.layer(layer).stand_in["layer"] == "mcon"
    assert limits.layer(layer).average == limits.layer("mcon").average


def test_reference_toggle_rate(limits):
    assert limits.reference_rate == 2.0e8
    assert "100 MHz" in limits.reference_reason
    assert limits.temperature is None


# toggle rate

def test_toggle_rate_against_hand_evaluation(limits):
    # li1, 0.17 um: 2 x 0.136 mA / 0.56 pC = 485.7 MHz, 2 x (0.102 mA)^2 / 4.8e-16 A^2 s = 43.35 MHz
    bar = Conductor("li1", "spine", 0.21e-12, 0.35e-12, 1.8e-16, 3.0e-16, 4.0e-3, 0.17)
    pin = pin_rate([bar], limits, CORNER_C, WINDOWS)
    entry = pin.layers["li1"]
    assert entry.rate.average == pytest.approx(4.857143e8, rel=1e-6)
    assert entry.rate.rms == pytest.approx(4.335e7, rel=1e-6)
    assert (pin.rate, pin.binding, pin.layer, pin.conductor) == (pytest.approx(4.335e7, rel=1e-6), "rms", "li1",
                                                                 "spine")


def test_cut_rate_against_hand_evaluation(limits):
    # 2 x 0.36 mA / 0.8 pC = 900 MHz; the cut has no RMS figure
    cut = Conductor("mcon", "via", 0.3e-12, 0.5e-12, 1e-13, 1e-13, 5e-3)
    pin = pin_rate([cut], limits, CORNER_C, WINDOWS)
    assert pin.rate == pytest.approx(9.0e8, rel=1e-6)
    assert pin.binding == "average" and pin.not_judged["mcon"] == ("rms", "peak")


def test_filament_takes_densities(limits):
    # 2 x 8e9 A/m^2 / 16 C/m^2 = 1 GHz
    filament = Conductor("li1", "f3", 8.0, 8.0, 0.0, 0.0, 0.0, filament=True)
    assert pin_rate([filament], limits, CORNER_C, WINDOWS).rate == pytest.approx(1.0e9, rel=1e-6)


def test_filament_on_a_cut_fails(limits):
    with pytest.raises(EmError, match="judged by its current"):
        pin_rate([Conductor("mcon", "f0", 1.0, 1.0, 1.0, 1.0, 1.0, filament=True)], limits, CORNER_C, WINDOWS)


def test_toggle_rate_picks_the_smaller_side():
    assert toggle_rate(1.0, 1.0, 1.0, 1.0, 0.5, 0.5).binding == "average"
    assert toggle_rate(1.0, 1.0, 0.5, 0.5, 1.0, 1.0).binding == "rms"
    assert toggle_rate(1.0, None, 1.0, 1.0, 9.0, 9.0).rate == 1.0


@pytest.mark.parametrize("figures", [(-1.0, 1.0, 1.0, 1.0), (1.0, math.nan, 1.0, 1.0), (1.0, 1.0, "x", 1.0)])
def test_garbled_integrals_fail(figures):
    with pytest.raises(EmError):
        toggle_rate(1.0, 1.0, *figures)


def test_switching_limit_stays_beside_the_em_rate(limits):
    # 10 ns window: toggles 10 ns apart, 1e8 toggles a second, below the 680 MHz EM rate of the bar
    bar = bar_at("li1", 6.8e8, "average")
    pin = pin_rate([bar], limits, CORNER_C, (4e-9, 10e-9))
    assert pin.rate == pytest.approx(6.8e8, rel=1e-9)
    assert pin.switching_limit == pytest.approx(1.0e8, rel=1e-12)
    assert switching_limit(10e-9, 4e-9) == switching_limit(4e-9, 10e-9)


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_least_bar_in_either_order(limits, order):
    bars = {"wide": bar_at("li1", 9e8, "average", "wide"), "narrow": bar_at("li1", 3e8, "average", "narrow")}
    pin = pin_rate([bars[name] for name in order], limits, CORNER_C, WINDOWS)
    assert (pin.conductor, pin.rate) == ("narrow", pytest.approx(3e8, rel=1e-9))


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("share, tied", [(0.5, True), (0.99, True), (1.01, False), (2.0, False)])
def test_symmetric_filaments_tie_within_the_tolerance(limits, order, share, tied):
    # the second filament's rate is lower by share of the tolerance
    from bremlim.em import limits as em_limits

    first = bar_at("li1", 3e8, "average", "f1")
    second = bar_at("li1", 3e8 * (1 - share * em_limits.TIE), "average", "f2")
    bars = [first, second] if not order else [second, first]
    pin = pin_rate(bars, limits, CORNER_C, WINDOWS)
    assert pin.conductor == (bars[0].name if tied else "f2")


def test_missing_layer_of_a_strap_fails(tmp_path, limits):
    start = TEXT.index("[layer.licon_pdiff]")
    end = TEXT.index("[max_capacitance]")
    path = tmp_path / "limits.toml"
    path.write_text(TEXT[:start] + TEXT[end:])
    short = load_limits(path)
    with pytest.raises(EmError, match="no EM limit for layer licon_pdiff"):
        pin_rate([bar_at("licon_pdiff", 1e9, "average")], short, CORNER_C, WINDOWS)


def test_no_conductor_or_no_current_fails(limits):
    with pytest.raises(EmError, match="no strap conductor"):
        pin_rate([], limits, CORNER_C, WINDOWS)
    with pytest.raises(EmError, match="carries current"):
        pin_rate([Conductor("li1", "idle", 0.0, 0.0, 0.0, 0.0, 0.0, 0.17)], limits, CORNER_C, WINDOWS)


# peak

def test_peak_not_judged_without_a_figure(limits):
    bar = Conductor("met1", "landing", 1e-12, 1e-12, 1e-15, 1e-15, 1.0, 1.0)
    pin = pin_rate([bar], limits, CORNER_C, WINDOWS)
    assert pin.binding != "peak" and "peak" in pin.not_judged["met1"]
    assert peak_verdict(bar, limits.layer("met1")) == (False, None, None)


@pytest.mark.parametrize("peak,passes", [(9.99e-3, True), (10.01e-3, False)])
def test_peak_judged_where_given(tmp_path, peak, passes):
    path = edited(tmp_path, "rms_ma_per_um = 6.1\n", "rms_ma_per_um = 6.1\npeak_ma_per_um = 10.0\n")
    limits = load_limits(path)
    bar = Conductor("met1", "landing", 1e-12, 1e-12, 1e-15, 1e-15, peak, 1.0)
    judged, within, allowed = peak_verdict(bar, limits.layer("met1"))
    assert judged and within == passes and allowed == pytest.approx(10.0e-3, rel=1e-9)
    pin = pin_rate([bar], limits, CORNER_C, WINDOWS)
    assert (pin.binding == "peak") == (not passes)
    assert "peak" not in pin.not_judged.get("met1", ())


# verdicts

SIDES = [(layer, "average") for layer in BARS] + [("li1", "rms"), ("met1", "rms")]
BUDGET = Budget(5.0e8, 50e-15)


@pytest.mark.parametrize("layer,side", SIDES)
def test_one_layer_just_past_its_limit_fails(limits, layer, side):
    others = [bar_at(name, 2 * BUDGET.toggle_rate, "average", name) for name in BARS if name != layer]
    past = bar_at(layer, BUDGET.toggle_rate * 0.999, side, layer)
    pin = pin_rate(others + [past], limits, CORNER_C, WINDOWS)
    result = verdict(BUDGET, {name: entry.rate.rate for name, entry in pin.layers.items()})
    assert not result.passes, f"{layer} just past its {side} limit passed the verdict"
    assert result.layer == layer and pin.binding == side


@pytest.mark.parametrize("layer,side", SIDES)
def test_one_layer_just_inside_its_limit_passes(limits, layer, side):
    others = [bar_at(name, 2 * BUDGET.toggle_rate, "average", name) for name in BARS if name != layer]
    inside = bar_at(layer, BUDGET.toggle_rate * 1.001, side, layer)
    pin = pin_rate(others + [inside], limits, CORNER_C, WINDOWS)
    result = verdict(BUDGET, {name: entry.rate.rate for name, entry in pin.layers.items()})
    assert result.passes and result.layer == layer


@pytest.mark.parametrize("rates", [{"li1": 1e8, "met1": 3e8, "mcon": 2e8}, {"met1": 3e8, "mcon": 2e8, "li1": 1e8},
                                   {"mcon": 2e8, "li1": 1e8, "met1": 3e8}])
def test_worst_layer_is_the_least_rate_in_any_order(rates):
    assert binding_layer(rates) == ("li1", 1e8)


@pytest.mark.parametrize("order", [("li1", "met1"), ("met1", "li1")])
def test_verdict_names_the_worst_layer_in_either_order(order):
    rates = {"li1": 4e8, "met1": 6e8}
    result = verdict(BUDGET, {name: rates[name] for name in order})
    assert not result.passes and result.layer == "li1"
    assert dict((name, usage) for name, _, usage in result.rows)["li1"] == pytest.approx(1.25)


@pytest.mark.parametrize("rows", [[3e8, 9e8], [9e8, 3e8]])
def test_verdict_takes_the_fastest_slew_row(rows):
    # the slow row alone passes, the fast one fails (design review DR14)
    assert verdict(BUDGET, {"li1": [9e8]}).passes
    assert not verdict(BUDGET, {"li1": rows, "met1": 2e9}).passes


@pytest.mark.parametrize("rates", [{}, {"li1": []}, {"li1": math.nan}, {"li1": -1.0}, {"li1": "fast"}])
def test_verdict_on_garbled_rates_fails(rates):
    with pytest.raises(EmError):
        verdict(BUDGET, rates)


@pytest.mark.parametrize("rate,load", [(0.0, 1e-15), (1e8, -1e-15), (math.inf, 1e-15)])
def test_garbled_budget_fails(rate, load):
    with pytest.raises(EmError):
        Budget(rate, load)


# temperature

@pytest.mark.parametrize("tj_c,holds", [(24.9, False), (25.1, True)])
def test_limit_temperature_against_the_corner(tmp_path, tj_c, holds):
    path = edited(tmp_path, "tj_c = 90.0", f"tj_c = {tj_c}")
    limits = load_limits(path)
    bar = bar_at("li1", 6.8e8, "average")
    if holds:
        assert pin_rate([bar], limits, CORNER_C, WINDOWS).rate == pytest.approx(6.8e8, rel=1e-9)
    else:
        with pytest.raises(EmError, match="hotter than the 24.9 C at which the met1 limit holds"):
            pin_rate([bar], limits, CORNER_C, WINDOWS)


def test_shipped_limits_stop_above_90_c(limits):
    assert limits.at(90.0).layer("met1").average == limits.layer("met1").average
    with pytest.raises(EmError, match="no temperature rule"):
        limits.at(90.1)


ROW_125 = """
[[temperature.derate]]
tj_c = 125.0
average = 0.3
rms = 0.8
"""
ROW_105 = """
[[temperature.derate]]
tj_c = 105.0
average = 0.6
rms = 0.9
"""
RULE = '\n[temperature]\nsource = "test rule"\n' + ROW_125 + ROW_105


@pytest.mark.parametrize("rows", [ROW_125 + ROW_105, ROW_105 + ROW_125])
def test_temperature_rule_derates_hot_corners(tmp_path, rows):
    path = tmp_path / "limits.toml"
    path.write_text(TEXT + '\n[temperature]\nsource = "test rule"\n' + rows)
    limits = load_limits(path)
    hot = limits.at(110.0).layer("met1")
    assert hot.average == pytest.approx(0.3 * 8.0e9) and hot.rms == pytest.approx(0.8 * 1.7428571e10, rel=1e-6)
    assert limits.at(100.0).layer("met1").average == pytest.approx(0.6 * 8.0e9)
    with pytest.raises(EmError, match="covers no corner"):
        limits.at(125.1)


def test_temperature_rule_needs_a_peak_factor_for_a_peak_figure(tmp_path):
    text = TEXT.replace("rms_ma_per_um = 6.1\n", "rms_ma_per_um = 6.1\npeak_ma_per_um = 10.0\n", 1)
    path = tmp_path / "limits.toml"
    path.write_text(text + RULE)
    with pytest.raises(EmError, match="no peak factor for the met1 peak figure"):
        load_limits(path).at(110.0)
    path.write_text(text + RULE.replace("rms = 0.8", "rms = 0.8\npeak = 0.5", 1))
    assert load_limits(path).at(110.0).layer("met1").allowed(1.0).peak == pytest.approx(5.0e-3, rel=1e-9)


@pytest.mark.parametrize("old,new", [('source = "test rule"\n', ""), ("average = 0.3", "average = 1.5"),
                                     ("rms = 0.8", 'rms = "0.8"')])
def test_garbled_temperature_rule_fails(tmp_path, old, new):
    path = tmp_path / "limits.toml"
    path.write_text(TEXT + RULE.replace(old, new, 1))
    with pytest.raises(EmError):
        load_limits(path)


# the limit file

@pytest.mark.parametrize("old,new,message", [
    ('source = "sky130_fd_sc_hd nominal technology LEF, LAYER met1 (DCCURRENTDENSITY AVERAGE, ACCURRENTDENSITY '
     'RMS)"\n', "", "layer met1 source is missing"),
    ("avg_ma_per_um = 2.8", 'avg_ma_per_um = "2.8"', "met1 avg_ma_per_um is '2.8', not a number"),
    ("avg_ma_per_um = 2.8", "avg_ma_per_um = -2.8", "must be positive"),
    ("avg_ma_per_um = 2.8", "avg_ma_per_um = 0", "must be positive"),
    ("avg_ma_per_um = 2.8", "avg_ma_per_um = nan", "not a number"),
    ("avg_ma_per_um = 2.8", "avg_ma_per_um = 2.8.1", "limits.toml"),
    ("avg_ma_per_um = 2.8", "avg_a_per_um = 0.0028", "unknown key avg_a_per_um"),
    ("avg_ma_per_cut = 0.36", "avg_ma_per_um = 0.36", "unknown key avg_ma_per_um"),
    ("tj_c = 90.0", 'tj_c = "hot"', "tj_c is 'hot'"),
    ("avg_ma_per_um = 0.8\n", "", "layer li1 has a stand-in but no avg_ma_per_um"),
    ('layer = "met1"', 'layer = "li1"', "layer li1 stands in for li1"),
    ('layer = "mcon"', 'layer = "met1"', "licon_ndiff stands in for met1"),
    ("toggle_rate_per_s = 2.0e8", "toggle_rate_per_s = 0.0", "toggle_rate_per_s is 0.0"),
    ("[max_capacitance]", "[capacitance]", "unknown key capacitance"),
])
def test_garbled_limit_file_fails(tmp_path, old, new, message):
    with pytest.raises(EmError, match=message):
        load_limits(edited(tmp_path, old, new))


def test_layer_with_no_figure_and_no_stand_in_stops_with_its_name(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(TEXT + '\n[layer.via_test]\ntj_c = 90.0\nsource = "none"\n')
    with pytest.raises(EmError, match="layer via_test is not in the layer stack"):
        load_limits(path)
    start = TEXT.index("avg_ma_per_um = 2.8")
    path.write_text(TEXT[:start] + TEXT[start:].replace("avg_ma_per_um = 2.8\n", "").replace(
        "rms_ma_per_um = 6.1\n", "", 1))
    with pytest.raises(EmError, match="layer met1 has no avg_ma_per_um and no stand-in"):
        load_limits(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(EmError, match="missing.toml"):
        load_limits(tmp_path / "missing.toml")


def test_cut_figures_beyond_the_average_are_judged_where_given(tmp_path):
    path = edited(tmp_path, "avg_ma_per_cut = 0.36\n", "avg_ma_per_cut = 0.36\nrms_ma_per_cut = 0.5\n")
    mcon = load_limits(path).layer("mcon")
    assert mcon.allowed().rms == pytest.approx(5.0e-4, rel=1e-9)
    assert mcon.not_judged == ("peak",)
