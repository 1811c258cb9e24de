"""Filament currents of a toggle from its port current waveforms."""

import math
from dataclasses import dataclass
from numbers import Integral, Real

import numpy as np
import scipy.fft
import scipy.interpolate

from ..errors import BremlimError

# record rule
# The step starts at the finest median ngspice step among a cell's points, which is the step the deck set
# for its fastest point, and halves until every point's resampled currents lie within TOLERANCE of its peak
# port current at every instant. Both records are piecewise linear, so that departure is exact. Where the
# transfer is flat up to the record's Nyquist frequency it carries straight into peak |J|, and into q as at
# most the window times it. The length covers the longest window, rounded up to a 5-smooth FFT size.
TOLERANCE = 0.01
MAX_LENGTH = 2**16

# bars carrying less than this share of the largest bar's net current get no crowding factor
NO_CURRENT = 1e-9


class CrowdingError(BremlimError, ValueError):
    pass


def _waveform(label, time, currents):
    try:
        time = np.asarray(time, dtype=float)
        currents = np.asarray(currents, dtype=float)
    except (TypeError, ValueError):
        raise CrowdingError(f"{label}: time and currents must be numbers") from None
    if time.ndim != 1 or time.size < 2:
        raise CrowdingError(f"{label}: time must be a vector of at least 2 samples")
    if currents.ndim != 2 or currents.shape[1] < 1:
        raise CrowdingError(f"{label}: currents must be a (samples x ports) array, not shape {currents.shape}")
    if currents.shape[0] != time.size:
        raise CrowdingError(f"{label}: {time.size} times for {currents.shape[0]} current samples")
    if not np.all(np.isfinite(time)):
        raise CrowdingError(f"{label}: time sample {int(np.flatnonzero(~np.isfinite(time))[0])} is not finite")
    bad = ~np.isfinite(currents)
    if bad.any():
        sample, port = np.argwhere(bad)[0]
        raise CrowdingError(f"{label}: current sample {sample} of port {port} is not finite")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise CrowdingError(f"{label}: time does not increase after sample {int(np.flatnonzero(steps <= 0)[0])}")
    return time, currents


def _count(duration, step):
    """Samples that cover a window from its start to at or past its end."""
    return math.ceil(duration / step - 1e-6) + 1


def _departure(time, currents, grid, values):
    """Largest gap per port between ngspice's piecewise-linear record and the resampled one.

    Between neighbouring breakpoints of either both are straight, and at the grid points they agree, so
    the largest gap is found at the ngspice samples.
    """
    back = np.column_stack([np.interp(time, grid, values[:, port]) for port in range(values.shape[1])])
    return np.abs(back - currents).max(axis=0)


# record

@dataclass(frozen=True)
class Point:
    """One grid point's port currents on a record, zero padded past its window."""
    record: "Record"
    start: float           # s
    count: int             # samples in the window
    currents: np.ndarray   # (record.length, ports) A
    departure: np.ndarray  # (ports,) A, largest gap from the ngspice record
    peak: float            # A, largest |port current| in the ngspice record

    @property
    def time(self):
        return self.start + self.record.step * np.arange(self.count)


@dataclass(frozen=True)
class Record:
    """Sample step and zero-padded length shared by every point of a cell."""
    step: float   # s
    length: int   # samples

    def __post_init__(self):
        number = isinstance(self.step, Real) and not isinstance(self.step, bool)
        if not (number and math.isfinite(self.step) and self.step > 0):
            raise CrowdingError(f"record step {self.step!r} must be a positive number of seconds")
        whole = isinstance(self.length, Integral) and not isinstance(self.length, bool)
        if not (whole and 2 <= self.length <= MAX_LENGTH):
            raise CrowdingError(f"record length {self.length!r} must be a whole number from 2 to {MAX_LENGTH}")

    @property
    def frequencies(self):
        return scipy.fft.rfftfreq(self.length, self.step)

    @classmethod
    def for_cell(cls, waveforms, tolerance=TOLERANCE):
        """The record for a cell's points, each given as (time, currents) over its toggle window."""
        if not 0 < tolerance < 1:
            raise CrowdingError(f"tolerance {tolerance!r} must lie between 0 and 1")
        points = [_waveform(f"point {k}", time, currents) for k, (time, currents) in enumerate(waveforms)]
        if not points:
            raise CrowdingError("a record needs at least one point")
        ports = {currents.shape[1] for _, currents in points}
        if len(ports) > 1:
            raise CrowdingError(f"the points have different port counts {sorted(ports)}")
        peaks = [float(np.abs(currents).max()) for _, currents in points]
        for k, peak in enumerate(peaks):
            if peak == 0.0:
                raise CrowdingError(f"point {k} carries no port current")

        step = min(float(np.median(np.diff(time))) for time, _ in points)
        reason = ""
        while True:
            longest = max(_count(time[-1] - time[0], step) for time, _ in points)
            length = longest if longest > MAX_LENGTH else scipy.fft.next_fast_len(longest, real=True)
            if length > MAX_LENGTH:
                raise CrowdingError(f"the longest window needs {longest} samples at a {step:.4g} s step{reason}, "
                                    f"more than the {MAX_LENGTH} a record holds")
            record = cls(step, length)
            shares = [record.resample(time, currents).departure.max() / peak
                      for (time, currents), peak in zip(points, peaks)]
            worst = int(np.argmax(shares))
            if shares[worst] <= tolerance:
                return record
            reason = f", halved for point {worst} at {shares[worst]:.3g} of its peak"
            step /= 2

    def resample(self, time, currents, label="point"):
        time, currents = _waveform(label, time, currents)
        count = _count(time[-1] - time[0], self.step)
        if count > self.length:
            raise CrowdingError(f"{label}: its {time[-1] - time[0]:.4g} s window needs {count} samples, "
                                f"the record holds {self.length}")
        grid = time[0] + self.step * np.arange(count)
        values = np.zeros((self.length, currents.shape[1]))
        for port in range(currents.shape[1]):
            values[:count, port] = np.interp(grid, time, currents[:, port])
        departure = _departure(time, currents, grid, values[:count])
        return Point(self, float(time[0]), count, values, departure, float(np.abs(currents).max()))


