"""Delay, slew, charge and energy figures from sampled waveforms (SI units)."""

import math
from dataclasses import dataclass, fields

import numpy as np

from ..errors import BremlimError


class MeasureError(BremlimError):
    pass


# Header keys in Liberty percent, by Thresholds field
HEADER_KEYS = {
    "input_rise": "input_threshold_pct_rise",
    "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise",
    "output_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
}
DERATE_KEY = "slew_derate_from_library"


@dataclass(frozen=True)
class Thresholds:
    """Threshold fractions of vdd and the library slew derate."""

    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    derate: float

    def __post_init__(self):
        for field in fields(self):
            value = _finite(f"threshold {field.name}", getattr(self, field.name))
            if field.name != "derate" and not 0.0 <= value <= 1.0:
                raise MeasureError(f"threshold {field.name} = {value} is not a fraction")
        if self.derate <= 0.0:
            raise MeasureError(f"slew derate {self.derate} must be positive")
        for edge in ("rise", "fall"):
            lower = getattr(self, f"slew_lower_{edge}")
            upper = getattr(self, f"slew_upper_{edge}")
            if lower >= upper:
                raise MeasureError(f"slew thresholds for {edge}: lower {lower} is not below upper {upper}")

    @classmethod
    def from_header(cls, header):
        values = {}
        for name, key in [*HEADER_KEYS.items(), ("derate", DERATE_KEY)]:
            if key not in header:
                raise MeasureError(f"library header has no {key}")
            try:
                value = float(header[key])
            except (TypeError, ValueError):
                raise MeasureError(f"library header {key} is not a number: {header[key]!r}") from None
            values[name] = value if name == "derate" else value / 100.0
        return cls(**values)

    def slew_pair(self, rising):
        if rising:
            return self.slew_lower_rise, self.slew_upper_rise
        return self.slew_lower_fall, self.slew_upper_fall


# Checks on the record

def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0.0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def _record(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"time needs at least 2 samples in one dimension, got shape {time.shape}")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time has a non-finite sample")
    if np.any(np.diff(time) < 0.0):
        raise MeasureError("time goes backwards")
    if time[-1] <= time[0]:
        raise MeasureError("time record has zero length")

    arrays = [time]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError(f"signal shape {signal.shape} does not match time shape {time.shape}")
        bad = np.flatnonzero(~np.isfinite(signal))
        if bad.size:
            raise MeasureError(f"non-finite sample at t = {time[bad[0]]:.6g} s")
        arrays.append(signal)
    return arrays


def _window(time, window):
    try:
        start, end = window
    except (TypeError, ValueError):
        raise MeasureError(f"window must be a (start, end) pair, got {window!r}") from None
    start = _finite("window start", start)
    end = _finite("window end", end)
    if end <= start:
        raise MeasureError(f"window ({start:.6g}, {end:.6g}) s is empty")
    if start < time[0] or end > time[-1]:
        raise MeasureError(
            f"window ({start:.6g}, {end:.6g}) s lies outside the record ({time[0]:.6g}, {time[-1]:.6g}) s"
        )
    return start, end


def _clip(time, signal, start, end):
    inside = (time > start) & (time < end)
    clipped_time = np.concatenate(([start], time[inside], [end]))
    clipped_signal = np.concatenate(
        ([np.interp(start, time, signal)], signal[inside], [np.interp(end, time, signal)])
    )
    return clipped_time, clipped_signal


def _windowed(time, current, window):
    time, current = _record(time, current)
    start, end = _window(time, window)
    return _clip(time, current, start, end)


# Crossings

def crossing(time, voltage, level, rising, after=0.0):
    """Time of the first crossing of level in one direction at or after `after`."""
    time, voltage = _record(time, voltage)
    level = _finite("level", level)
    after = _finite("after", after)
    if after > time[-1]:
        raise MeasureError(f"search start {after:.6g} s is past the record end {time[-1]:.6g} s")

    before, following = voltage[:-1], voltage[1:]
    if rising:
        found = np.flatnonzero((before < level) & (following >= level))
    else:
        found = np.flatnonzero((before > level) & (following <= level))

    # Interpolate over the whole record so a crossing exactly at `after` keeps its history
    start_time = time[found]
    span = time[found + 1] - start_time
    times = start_time + (level - before[found]) / (following[found] - before[found]) * span

    # Rounding can place a crossing that lies exactly on `after` a few ulps
    # before it, so we allow a billionth of the sample step and clamp
    times = np.maximum(times[times >= after - 1e-9 * span], after)
    if times.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.6g} V at or after {after:.6g} s")
    return float(times[0])


def delay(time, vin, vout, vdd, input_rising, output_rising, thresholds, after=0.0):
    """Input to output threshold crossing. The output may cross first under a slow input ramp, so it is
    searched from `after` (the ramp start) and the delay can be negative."""
    time, vin, vout = _record(time, vin, vout)
    vdd = _positive("vdd", vdd)
    input_level = thresholds.input_rise if input_rising else thresholds.input_fall
    output_level = thresholds.output_rise if output_rising else thresholds.output_fall

    input_time = crossing(time, vin, input_level * vdd, input_rising, after)
    output_time = crossing(time, vout, output_level * vdd, output_rising, after)
    return output_time - input_time


