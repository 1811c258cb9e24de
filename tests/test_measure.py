import math

import numpy as np
import pytest

from bremlim.sim.measure import (
    MeasureError,
    Thresholds,
    average_rms,
    charge,
    crossing,
    delay,
    energy,
    peak,
    pin_capacitance,
    ramp_duration,
    signed_charge,
    slew,
    squared_charge,
    transition_window,
)

VDD = 1.8
NS = 1e-9
PS = 1e-12

# Unequal rise and fall thresholds on every pair
HEADER = {
    "input_threshold_pct_rise": 40.0,
    "input_threshold_pct_fall": 55.0,
    "output_threshold_pct_rise": 60.0,
    "output_threshold_pct_fall": 35.0,
    "slew_lower_threshold_pct_rise": 30.0,
    "slew_lower_threshold_pct_fall": 10.0,
    "slew_upper_threshold_pct_rise": 70.0,
    "slew_upper_threshold_pct_fall": 90.0,
    "slew_derate_from_library": 0.5,
}
THRESHOLDS = Thresholds.from_header(HEADER)

# 1 ps samples, with every ramp corner on a sample
TIME = np.linspace(0.0, 12 * NS, 12001)


def pwl(times_ns, levels):
    return np.interp(TIME, np.array(times_ns) * NS, np.array(levels) * VDD)


# Input ramps take 1 ns, output ramps 2 ns on the first edge and 4 ns on the second
RISE_THEN_FALL = {
    "vin": pwl([0, 1, 2, 5, 6, 12], [0, 0, 1, 1, 0, 0]),
    "vout": pwl([0, 1.5, 3.5, 5.5, 9.5, 12], [0, 0, 1, 1, 0, 0]),
}
FALL_THEN_RISE = {
    "vin": pwl([0, 1, 2, 5, 6, 12], [1, 1, 0, 0, 1, 1]),
    "vout": pwl([0, 1.5, 3.5, 5.5, 9.5, 12], [1, 1, 0, 0, 1, 1]),
}
INVERTING = {"vin": RISE_THEN_FALL["vin"], "vout": FALL_THEN_RISE["vout"]}


# Thresholds

def test_from_header_converts_percent():
    assert THRESHOLDS == Thresholds(0.40, 0.55, 0.60, 0.35, 0.30, 0.10, 0.70, 0.90, 0.5)


@pytest.mark.parametrize("key", sorted(HEADER))
def test_from_header_names_missing_key(key):
    header = {name: value for name, value in HEADER.items() if name != key}
    with pytest.raises(MeasureError, match=key):
        Thresholds.from_header(header)


def test_thresholds_reject_inverted_slew_pair():
    with pytest.raises(MeasureError, match="rise"):
        Thresholds(0.5, 0.5, 0.5, 0.5, 0.8, 0.2, 0.2, 0.8, 1.0)


def test_thresholds_reject_zero_derate():
    with pytest.raises(MeasureError, match="derate"):
        Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 0.0)


# Delay and slew on synthetic ramps

@pytest.mark.parametrize(
    "waves, input_rising, output_rising, after, expected",
    [
        # input 40% at 1.4 ns, output 60% of a 2 ns ramp from 1.5 ns at 2.7 ns
        (RISE_THEN_FALL, True, True, 0.0, 1.3 * NS),
        # input 55% at 5.45 ns, output 35% of a 4 ns ramp from 5.5 ns at 8.1 ns
        (RISE_THEN_FALL, False, False, 4 * NS, 2.65 * NS),
        # input 55% at 1.45 ns, output 35% at 2.8 ns
        (FALL_THEN_RISE, False, False, 0.0, 1.35 * NS),
        # input 40% at 5.4 ns, output 60% at 7.9 ns
        (FALL_THEN_RISE, True, True, 4 * NS, 2.5 * NS),
        # input 40% at 1.4 ns, output 35% falling at 2.8 ns
        (INVERTING, True, False, 0.0, 1.4 * NS),
        # input 55% at 5.45 ns, output 60% rising at 7.9 ns
        (INVERTING, False, True, 4 * NS, 2.45 * NS),
    ],
    ids=["rf-rise", "rf-fall", "fr-fall", "fr-rise", "inv-rise", "inv-fall"],
)
def test_delay_unequal_thresholds(waves, input_rising, output_rising, after, expected):
    result = delay(TIME, waves["vin"], waves["vout"], VDD, input_rising, output_rising, THRESHOLDS, after)
    assert result == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize(
    "waves, rising, after, expected",
    [
        # 30% at 2.1 ns to 70% at 2.9 ns, 0.8 ns over derate 0.5
        (RISE_THEN_FALL, True, 0.0, 1.6 * NS),
        # 90% at 5.9 ns to 10% at 9.1 ns, 3.2 ns over derate 0.5
        (RISE_THEN_FALL, False, 4 * NS, 6.4 * NS),
        # 90% at 1.7 ns to 10% at 3.3 ns
        (FALL_THEN_RISE, False, 0.0, 3.2 * NS),
        # 30% at 6.7 ns to 70% at 8.3 ns
        (FALL_THEN_RISE, True, 4 * NS, 3.2 * NS),
    ],
    ids=["rf-rise", "rf-fall", "fr-fall", "fr-rise"],
)
def test_slew_unequal_thresholds(waves, rising, after, expected):
    assert slew(TIME, waves["vout"], VDD, rising, THRESHOLDS, after) == pytest.approx(expected, rel=1e-6)