# transfer

class Transfer:
    """Filament currents per unit port current at every harmonic of a record, each solved once."""

    def __init__(self, system, record):
        self.system = system
        self.record = record
        self.frequencies = record.frequencies
        self.ports = len(system.strap.ports)
        self.filaments = len(system.filaments)
        self._matrices = np.zeros((len(self.frequencies), self.filaments, self.ports), dtype=complex)
        self._solved = np.zeros(len(self.frequencies), dtype=bool)
        self.solves = 0

    def at(self, harmonic):
        if not self._solved[harmonic]:
            # At 0 Hz the loop impedance is R alone, so the DC harmonic is the resistive split, solved directly.
            self._matrices[harmonic] = self.system.transfer(float(self.frequencies[harmonic]))
            self._solved[harmonic] = True
            self.solves += 1
        return self._matrices[harmonic]

    def matrices(self):
        """(harmonics, filaments, ports)."""
        for harmonic in np.flatnonzero(~self._solved):
            self.at(harmonic)
        return self._matrices


def filament_currents(point, transfer):
    """Filament currents (A) over the point's window, (samples x filaments)."""
    if point.record != transfer.record:
        raise CrowdingError(f"point is on a record of {point.record.length} samples at {point.record.step:.4g} s, "
                            f"the transfer on {transfer.record.length} at {transfer.record.step:.4g} s")
    if point.currents.shape[1] != transfer.ports:
        raise CrowdingError(f"point has {point.currents.shape[1]} ports, the strap {transfer.ports}")
    spectrum = scipy.fft.rfft(point.currents, axis=0)
    filaments = (transfer.matrices() @ spectrum[:, :, None])[:, :, 0]
    return scipy.fft.irfft(filaments, n=point.record.length, axis=0)[:point.count]


# figures

@dataclass(frozen=True)
class Toggle:
    """Per-filament figures of one toggle."""
    charge: np.ndarray          # integral of |J|, C/m^2
    squared_charge: np.ndarray  # integral of J^2, A^2 s/m^4
    peak: np.ndarray            # largest |J|, A/m^2


def toggle_figures(currents, step, area):
    """Figures of filament currents (samples x filaments, A) sampled every step (s), areas in m^2."""
    currents = np.asarray(currents, dtype=float)
    area = np.asarray(area, dtype=float)
    if currents.ndim != 2 or currents.shape[0] < 2:
        raise CrowdingError(f"filament currents must be (samples x filaments) with 2 samples or more, "
                            f"not shape {currents.shape}")
    if area.shape != (currents.shape[1],):
        raise CrowdingError(f"{area.size} filament areas for {currents.shape[1]} filaments")
    if not (np.all(np.isfinite(area)) and np.all(area > 0)):
        raise CrowdingError("filament areas must be positive")
    if not np.all(np.isfinite(currents)):
        raise CrowdingError("filament currents are not finite")
    if not (math.isfinite(step) and step > 0):
        raise CrowdingError(f"step {step!r} must be a positive number of seconds")

    density = currents / area
    return Toggle(np.trapezoid(np.abs(density), dx=step, axis=0),
                  np.trapezoid(density**2, dx=step, axis=0),
                  np.abs(density).max(axis=0))


