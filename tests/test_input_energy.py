"""Input pin energy of the written library against runs that hold each start state for a millisecond."""

from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np
import pytest
from liberty.parser import parse_liberty

from bremlim.inputs import kit, netlist
from bremlim.sim import records, spice

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).parents[1]
DECK = Path(__file__).parent / "cases" / "input_energy.sp"
UNITS = ROOT / "liberty"
CORNER = "tt_025C_1v80"


@dataclass(frozen=True)
class Case:
    cell: str
    pin: str
    output: str
    side: dict
    when: str
    leakage: tuple = (5e-12, 80e-12)
    flavour: str = "plain"


CASES = {
    "inputiso1p_1": Case("sky130_fd_sc_hd__lpflow_inputiso1p_1", "A", "X", {"SLEEP": 1}, "SLEEP"),
    "isobufsrc_4": Case("sky130_fd_sc_hd__lpflow_isobufsrc_4", "A", "X", {"SLEEP": 1}, "SLEEP"),
    "isobufsrc_16_sleep": Case("sky130_fd_sc_hd__lpflow_isobufsrc_16", "SLEEP", "X", {"A": 0}, "!A",
                                (50e-12, 400e-12)),
    "isobufsrc_16_sleep_extracted": Case("sky130_fd_sc_hd__lpflow_isobufsrc_16", "SLEEP", "X", {"A": 0}, "!A",
                                          (50e-12, 400e-12), "extracted"),
}

# The first slew index (ns) at the least load, the point that signoff's energy item reports too
SLEW = 0.01

# Each edge follows its start state held for a millisecond at steps of up to 20 us, as long as the latch's
# stored states are held, and gets the library's 10 ns window. Leakage is each source's current where the
# edge begins, after the hold.
HOLD = 1e-3
STEP = 20e-6
WINDOW = 10e-9
GUIDE_STEP = 1e-12
GUIDE_CORNERS = 50

# 5% is the project's bound for a figure against a direct run. A swapped edge is off by about 200% and
# a factor of 2 by 50% or 100%.
TOLERANCE = 0.05
# signoff's rough items (capacitance, leakage and rise plus fall energy) hold within this factor
ROUGH_FACTOR = 1.35

# pJ, from the written units 1V and 1pf
ENERGY_UNIT = 1e-12

# Listed misses, each with its row on signoff/pending. Some edges go on drawing supply energy past the
# 10 ns window while a node settles by subthreshold conduction for microseconds (the report "Energy past
# the window" measures each one), so no fixed window holds them. The library counts the stated 10 ns.
MISSES = {
    ("window", "isobufsrc_4", "rise"): "bremlim:power:slow_settling, energy still arriving in the last 5 ns",
    ("window", "isobufsrc_16_sleep", "fall"): "bremlim:power:slow_settling, 1.2% of the edge in the last 5 ns",
    ("window", "isobufsrc_16_sleep_extracted", "fall"): "bremlim:power:slow_settling, 1.6% of the edge in the last 5 ns",
    ("window", "inputiso1p_1", "fall"): "bremlim:power:slow_settling, 1.1% of the edge in the last 5 ns",
}


def points(test):
    marked = []
    for name in CASES:
        for edge in ("rise", "fall"):
            reason = MISSES.get((test, name, edge))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            marked.append(pytest.param(name, edge, marks=marks, id=f"{name}-{edge}"))
    return marked


def _node(pin):
    return pin.lower()


def _group(parent, kind, name):
    return next(group for group in parent.get_groups(kind) if group.args and group.args[0] == name)


@pytest.fixture(scope="module")
def case(request):
    return CASES[request.param]


@pytest.fixture(scope="module")
def written(case):
    library = parse_liberty((UNITS / case.flavour / CORNER / f"{case.cell}.lib").read_text())
    assert library["voltage_unit"] == "1V"
    assert library["capacitive_load_unit"] == [1, "pf"]
    cell = _group(library, "cell", case.cell)
    timing = next(group for group in _group(cell, "pin", case.output).get_groups("timing")
                  if group["related_pin"] == case.pin)
    load = float(timing.get_group("cell_rise").get_array("index_2")[0][0]) * 1e-12

    power = _group(cell, "pin", case.pin).get_groups("internal_power")
    assert len(power) == 1 and power[0]["when"] == case.when
    energies = {}
    for edge in ("rise", "fall"):
        table = power[0].get_group(f"{edge}_power")
        index = [float(value) for value in table.get_array("index_1")[0]]
        assert SLEW in index
        energies[edge] = float(table.get_array("values")[0][index.index(SLEW)]) * ENERGY_UNIT
    return {"load": load, **energies}