def test_ramp_duration_hand_figures():
    # 1 ns index times derate 0.5 over 40% (rise) and 80% (fall) of the swing
    assert ramp_duration(1 * NS, THRESHOLDS, True) == pytest.approx(1.25 * NS, rel=1e-12)
    assert ramp_duration(1 * NS, THRESHOLDS, False) == pytest.approx(0.625 * NS, rel=1e-12)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_ramp_duration_gives_back_slew_index(rising):
    slew_index = 0.3 * NS
    duration = ramp_duration(slew_index, THRESHOLDS, rising)
    time = np.linspace(0.0, 2 * NS, 20001)
    ramp = np.interp(time, [0.1 * NS, 0.1 * NS + duration], [0.0, VDD])
    if not rising:
        ramp = VDD - ramp
    assert slew(time, ramp, VDD, rising, THRESHOLDS) == pytest.approx(slew_index, rel=1e-6)


def test_crossing_at_search_start_counts():
    # The rising 50% crossing lies exactly on the search start
    wave = pwl([0, 1, 2, 12], [0, 0, 1, 1])
    assert crossing(TIME, wave, 0.5 * VDD, True, after=1.5 * NS) == pytest.approx(1.5 * NS, rel=1e-9)


def test_crossing_interpolates_between_samples():
    assert crossing([0.0, 1.0], [0.0, 2.0], 0.5, True) == pytest.approx(0.25)
    assert crossing([0.0, 1.0], [2.0, 0.0], 0.5, False) == pytest.approx(0.75)


# Waveforms that must fail

def test_delay_fails_without_output_crossing():
    flat = np.zeros_like(TIME)
    with pytest.raises(MeasureError, match="no rising crossing"):
        delay(TIME, RISE_THEN_FALL["vin"], flat, VDD, True, True, THRESHOLDS)


def test_delay_fails_when_output_stops_short():
    # Output reaches 50% only, short of the 60% output threshold
    short = pwl([0, 1.5, 3.5, 12], [0, 0, 0.5, 0.5])
    with pytest.raises(MeasureError):
        delay(TIME, RISE_THEN_FALL["vin"], short, VDD, True, True, THRESHOLDS)


def test_delay_fails_when_output_moves_before_ramp_start():
    # Output edge ends at 0.8 ns, before the search starts at 1 ns
    early = pwl([0, 0.2, 0.8, 12], [0, 0, 1, 1])
    with pytest.raises(MeasureError):
        delay(TIME, RISE_THEN_FALL["vin"], early, VDD, True, True, THRESHOLDS, after=1.0 * NS)


def test_delay_is_negative_when_output_leads_input():
    # Output crosses 60% at 1.3 ns, input crosses 40% at 1.4 ns
    early = pwl([0, 1.0, 1.5, 12], [0, 0, 1, 1])
    value = delay(TIME, RISE_THEN_FALL["vin"], early, VDD, True, True, THRESHOLDS)
    assert value == pytest.approx(-0.1 * NS, rel=1e-6)