def bar_crowding(currents, bar, area):
    """Each bar's peak filament density over its mean density, from filament current phasors.

    The mean is the bar's net current over its area. A bar with no net current to speak of (an open
    finger, say) has no mean and gets NaN.
    """
    currents = np.asarray(currents, dtype=complex)
    bar = np.asarray(bar)
    area = np.asarray(area, dtype=float)
    if not currents.shape == bar.shape == area.shape or currents.ndim != 1:
        raise CrowdingError(f"{currents.size} filament currents, {bar.size} bar indices and {area.size} areas")
    if currents.size == 0 or not np.issubdtype(bar.dtype, np.integer) or bar.min() < 0:
        raise CrowdingError("bar indices must be whole numbers from 0, one a filament")
    if not np.all(np.isfinite(currents)):
        raise CrowdingError("filament currents are not finite")

    bars = int(bar.max()) + 1
    peak = np.zeros(bars)
    np.maximum.at(peak, bar, np.abs(currents) / area)
    net = np.abs(np.bincount(bar, currents.real, bars) + 1j * np.bincount(bar, currents.imag, bars))
    if net.max() == 0:
        raise CrowdingError("no bar carries current")
    factor = np.full(bars, np.nan)
    carrying = net > NO_CURRENT * net.max()
    factor[carrying] = peak[carrying] / (net[carrying] / np.bincount(bar, area, bars)[carrying])
    return factor


def crowding(system, frequency, port_currents):
    """Crowding factor of every bar of a LoopSystem at one frequency (Hz) for given port current phasors."""
    if not (math.isfinite(frequency) and frequency >= 0):
        raise CrowdingError(f"frequency {frequency!r} Hz must be zero or positive")
    port_currents = np.asarray(port_currents, dtype=complex)
    if port_currents.shape != (len(system.strap.ports),):
        raise CrowdingError(f"{port_currents.size} port currents for {len(system.strap.ports)} ports")
    currents = system.transfer(frequency) @ port_currents
    return bar_crowding(currents, system.filaments.bar, system.filaments.area)


# transfer read from a spline

# One record per cell would need 80,930 samples on the EM grid of isobufsrc_4, and a record per edge up
# to 94,339, because a 10 ps input ramp kicks the drains through the gate overlap for about a picosecond.
# So the DC split is applied at ngspice's own samples, and only the rest of the transfer (1.7e-3 of the
# DC split at 10 GHz on these straps) goes through an FFT on a record at the median ngspice step. The
# transfer is solved at log-spaced frequencies and read at each harmonic from a cubic spline in log
# frequency, and below the lowest frequency it runs straight to the DC split.
SPLINE_LOWEST = 1e6
SPLINE_HIGHEST = 1e14
SPLINE_PER_DECADE = 10
SPLINE_CHUNK = 512


class SplineTransfer:
    """Filament currents per unit port current at any frequency up to SPLINE_HIGHEST."""

    def __init__(self, system, lowest=SPLINE_LOWEST, highest=SPLINE_HIGHEST, per_decade=SPLINE_PER_DECADE):
        if not 0 < lowest < highest or per_decade < 2:
            raise CrowdingError(f"spline from {lowest!r} to {highest!r} Hz at {per_decade!r} a decade")
        self.system = system
        self.lowest, self.highest = float(lowest), float(highest)
        count = math.ceil(math.log10(highest / lowest) * per_decade) + 1
        self.nodes = np.geomspace(lowest, highest, count)
        self.ports = len(system.strap.ports)
        self.filaments = len(system.filaments)
        matrices = np.array([system.transfer(float(frequency)) for frequency in self.nodes])
        self.dc = system.transfer(0.0)
        self.first = matrices[0]
        self.spline = scipy.interpolate.CubicSpline(np.log(self.nodes), matrices.reshape(count, -1), axis=0)
        self.solves = count + 1
        self.blocks = {}

    def block(self, piece):
        """A spline piece's coefficients as one (filaments, 4 ports) matrix, kept once made.

        Laying them out afresh for every edge took a third of the time of a strap point's filament figures.
        """
        if piece not in self.blocks:
            coefficients = self.spline.c.reshape(4, -1, self.filaments, self.ports)[:, piece]
            self.blocks[piece] = np.ascontiguousarray(coefficients.transpose(1, 0, 2).reshape(self.filaments, -1))
        return self.blocks[piece]

    def at(self, frequencies):
        """(frequencies, filaments, ports)."""
        frequencies = np.asarray(frequencies, dtype=float)
        if frequencies.ndim != 1 or not np.all(np.isfinite(frequencies)) or np.any(frequencies < 0):
            raise CrowdingError("frequencies must be a vector of zero or positive numbers")
        if frequencies.size and frequencies.max() > self.highest * (1 + 1e-9):
            raise CrowdingError(f"harmonic at {frequencies.max():.4g} Hz is above the spline's "
                                f"{self.highest:.4g} Hz; the record step is too fine")
        values = np.empty((frequencies.size, self.filaments, self.ports), dtype=complex)
        low = frequencies < self.lowest
        if np.any(~low):
            values[~low] = self.spline(np.log(frequencies[~low])).reshape(-1, self.filaments, self.ports)
        share = (frequencies[low] / self.lowest)[:, None, None]
        values[low] = self.dc + (self.first - self.dc) * share
        return values