def held_edge(case, load, edge, folder, window=(0.0, WINDOW)):
    """One run of the input edge after its start state is held for HOLD, with each source's current at the
    edge and its charges over window (from the ramp start) and over the window's second half."""
    found = kit.find_kit()
    shipped = found.liberty(CORNER)
    header = kit.read_header(shipped)
    vdd = header["operating_conditions"]["voltage"]
    pg_pins = kit.read_cell(shipped, case.cell)["pg_pins"]
    supplies = {pg["name"]: header["voltage_map"][pg["voltage_name"]] for pg in pg_pins}

    # full-swing ramp from the slew thresholds and derate
    lower = header[f"slew_lower_threshold_pct_{edge}"] / 100
    upper = header[f"slew_upper_threshold_pct_{edge}"] / 100
    ramp = SLEW * header["time_unit"] * header["slew_derate_from_library"] / (upper - lower)

    if case.flavour == "plain":
        source = found.cell_spice
    else:
        source = netlist.extracted(found, case.cell, folder, netlist.EXTRACTION)
    ports = netlist.ports(source, case.cell)
    # the side inputs' sources carry the charge an edge couples into their gates
    sources = [f"v_{_node(pin)}" for pin in [*supplies, *case.side]] + ["vin"]
    levels = ("0", f"{vdd:g}") if edge == "rise" else (f"{vdd:g}", "0")
    text = Template(DECK.read_text()).substitute(
        cell=case.cell, related=case.pin, models=spice.model_block(found.models, CORNER.split("_")[0]),
        netlist=source, hold=f"{HOLD:g}", step=f"{STEP:g}", temp=f"{header['operating_conditions']['temperature']:g}",
        supplies="\n".join(f"v_{_node(pin)} {_node(pin)} 0 {volts:g}" for pin, volts in supplies.items()),
        related_node=_node(case.pin), v_start=levels[0], v_end=levels[1],
        edge=f"{HOLD:.12e}", edge_end=f"{HOLD + ramp:.12e}",
        side="\n".join(f"v_{_node(pin)} {_node(pin)} 0 {vdd * level:g}" for pin, level in case.side.items()),
        ports=" ".join(_node(port) for port in ports), output_node=_node(case.output),
        load=f"{load:.12e}", stop=f"{HOLD + window[1] + 1e-9:.12e}",
        currents=" ".join(f"i({name})" for name in sources),
        guide=" ".join(f"{HOLD + number * GUIDE_STEP:.12e} 0" for number in range(GUIDE_CORNERS)))
    deck = spice.Deck(text=text, outputs=("energy.dat",), name=f"{case.cell}_{case.pin}_{edge}_held")
    data = spice.run(deck)["energy.dat"]
    start, end = HOLD + window[0], HOLD + window[1]
    # ngspice's current flows into the source's positive node, so a supply delivers its negative
    figures = {name: {"before": -float(np.interp(HOLD, data["time"], data[f"i({name})"])),
                      "charge": -integral(data["time"], data[f"i({name})"], start, end),
                      "late": -integral(data["time"], data[f"i({name})"], (start + end) / 2, end)}
               for name in sources}
    volts = {f"v_{_node(pin)}": volts for pin, volts in supplies.items()}
    return figures, volts


def integral(time, current, start, end):
    """The trapezoidal integral of current from start to end, with both ends interpolated."""
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def edge_energy(figures, volts, key="charge", span=WINDOW):
    """Energy from every supply over the span, less each one's own current before the edge."""
    return sum(volts[name] * (figures[name][key] - figures[name]["before"] * span) for name in volts)