def test_slew_fails_without_upper_crossing():
    partial = pwl([0, 1.5, 3.5, 12], [0, 0, 0.5, 0.5])
    with pytest.raises(MeasureError):
        slew(TIME, partial, VDD, True, THRESHOLDS)


def test_search_past_record_end_fails():
    with pytest.raises(MeasureError):
        crossing(TIME, RISE_THEN_FALL["vout"], 0.5 * VDD, True, after=13 * NS)


def test_nan_sample_fails():
    garbled = RISE_THEN_FALL["vout"].copy()
    garbled[2600] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        delay(TIME, RISE_THEN_FALL["vin"], garbled, VDD, True, True, THRESHOLDS)
    with pytest.raises(MeasureError, match="non-finite"):
        charge(TIME, garbled, (0.0, 5 * NS))


def test_infinite_time_fails():
    time = TIME.copy()
    time[-1] = np.inf
    with pytest.raises(MeasureError):
        slew(time, RISE_THEN_FALL["vout"], VDD, True, THRESHOLDS)


def test_unequal_lengths_fail():
    with pytest.raises(MeasureError, match="shape"):
        delay(TIME, RISE_THEN_FALL["vin"][:-1], RISE_THEN_FALL["vout"], VDD, True, True, THRESHOLDS)
    with pytest.raises(MeasureError, match="shape"):
        squared_charge(TIME[:-1], RISE_THEN_FALL["vout"], (0.0, 5 * NS))


def test_single_sample_fails():
    with pytest.raises(MeasureError):
        crossing([0.0], [0.0], 0.5, True)
    with pytest.raises(MeasureError):
        peak([0.0], [1.0], (0.0, 0.0))


def test_backward_time_fails():
    with pytest.raises(MeasureError, match="backwards"):
        crossing([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], 0.5, True)


@pytest.mark.parametrize(
    "window",
    [(-1 * NS, 5 * NS), (1 * NS, 13 * NS), (5 * NS, 5 * NS), (5 * NS, 4 * NS), (0.0, math.nan)],
    ids=["before", "after", "empty", "reversed", "nan"],
)
def test_window_outside_record_fails(window):
    current = np.ones_like(TIME)
    for measure in (charge, squared_charge, signed_charge, peak):
        with pytest.raises(MeasureError):
            measure(TIME, current, window)


# Current per toggle on an RC step

R = 1e3
C = 10e-15
TAU = R * C
RC_TIME = np.linspace(0.0, 40 * TAU, 4001)
RC_CURRENT = VDD / R * np.exp(-RC_TIME / TAU)
RC_WINDOW = (0.0, 40 * TAU)


def test_charge_of_rc_step():
    assert charge(RC_TIME, RC_CURRENT, RC_WINDOW) == pytest.approx(C * VDD, rel=0.01)
    assert charge(RC_TIME, -RC_CURRENT, RC_WINDOW) == pytest.approx(C * VDD, rel=0.01)


def test_squared_charge_of_rc_step():
    assert squared_charge(RC_TIME, RC_CURRENT, RC_WINDOW) == pytest.approx(VDD**2 * C / (2 * R), rel=0.01)


def test_signed_charge_keeps_sign():
    assert signed_charge(RC_TIME, -RC_CURRENT, RC_WINDOW) == pytest.approx(-C * VDD, rel=0.01)


def test_peak_current():
    assert peak(RC_TIME, -RC_CURRENT, RC_WINDOW) == pytest.approx(VDD / R, rel=1e-12)


def test_window_ends_are_interpolated():
    # i = t on two samples; exact integrals from 0.2 to 0.6 are 0.16 and 0.208/3
    time = [0.0, 1.0]
    current = [0.0, 1.0]
    window = (0.2, 0.6)
    assert signed_charge(time, current, window) == pytest.approx(0.16, rel=1e-12)
    assert charge(time, current, window) == pytest.approx(0.16, rel=1e-12)
    assert peak(time, current, window) == pytest.approx(0.6, rel=1e-12)
    # Trapezoid over the clipped ends, 0.4 * (0.04 + 0.36) / 2
    assert squared_charge(time, current, window) == pytest.approx(0.08, rel=1e-12)


