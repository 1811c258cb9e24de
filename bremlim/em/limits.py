"""EM limits of the strap layers, the toggle rate they allow, and the verdict on a budget."""

import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..peec import StackError, load_stack
from ..sim import measure, records
from ..timing import arcs
from ..errors import BremlimError

LIMITS = Path(__file__).resolve().parents[1] / "data" / "sky130_em_limits.toml"
# rates within a millionth of each other are equal when a layer's worst conductor is picked
TIE = 1e-6

# figure keys of each layer kind, and whether a layer must give it
FIGURES = {
    "routing": {"avg_ma_per_um": True, "rms_ma_per_um": True, "peak_ma_per_um": False},
    "cut": {"avg_ma_per_cut": True, "rms_ma_per_cut": False, "peak_ma_per_cut": False},
}
LAYER_KEYS = ("tj_c", "source", "stand_in")
STAND_IN_KEYS = ("layer", "reason")
REFERENCE_KEYS = ("toggle_rate_per_s", "reason")
DERATE_KEYS = ("tj_c", "average", "rms", "peak")
MICRON = 1e-6


class EmError(BremlimError, ValueError):
    pass


def _number(where, value, positive=True):
    if value is None:
        raise EmError(f"{where} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EmError(f"{where} is {value!r}, not a number")
    if positive and value <= 0:
        raise EmError(f"{where} is {value}; it must be positive")
    return float(value)


def _text(where, value):
    if not isinstance(value, str) or not value.strip():
        raise EmError(f"{where} is missing or empty")
    return value.strip()


def _unknown(where, table, known):
    extra = sorted(set(table) - set(known))
    if extra:
        raise EmError(f"{where} has unknown key {extra[0]} (known: {', '.join(known)})")


# limits

@dataclass(frozen=True)
class Allowed:
    """Currents a conductor may carry (A) and the density limits (A/m^2); None where the file gives no figure."""
    average: float
    rms: float | None
    peak: float | None
    average_density: float | None
    rms_density: float | None
    peak_density: float | None


@dataclass(frozen=True)
class Limit:
    """One layer's limits in SI units: A/m^2 of section for routing layers, A per cut for cuts."""
    layer: str
    kind: str
    average: float
    rms: float | None
    peak: float | None
    tj_c: float
    source: str
    stand_in: dict | None = None
    thickness_um: float | None = None

    def allowed(self, width_um=None):
        """Allowed currents of a bar of this drawn width, or of one cut."""
        if self.kind == "cut":
            return Allowed(self.average, self.rms, self.peak, None, None, None)
        width = _number(f"width of a {self.layer} bar", width_um)
        section = width * MICRON * self.thickness_um * MICRON
        currents = [None if density is None else density * section for density in (self.average, self.rms, self.peak)]
        return Allowed(*currents, self.average, self.rms, self.peak)

    @property
    def not_judged(self):
        return tuple(name for name in ("rms", "peak") if getattr(self, name) is None)


def _convert(kind, figures, thickness_um):
    # Units are converted here only: mA per um of width to A/m^2 of section, mA to A per cut.
    if kind == "routing":
        return {key: None if value is None else value * 1e-3 / (thickness_um * MICRON) / MICRON
                for key, value in figures.items()}
    return {key: None if value is None else value * 1e-3 for key, value in figures.items()}


@dataclass(frozen=True)
class Derate:
    tj_c: float
    average: float
    rms: float
    peak: float | None


@dataclass(frozen=True)
class TemperatureRule:
    source: str
    rows: tuple

    def row_for(self, corner_c):
        """The coolest row that covers the corner, or None."""
        covering = [row for row in self.rows if row.tj_c >= corner_c]
        return min(covering, key=lambda row: row.tj_c) if covering else None


@dataclass(frozen=True)
class Limits:
    path: Path
    layers: dict
    reference_rate: float
    reference_reason: str
    temperature: TemperatureRule | None = None

    def layer(self, name):
        if name not in self.layers:
            raise EmError(f"{self.path}: no EM limit for layer {name}, which the strap uses")
        return self.layers[name]

    def at(self, corner_c):
        """The limits that hold at a corner; a corner hotter than a layer's tj_c needs the temperature rule."""
        corner_c = _number("corner temperature", corner_c, positive=False)
        layers = {}
        for name, limit in self.layers.items():
            if corner_c <= limit.tj_c:
                layers[name] = limit
                continue
            if self.temperature is None:
                raise EmError(f"{self.path}: corner at {corner_c:g} C is hotter than the {limit.tj_c:g} C at which "
                              f"the {name} limit holds, and the file gives no temperature rule")
            row = self.temperature.row_for(corner_c)
            if row is None:
                raise EmError(f"{self.path}: the temperature rule covers no corner as hot as {corner_c:g} C "
                              f"(layer {name})")
            if limit.peak is not None and row.peak is None:
                raise EmError(f"{self.path}: the temperature rule at {row.tj_c:g} C gives no peak factor "
                              f"for the {name} peak figure")
            layers[name] = replace(
                limit, average=limit.average * row.average,
                rms=None if limit.rms is None else limit.rms * row.rms,
                peak=None if limit.peak is None else limit.peak * row.peak, tj_c=row.tj_c,
                source=f"{limit.source}; derated to {row.tj_c:g} C by {self.temperature.source}")
        return replace(self, layers=layers)


def _layer(path, name, table, stack):
    where = f"{path}: layer {name}"
    if not isinstance(table, dict):
        raise EmError(f"{where} is not a table")
    if name not in stack:
        raise EmError(f"{where} is not in the layer stack")
    kind = stack[name].kind
    _unknown(where, table, (*FIGURES[kind], *LAYER_KEYS))

    figures = {}
    for key, required in FIGURES[kind].items():
        if key in table:
            figures[key] = _number(f"{where} {key}", table[key])
        elif required:
            if "stand_in" in table:
                raise EmError(f"{where} has a stand-in but no {key}")
            raise EmError(f"{where} has no {key} and no stand-in")
        else:
            figures[key] = None
    tj_c = _number(f"{where} tj_c", table.get("tj_c"), positive=False)
    source = _text(f"{where} source", table.get("source"))

    stand_in = table.get("stand_in")
    if stand_in is not None:
        if not isinstance(stand_in, dict):
            raise EmError(f"{where} stand_in is not a table with layer and reason")
        _unknown(f"{where} stand_in", stand_in, STAND_IN_KEYS)
        stand_in = {key: _text(f"{where} stand_in {key}", stand_in.get(key)) for key in STAND_IN_KEYS}

    thickness = stack[name].thickness_um if kind == "routing" else None
    average, rms, peak = _convert(kind, figures, thickness).values()
    return Limit(name, kind, average, rms, peak, tj_c, source, stand_in, thickness)


def _temperature(path, table):
    where = f"{path}: [temperature]"
    if not isinstance(table, dict):
        raise EmError(f"{where} is not a table")
    _unknown(where, table, ("source", "derate"))
    source = _text(f"{where} source", table.get("source"))
    rows = table.get("derate")
    if not isinstance(rows, list) or not rows:
        raise EmError(f"{where} has no [[temperature.derate]] rows")
    parsed = []
    for number, row in enumerate(rows, 1):
        label = f"{where} derate row {number}"
        if not isinstance(row, dict):
            raise EmError(f"{label} is not a table")
        _unknown(label, row, DERATE_KEYS)
        factors = {}
        for key in ("average", "rms", "peak"):
            if key == "peak" and key not in row:
                factors[key] = None
                continue
            factors[key] = _number(f"{label} {key}", row.get(key))
            if factors[key] > 1:
                raise EmError(f"{label} {key} is {factors[key]}; a hotter corner never raises a limit")
        parsed.append(Derate(_number(f"{label} tj_c", row.get("tj_c"), positive=False), **factors))
    return TemperatureRule(source, tuple(parsed))


def load_limits(path=LIMITS, stack=None):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise EmError(f"{path}: {error}") from None
    if stack is None:
        try:
            stack = load_stack()
        except StackError as error:
            raise EmError(str(error)) from None
    _unknown(str(path), data, ("layer", "max_capacitance", "temperature"))

    tables = data.get("layer")
    if not isinstance(tables, dict) or not tables:
        raise EmError(f"{path}: no [layer.NAME] tables")
    layers = {name: _layer(path, name, table, stack) for name, table in tables.items()}

    # stand-ins point at a layer of the same kind that has its own figure
    for name, limit in layers.items():
        if limit.stand_in is None:
            continue
        other = layers.get(limit.stand_in["layer"])
        if other is None or other.stand_in is not None or other.kind != limit.kind:
            raise EmError(f"{path}: layer {name} stands in for {limit.stand_in['layer']}, which is not a "
                          f"{limit.kind} layer of the file with its own figure")

    reference = data.get("max_capacitance")
    if not isinstance(reference, dict):
        raise EmError(f"{path}: no [max_capacitance] table with the reference toggle rate")
    _unknown(f"{path}: [max_capacitance]", reference, REFERENCE_KEYS)
    rate = _number(f"{path}: [max_capacitance] toggle_rate_per_s", reference.get("toggle_rate_per_s"))
    reason = _text(f"{path}: [max_capacitance] reason", reference.get("reason"))

    temperature = None
    if "temperature" in data:
        temperature = _temperature(path, data["temperature"])
    return Limits(path, layers, rate, reason, temperature)


# toggle rate

@dataclass(frozen=True)
class Rate:
    """Toggles per second a conductor allows, and which limit sets it."""
    rate: float
    binding: str
    average: float
    rms: float


def toggle_rate(average_limit, rms_limit, q_rise, q_fall, s_rise, s_fall):
    """The smaller of 2 I_avg / (q_rise + q_fall) and 2 I_rms^2 / (s_rise + s_fall).

    q is the per-toggle integral of |I| (or |J|), s that of I^2 (or J^2), in the limits' units.
    A limit of None is not judged.
    """
    values = {"q_rise": q_rise, "q_fall": q_fall, "s_rise": s_rise, "s_fall": s_fall}
    for name, value in values.items():
        _number(name, value, positive=False)
        if value < 0:
            raise EmError(f"{name} is {value}; it must not be negative")
    average_limit = _number("average limit", average_limit)

    charge = q_rise + q_fall
    average = 2 * average_limit / charge if charge > 0 else math.inf
    rms = math.inf
    if rms_limit is not None:
        squared = s_rise + s_fall
        rms = 2 * _number("RMS limit", rms_limit) ** 2 / squared if squared > 0 else math.inf
    if rms < average:
        return Rate(rms, "rms", average, rms)
    return Rate(average, "average", average, rms)


def switching_limit(rise_window, fall_window):
    """Toggle rate above which toggles would overlap.

    Toggles alternate rise and fall, 1 / f apart, so each edge's window must end before the next
    toggle: the period of a cycle, 2 / f, must be at least twice the longer window.
    """
    longest = max(_number("rise window", rise_window), _number("fall window", fall_window))
    return 1.0 / longest


@dataclass(frozen=True)
class Conductor:
    """Per-toggle figures of a strap bar, filament or cut.

    A bar or cut gives currents (C, A^2 s, A). A filament gives densities (C/m^2, A^2 s/m^4, A/m^2) and
    has no width. A routing bar needs its drawn width.
    """
    layer: str
    name: str
    q_rise: float
    q_fall: float
    s_rise: float
    s_fall: float
    peak: float
    width_um: float | None = None
    filament: bool = False


@dataclass(frozen=True)
class LayerRate:
    layer: str
    conductor: str
    rate: Rate
    not_judged: tuple
    source: str
    stand_in: dict | None
    figures: Conductor | None = None
    limit: Limit | None = None


@dataclass(frozen=True)
class PinRate:
    """EM rate of a pin and point, the layer and conductor that set it, and the switching limit beside it."""
    rate: float
    layer: str
    conductor: str
    binding: str
    layers: dict
    switching_limit: float
    not_judged: dict = field(default_factory=dict)


def conductor_rate(conductor, limit):
    if conductor.filament:
        if limit.kind == "cut":
            raise EmError(f"filament {conductor.name} lies on cut layer {limit.layer}; a cut is judged by its current")
        average, rms, peak = limit.average, limit.rms, limit.peak
    else:
        allowed = limit.allowed(conductor.width_um)
        average, rms, peak = allowed.average, allowed.rms, allowed.peak

    # A peak past its limit is not cured by toggling slower, so the conductor allows no rate at all.
    _number(f"peak of {conductor.name}", conductor.peak, positive=False)
    if peak is not None and conductor.peak > peak:
        return Rate(0.0, "peak", 0.0, 0.0)
    return toggle_rate(average, rms, conductor.q_rise, conductor.q_fall, conductor.s_rise, conductor.s_fall)


def pin_rate(conductors, limits, corner_c, windows):
    """EM rate of a pin at one point: the least over conductors and layers.

    windows holds the rise and fall transition windows (s), which give the switching limit. That limit
    is returned beside the EM rate and never folded into it.
    """
    judged = limits.at(corner_c)
    conductors = list(conductors)
    if not conductors:
        raise EmError("no strap conductor to judge")

    # Symmetric filaments of a bar differ by round-off only, so a conductor replaces the layer's worst
    # only where its rate is lower by more than TIE, and the first in the given order keeps a tie.
    worst = {}
    for conductor in conductors:
        limit = judged.layer(conductor.layer)
        rate = conductor_rate(conductor, limit)
        if conductor.layer not in worst or rate.rate < worst[conductor.layer].rate.rate * (1 - TIE):
            worst[conductor.layer] = LayerRate(conductor.layer, conductor.name, rate, limit.not_judged,
                                               limit.source, limit.stand_in, conductor, limit)

    layer, rate = binding_layer({name: entry.rate.rate for name, entry in worst.items()})
    if not math.isfinite(rate):
        raise EmError("no strap conductor carries current")
    entry = worst[layer]
    return PinRate(rate, layer, entry.conductor, entry.rate.binding, worst, switching_limit(*windows),
                   {name: entry.not_judged for name, entry in worst.items() if entry.not_judged})


# verdicts

def binding_layer(rates):
    """Layer with the least allowed rate (the greatest budget over limit); the first of equal ones."""
    if not rates:
        raise EmError("no layer to pick from")
    chosen = None
    for layer, rate in rates.items():
        if isinstance(rate, bool) or not isinstance(rate, (int, float)) or math.isnan(rate) or rate < 0:
            raise EmError(f"layer {layer} has rate {rate!r}")
        if chosen is None or rate < rates[chosen]:
            chosen = layer
    return chosen, rates[chosen]


@dataclass(frozen=True)
class Budget:
    toggle_rate: float
    load: float

    def __post_init__(self):
        _number("budget toggle rate", self.toggle_rate)
        _number("budget load", self.load)


@dataclass(frozen=True)
class Verdict:
    passes: bool
    layer: str
    rows: tuple


def verdict(budget, layer_rates):
    """Pass only if every layer allows the budgeted toggle rate.

    layer_rates gives, for each layer, its EM rate at the budgeted load, or the rates of every slew row
    in the budget's range, of which the least counts. Each row is (layer, rate, budget over rate).
    """
    least = {}
    for layer, rates in layer_rates.items():
        if isinstance(rates, (str, bytes)):
            raise EmError(f"layer {layer} has rate {rates!r}")
        values = [rates] if isinstance(rates, (int, float)) else list(rates)
        if not values:
            raise EmError(f"layer {layer} has no EM rate")
        _, least[layer] = binding_layer({f"{layer} row {k}": value for k, value in enumerate(values)})
    # The pass rests on the picked layer alone, so a wrong pick shows in the verdict.
    layer, rate = binding_layer(least)
    rows = tuple((name, value, budget.toggle_rate / value if value > 0 else math.inf)
                 for name, value in least.items())
    return Verdict(rate >= budget.toggle_rate, layer, rows)


def peak_verdict(conductor, limit):
    """(judged, passes, limit): the peak against the layer's figure, or (False, None, None) without one."""
    if limit.peak is None:
        return False, None, None
    allowed = limit.peak if conductor.filament else limit.allowed(conductor.width_um).peak
    return True, conductor.peak <= allowed, allowed


# strap runs

def edge_spans(arc, slew, load, figures):
    """Each output edge's transition window (s, absolute) in a run of measure_point's figures."""
    timing = arcs.point_timing(arc, slew, load)
    spans = {}
    for edge in ("rise", "fall"):
        start = timing["first"] if figures[edge]["input_rising"] else timing["second"]
        window = figures[edge]["window"]
        spans[edge] = (start + window[0], start + window[1])
    if spans["rise"][0] == spans["fall"][0]:
        raise EmError(f"{arc.label}: both output edges start at one input edge")
    return spans


def edge_figures(time, current, spans):
    """Per-edge integral of |I|, integral of I^2, and the peak |I| over both edges."""
    q = {edge: measure.charge(time, current, span) for edge, span in spans.items()}
    s = {edge: measure.squared_charge(time, current, span) for edge, span in spans.items()}
    peak = max(measure.peak(time, current, span) for span in spans.values())
    return q, s, peak


def is_cut(layer):
    return layer.startswith(("licon", "mcon"))


def strap_conductors(arc, strap, vectors, data, slew, load, figures):
    """Per-toggle figures of every bar and cut of a strap run at one point.

    vectors maps each bar to its current's vector in data; figures are measure_point's for the same run,
    whose windows (from each edge's ramp start) bound the integrals.
    """
    spans = edge_spans(arc, slew, load, figures)
    time = data["time"]
    conductors = []
    for bar in strap.bars:
        if vectors[bar.name] not in data:
            raise EmError(f"{arc.label}: the run has no current of bar {bar.name}")
        q, s, peak = edge_figures(time, data[vectors[bar.name]], spans)
        conductors.append(Conductor(bar.layer, bar.name, q["rise"], q["fall"], s["rise"], s["fall"], peak,
                                    None if is_cut(bar.layer) else bar.width))
    return conductors


def densities(entry, rate):
    """Peak, and average and RMS at a toggle rate, of a layer's worst conductor in the limit's units.

    Routing layers give A/m^2 of section, cuts A per cut. Toggles alternate rise and fall.
    """
    conductor, limit = entry.figures, entry.limit
    scale = 1.0
    if limit.kind == "routing" and not conductor.filament:
        scale = 1.0 / (conductor.width_um * MICRON * limit.thickness_um * MICRON)
    average = rate * (conductor.q_rise + conductor.q_fall) / 2 * scale
    rms = math.sqrt(rate * (conductor.s_rise + conductor.s_fall) / 2) * scale
    return {"peak": conductor.peak * scale, "average": average, "rms": rms,
            "unit": "A/m^2" if limit.kind == "routing" else "A per cut"}


def no_limit(entry, side):
    """Why a layer's rate on one side (average or rms, or None for the least of both) sets no limit."""
    if side in entry.not_judged:
        name = "RMS" if side == "rms" else side
        return f"The limit file gives {entry.layer} no {name} figure, so its {name} current is not judged."
    return f"{entry.conductor} carries no current."


def point_record(pin, figures):
    """The per-layer record of one point: each layer's worst conductor and what binds it.

    A rate that sets no limit is null, with its reason beside it.
    """
    layers = {}
    for layer, entry in pin.layers.items():
        layers[layer] = {"conductor": entry.conductor,
                         **records.rate_field("rate", entry.rate.rate, no_limit(entry, None)),
                         "binding": entry.rate.binding,
                         **records.rate_field("average_rate", entry.rate.average, no_limit(entry, "average")),
                         **records.rate_field("rms_rate", entry.rate.rms, no_limit(entry, "rms")),
                         "not_judged": list(entry.not_judged), "source": entry.source,
                         "stand_in": entry.stand_in}
        if entry.figures is not None:
            layers[layer]["at_em_rate"] = densities(entry, pin.rate)
            layers[layer]["limit"] = {"average": entry.limit.average, "rms": entry.limit.rms,
                                      "peak": entry.limit.peak}
    return {"em_rate": pin.rate, "layer": pin.layer, "conductor": pin.conductor, "binding": pin.binding,
            "switching_limit": pin.switching_limit,
            "windows": [figures["rise"]["window"][1] - figures["rise"]["window"][0],
                        figures["fall"]["window"][1] - figures["fall"]["window"][0]],
            "layers": layers}