def _rest(transfer, frequencies, spectrum):
    """(T(f) - T(0)) @ spectrum(f) at each frequency, (frequencies, filaments).

    The spline's cubic pieces are applied as one matrix product per piece, which is several times
    faster than reading the whole matrix at every harmonic first.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size and frequencies.max() > transfer.highest * (1 + 1e-9):
        raise CrowdingError(f"harmonic at {frequencies.max():.4g} Hz is above the spline's "
                            f"{transfer.highest:.4g} Hz; the record step is too fine")
    rest = np.zeros((frequencies.size, transfer.filaments), dtype=complex)
    low = frequencies < transfer.lowest
    if np.any(low):
        share = frequencies[low] / transfer.lowest
        rest[low] = (spectrum[low] * share[:, None]) @ (transfer.first - transfer.dc).T
    logs = np.log(np.where(low, transfer.lowest, frequencies))
    piece = np.clip(np.searchsorted(transfer.spline.x, logs, side="right") - 1, 0, transfer.spline.x.size - 2)
    for j in np.unique(piece[~low]):
        rows = np.flatnonzero((piece == j) & ~low)
        offset = logs[rows] - transfer.spline.x[j]
        powers = np.stack([offset**3, offset**2, offset, np.ones_like(offset)])
        # (filaments, 4 ports) @ (4 ports, harmonics)
        block = transfer.block(j)
        scaled = (powers[:, :, None] * spectrum[rows][None, :, :]).transpose(0, 2, 1).reshape(-1, rows.size)
        rest[rows] = (block @ scaled).T - spectrum[rows] @ transfer.dc.T
    return rest


def edge_record(time, currents):
    """A record at the median ngspice step of a window, coarser where the window would not fit."""
    time, currents = _waveform("edge", time, currents)
    duration = time[-1] - time[0]
    step = max(float(np.median(np.diff(time))), duration / (MAX_LENGTH - 2))
    return Record(step, scipy.fft.next_fast_len(_count(duration, step), real=True))


def split_filament_currents(time, currents, transfer):
    """Filament currents (A) at the ngspice samples of a window, (samples x filaments).

    The DC split is exact at every sample. The frequency-dependent rest comes from an FFT on the
    window's own record and is read back at the samples by linear interpolation.
    """
    time, currents = _waveform("edge", time, currents)
    if currents.shape[1] != transfer.ports:
        raise CrowdingError(f"edge has {currents.shape[1]} ports, the strap {transfer.ports}")
    direct = currents @ transfer.dc.T.real
    record = edge_record(time, currents)
    point = record.resample(time, currents)
    spectrum = scipy.fft.rfft(point.currents, axis=0)
    frequencies = record.frequencies
    rest = _rest(transfer, frequencies, spectrum)
    sampled = scipy.fft.irfft(rest, n=record.length, axis=0)[:point.count]
    position = np.clip((time - time[0]) / record.step, 0, point.count - 1)
    below = np.minimum(position.astype(int), point.count - 2)
    share = (position - below)[:, None]
    return direct + sampled[below] * (1 - share) + sampled[below + 1] * share


def toggle_figures_at(currents, time, area):
    """Figures of filament currents (samples x filaments, A) at the given times (s), areas in m^2."""
    time = np.asarray(time, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if time.ndim != 1 or currents.ndim != 2 or currents.shape[0] != time.size or time.size < 2:
        raise CrowdingError(f"filament currents of shape {currents.shape} for {time.size} times")
    if np.any(np.diff(time) <= 0):
        raise CrowdingError("time does not increase")
    area = np.asarray(area, dtype=float)
    if area.shape != (currents.shape[1],) or not (np.all(np.isfinite(area)) and np.all(area > 0)):
        raise CrowdingError("filament areas must be positive, one a filament")
    if not np.all(np.isfinite(currents)):
        raise CrowdingError("filament currents are not finite")
    density = currents / area
    return Toggle(np.trapezoid(np.abs(density), time, axis=0), np.trapezoid(density**2, time, axis=0),
                  np.abs(density).max(axis=0))