def slew(time, vout, vdd, output_rising, thresholds, after=0.0):
    time, vout = _record(time, vout)
    vdd = _positive("vdd", vdd)
    lower, upper = thresholds.slew_pair(output_rising)

    if output_rising:
        first = crossing(time, vout, lower * vdd, True, after)
        second = crossing(time, vout, upper * vdd, True, first)
    else:
        first = crossing(time, vout, upper * vdd, False, after)
        second = crossing(time, vout, lower * vdd, False, first)
    return (second - first) / thresholds.derate


def ramp_duration(slew_index, thresholds, rising):
    """Full-swing time of the input ramp for one slew index value."""
    slew_index = _positive("slew index", slew_index)
    lower, upper = thresholds.slew_pair(rising)
    return slew_index * thresholds.derate / (upper - lower)


# Current per toggle

def transition_window(time, current, start, fraction=1e-3):
    """Window from the ramp start until |current| stays below fraction of its peak."""
    time, current = _record(time, current)
    start = _finite("window start", start)
    fraction = _finite("fraction", fraction)
    if not 0.0 < fraction < 1.0:
        raise MeasureError(f"fraction {fraction} is not between 0 and 1")
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"window start {start:.6g} s lies outside the record ({time[0]:.6g}, {time[-1]:.6g}) s")

    clipped_time, clipped_current = _clip(time, current, start, time[-1])
    magnitude = np.abs(clipped_current)
    peak_current = magnitude.max()
    if peak_current == 0.0:
        raise MeasureError(f"current is zero throughout after {start:.6g} s")
    limit = fraction * peak_current

    last = np.flatnonzero(magnitude >= limit)[-1]
    if last == magnitude.size - 1:
        raise MeasureError(
            f"current is still at {magnitude[-1] / peak_current:.3g} of its peak when the record ends"
        )

    # The line from the last large sample to the next one meets the limit once
    level = math.copysign(limit, clipped_current[last])
    low_current, high_current = clipped_current[last], clipped_current[last + 1]
    low_time, high_time = clipped_time[last], clipped_time[last + 1]
    end = low_time + (level - low_current) / (high_current - low_current) * (high_time - low_time)
    return start, float(end)


def charge(time, current, window):
    """Integral of |current| over the window (C)."""
    clipped_time, clipped_current = _windowed(time, current, window)
    return float(np.trapezoid(np.abs(clipped_current), clipped_time))


def squared_charge(time, current, window):
    """Integral of current squared over the window (A^2 s)."""
    clipped_time, clipped_current = _windowed(time, current, window)
    return float(np.trapezoid(clipped_current**2, clipped_time))


def signed_charge(time, current, window):
    clipped_time, clipped_current = _windowed(time, current, window)
    return float(np.trapezoid(clipped_current, clipped_time))


def peak(time, current, window):
    clipped_time, clipped_current = _windowed(time, current, window)
    return float(np.abs(clipped_current).max())


def average_rms(rate, q_rise, q_fall, s_rise, s_fall):
    """Average and RMS current at a toggle rate, rise and fall alternating."""
    rate = _finite("toggle rate", rate)
    values = {"toggle rate": rate}
    for name, value in (("q_rise", q_rise), ("q_fall", q_fall), ("s_rise", s_rise), ("s_fall", s_fall)):
        values[name] = _finite(name, value)
    for name, value in values.items():
        if value < 0.0:
            raise MeasureError(f"{name} must not be negative, got {value}")

    average = rate * (values["q_rise"] + values["q_fall"]) / 2.0
    rms = math.sqrt(rate * (values["s_rise"] + values["s_fall"]) / 2.0)
    return average, rms


# Supply of a rising output

RAIL_SHARE = 0.95


def check_rails(time, drawn, related, output_charge, window, share=RAIL_SHARE):
    """A rising output must be pulled up from its related power pin.

    drawn maps each power pin (primary or backup power) to the current its source delivers. Over the
    window the related pin must supply at least share of the output charge and share of all the charge
    the power pins deliver.
    """
    if related not in drawn:
        raise MeasureError(f"no source current recorded for the related power pin {related}")
    charges = {pin: signed_charge(time, current, window) for pin, current in drawn.items()}
    for pin, value in charges.items():
        _finite(f"charge from {pin}", value)
    output_charge = _finite("output charge", output_charge)
    total = sum(max(value, 0.0) for value in charges.values())
    own = charges[related]
    if own < share * output_charge or own < share * total:
        others = ", ".join(f"{pin} {value:.4g} C" for pin, value in sorted(charges.items()) if pin != related)
        raise MeasureError(f"the output rise drew {own:.4g} C from {related} against {output_charge:.4g} C at the "
                           f"output ({others or 'no other power pin'}); it must come from {related}")
    return charges


# Energy and pin capacitance

def energy(time, supply_current, vdd, window, leakage_current=0.0, load_capacitance=0.0, charges_load=False):
    """Switching energy of one edge (J).

    supply_current is positive when the supply delivers it. ngspice reports
    i(Vsource) flowing into the positive node, so the caller negates it.
    """
    vdd = _positive("vdd", vdd)
    leakage_current = _finite("leakage current", leakage_current)
    load_capacitance = _finite("load capacitance", load_capacitance)
    if load_capacitance < 0.0:
        raise MeasureError(f"load capacitance must not be negative, got {load_capacitance}")

    supply_charge = signed_charge(time, supply_current, window)
    start, end = window
    result = supply_charge * vdd - leakage_current * vdd * (end - start)
    if charges_load:
        result -= load_capacitance * vdd**2
    return result


def pin_capacitance(time, input_current, swing, window):
    swing = _positive("swing", swing)
    return abs(signed_charge(time, input_current, window)) / swing