@pytest.fixture(scope="module")
def simulated(case, written, tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    result = {}
    for edge in ("rise", "fall"):
        figures, volts = held_edge(case, written["load"], edge, folder)
        result[edge] = edge_energy(figures, volts)
        result[f"{edge}_late"] = edge_energy(figures, volts, "late", WINDOW / 2)
        result[f"{edge}_leakage"] = sum(volts[name] * figures[name]["before"] for name in volts)
        # the charge every supply, side input and the input deliver over the window, net of each one's
        # current before the edge, adds up to what the load keeps: none with the output held
        net = {name: values["charge"] - values["before"] * WINDOW for name, values in figures.items()}
        result[f"{edge}_balance"] = (sum(net.values()), max(abs(value) for value in net.values()))
    return result


def relative_error(written_energy, simulated_energy):
    return abs(written_energy - simulated_energy) / abs(simulated_energy)


@pytest.mark.parametrize("case, edge", points("window"), indirect=["case"])
def test_window_holds_the_edge(case, simulated, edge):
    # The x1 and x4 cells leak 10 to 40 pW in every state of their written tables, isobufsrc_16 about
    # 120 pW with A low.
    low, high = case.leakage
    assert low < simulated[f"{edge}_leakage"] < high
    assert abs(simulated[f"{edge}_late"]) < 1e-3 * abs(simulated[edge])


@pytest.mark.parametrize("case, edge", points("balance"), indirect=["case"])
def test_each_supply_is_integrated_on_its_own(simulated, edge):
    total, largest = simulated[f"{edge}_balance"]
    assert abs(total) < 0.01 * largest


@pytest.mark.parametrize("case, edge", points("energy"), indirect=["case"])
def test_edge_energy(case, written, simulated, edge):
    error = relative_error(written[edge], simulated[edge])
    assert error <= TOLERANCE, (f"{case.cell} {edge}_power of {case.pin} is {written[edge] * 1e15:.4f} fJ, "
                                f"the held run gives {simulated[edge] * 1e15:.4f} fJ ({error:.1%})")


@pytest.mark.parametrize("case", list(CASES), indirect=True)
def test_rise_plus_fall_within_the_rough_factor(written, simulated):
    table = written["rise"] + written["fall"]
    run = simulated["rise"] + simulated["fall"]
    assert table * run > 0 and max(table / run, run / table) <= ROUGH_FACTOR


def planted(written, fault):
    """The two edges of a written table with a fault planted in them."""
    rise, fall = written["rise"], written["fall"]
    return {"swapped": (fall, rise), "doubled": (rise * 2, fall * 2), "rise_halved": (rise / 2, fall),
            "fall_halved": (rise, fall / 2)}[fault]


def caught(written, simulated, fault):
    rise, fall = planted(written, fault)
    return max(relative_error(rise, simulated["rise"]), relative_error(fall, simulated["fall"])) > TOLERANCE


@pytest.mark.parametrize("case", list(CASES), indirect=True)
@pytest.mark.parametrize("fault", ["swapped", "doubled", "rise_halved", "fall_halved"])
def test_faulty_tables_are_caught(written, simulated, fault):
    assert caught(written, simulated, fault)


# An output pin's rise_power and fall_power, which signoff judges only as their sum

@dataclass(frozen=True)
class OutputCase:
    cell: str
    pin: str
    output: str
    side: dict
    sense: str


# clkinvkapwr_16 draws from KAPWR, and VPWR carries none of its charge
OUTPUT_CASES = {
    "isobufsrc_4_sleep_to_x": OutputCase("sky130_fd_sc_hd__lpflow_isobufsrc_4", "SLEEP", "X", {"A": 1},
                                         "negative_unate"),
    "clkinvkapwr_16_a_to_y": OutputCase("sky130_fd_sc_hd__lpflow_clkinvkapwr_16", "A", "Y", {}, "negative_unate"),
}


@pytest.fixture(scope="module")
def output_case(request):
    return OUTPUT_CASES[request.param]


@pytest.fixture(scope="module")
def output_written(output_case):
    """Each output edge's energy and window at the first slew and the least load, from the unit."""
    case = output_case
    library = parse_liberty((UNITS / "plain" / CORNER / f"{case.cell}.lib").read_text())
    cell = _group(library, "cell", case.cell)
    power = next(group for group in _group(cell, "pin", case.output).get_groups("internal_power")
                 if group["related_pin"] == case.pin)
    record = records.read(UNITS / "plain" / CORNER / f"{case.cell}.current.json")
    arc = record["arcs"][f"{case.cell} {case.pin}->{case.output}"]
    point = min(arc["points"], key=lambda item: (item["slew_s"], item["load_f"]))
    found = {"load": point["load_f"]}
    for edge in ("rise", "fall"):
        table = power.get_group(f"{edge}_power")
        assert float(table.get_array("index_1")[0][0]) * 1e-9 == pytest.approx(point["slew_s"])
        assert float(table.get_array("index_2")[0][0]) * 1e-12 == pytest.approx(point["load_f"])
        found[edge] = float(table.get_array("values")[0][0]) * ENERGY_UNIT
        found[f"{edge}_window"] = tuple(point[edge]["window"])
    assert point["slew_s"] == pytest.approx(SLEW * 1e-9)
    return found


@pytest.fixture(scope="module")
def output_simulated(output_case, output_written, tmp_path_factory):
    case = output_case
    result = {}
    for edge in ("rise", "fall"):
        # the input edge that makes this output edge
        input_edge = edge if case.sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
        window = output_written[f"{edge}_window"]
        held = Case(case.cell, case.pin, case.output, case.side, "")
        figures, volts = held_edge(held, output_written["load"], input_edge, tmp_path_factory.mktemp("output"), window)
        # Half of C V^2 comes off each output edge, as the library splits it
        vdd = max(volts.values())
        result[edge] = edge_energy(figures, volts, span=window[1] - window[0]) - output_written["load"] * vdd ** 2 / 2
    return result


@pytest.mark.parametrize("output_case", list(OUTPUT_CASES), indirect=True)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_output_edge_energy(output_case, output_written, output_simulated, edge):
    error = relative_error(output_written[edge], output_simulated[edge])
    assert error <= TOLERANCE, (f"{output_case.cell} {output_case.output} {edge}_power from {output_case.pin} is "
                                f"{output_written[edge] * 1e15:.4f} fJ, the held run gives "
                                f"{output_simulated[edge] * 1e15:.4f} fJ ({error:.1%})")


@pytest.mark.parametrize("output_case", list(OUTPUT_CASES), indirect=True)
@pytest.mark.parametrize("fault", ["swapped", "rise_halved", "fall_halved"])
def test_faulty_output_tables_are_caught(output_written, output_simulated, fault):
    assert caught(output_written, output_simulated, fault)