def test_average_rms_hand_figures():
    # 100 MHz, 20 fC and 30 fC: 1e8 * 50e-15 / 2 = 2.5 uA
    # 3e-16 and 5e-16 A^2 s: sqrt(1e8 * 8e-16 / 2) = 0.2 mA
    average, rms = average_rms(1e8, 20e-15, 30e-15, 3e-16, 5e-16)
    assert average == pytest.approx(2.5e-6, rel=1e-12)
    assert rms == pytest.approx(2e-4, rel=1e-12)


def test_average_rms_rejects_negative_charge():
    with pytest.raises(MeasureError):
        average_rms(1e8, -20e-15, 30e-15, 3e-16, 5e-16)


# Transition window

def decay_record(stop):
    # A larger pulse before the start must not set the peak
    start = 100 * PS
    tau = 10 * PS
    time = np.linspace(0.0, stop, int(round(stop / (0.01 * PS))) + 1)
    current = np.where(time >= start, 1e-3 * np.exp(-(time - start) / tau), 0.0)
    current += 5e-3 * np.exp(-(((time - 30 * PS) / (3 * PS)) ** 2))
    return time, current, start, tau


def test_transition_window_on_decay():
    time, current, start, tau = decay_record(300 * PS)
    window = transition_window(time, current, start)
    assert window[0] == start
    assert window[1] - start == pytest.approx(tau * math.log(1e3), rel=1e-4)


def test_transition_window_other_fraction():
    time, current, start, tau = decay_record(300 * PS)
    window = transition_window(time, -current, start, fraction=1e-2)
    assert window[1] - start == pytest.approx(tau * math.log(1e2), rel=1e-4)


def test_transition_window_fails_when_unsettled():
    # Three time constants leave 5% of the peak at the record end
    time, current, start, tau = decay_record(130 * PS)
    with pytest.raises(MeasureError, match="record ends"):
        transition_window(time, current, start)


def test_transition_window_fails_outside_record():
    time, current, start, tau = decay_record(300 * PS)
    with pytest.raises(MeasureError):
        transition_window(time, current, 400 * PS)


# Energy and pin capacitance

def supply_record():
    # Load charge C V, a 1 fC short-circuit triangle and a 1 uA leakage
    time = np.linspace(0.0, 400 * PS, 4001)
    load = VDD / R * np.exp(-time / TAU)
    crowbar = np.interp(time, [20 * PS, 30 * PS, 40 * PS], [0.0, 100e-6, 0.0])
    return time, load + crowbar + 1e-6


def test_energy_with_load_term():
    # 1.8 V * 1 fC left after leakage and C V^2 = 32.4 fJ come off
    time, current = supply_record()
    result = energy(time, current, VDD, (0.0, 400 * PS), 1e-6, C, charges_load=True)
    assert result == pytest.approx(1.8e-15, rel=1e-3)


def test_energy_without_load_term():
    # Short-circuit 1.8 fJ plus C V^2 = 32.4 fJ
    time, current = supply_record()
    result = energy(time, current, VDD, (0.0, 400 * PS), 1e-6, C, charges_load=False)
    assert result == pytest.approx(34.2e-15, rel=1e-3)


def test_energy_counts_leakage_over_window():
    # Leakage alone gives no switching energy
    time = np.linspace(0.0, 1 * NS, 11)
    assert energy(time, np.full_like(time, 1e-6), VDD, (0.1 * NS, 0.75 * NS), 1e-6) == pytest.approx(0.0, abs=1e-30)


def test_energy_rejects_negative_load():
    time, current = supply_record()
    with pytest.raises(MeasureError):
        energy(time, current, VDD, (0.0, 400 * PS), 0.0, -C, charges_load=True)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["rise", "fall"])
def test_pin_capacitance_of_ramp(sign):
    # 2 fF driven by a 100 ps ramp draws 36 uA, here with 5 ps edges on the current
    time = np.linspace(0.0, 400 * PS, 801)
    current = sign * np.interp(time, np.array([97.5, 102.5, 197.5, 202.5]) * PS, [0.0, 36e-6, 36e-6, 0.0])
    assert pin_capacitance(time, current, VDD, (50 * PS, 300 * PS)) == pytest.approx(2e-15, rel=0.01)


def test_pin_capacitance_rejects_zero_swing():
    time = np.linspace(0.0, 1.0, 3)
    with pytest.raises(MeasureError):
        pin_capacitance(time, np.ones_like(time), 0.0, (0.0, 1.0))
