"""Input pin energy of the written library against runs that hold each start state for a millisecond."""

from dataclasses import dataclass
from pathlib import Path
from string import Template

import pytest
from liberty.parser import parse_liberty

from bremlim import kit, netlist, spice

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

# Listed misses, each with its row on signoff/pending. In isobufsrc_4 the rise of A leaves a_27_297# to
# settle by subthreshold conduction, so the supply energy of that edge grows for microseconds, and in
# isobufsrc_16 the fall of SLEEP from its DC state goes on discharging a node for as long; no fixed
# window holds either. The library counts the stated 10 ns.
MISSES = {
    ("window", "isobufsrc_4", "rise"): "bremlim:power:slow_settling, energy still arriving in the last 5 ns",
    ("window", "isobufsrc_16_sleep", "fall"): "bremlim:power:slow_settling, 1.2% of the edge in the last 5 ns",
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


def held_edge(case, written, edge, folder):
    """One run of the edge after its start state is held for HOLD, with each source's figures."""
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
    sources = [f"v_{_node(pin)}" for pin in supplies] + ["vin"]
    measures, rows = [], []
    for number, name in enumerate(sources):
        measures += [f"meas tran {name}_before find i({name}) at={HOLD:.12e}",
                     f"meas tran {name}_charge integ i({name}) from={HOLD:.12e} to={HOLD + WINDOW:.12e}",
                     f"meas tran {name}_late integ i({name}) from={HOLD + WINDOW / 2:.12e} to={HOLD + WINDOW:.12e}"]
        rows += [f"let before[{number}] = {name}_before", f"let charge[{number}] = {name}_charge",
                 f"let late[{number}] = {name}_late"]
    levels = ("0", f"{vdd:g}") if edge == "rise" else (f"{vdd:g}", "0")
    text = Template(DECK.read_text()).substitute(
        cell=case.cell, related=case.pin, models=spice.model_block(found.models, CORNER.split("_")[0]),
        netlist=source, hold=f"{HOLD:g}", step=f"{STEP:g}", temp=f"{header['operating_conditions']['temperature']:g}",
        supplies="\n".join(f"v_{_node(pin)} {_node(pin)} 0 {volts:g}" for pin, volts in supplies.items()),
        related_node=_node(case.pin), v_start=levels[0], v_end=levels[1],
        edge=f"{HOLD:.12e}", edge_end=f"{HOLD + ramp:.12e}",
        side="\n".join(f"v_{_node(pin)} {_node(pin)} 0 {vdd * level:g}" for pin, level in case.side.items()),
        ports=" ".join(_node(port) for port in ports), output_node=_node(case.output),
        load=f"{written['load']:.12e}", stop=f"{HOLD + WINDOW + 1e-9:.12e}",
        measures="\n".join(measures), count=len(sources), rows="\n".join(rows),
        guide=" ".join(f"{HOLD + number * GUIDE_STEP:.12e} 0" for number in range(GUIDE_CORNERS)))
    deck = spice.Deck(text=text, outputs=("energy.dat",), name=f"{case.cell}_{case.pin}_{edge}_held")
    data = spice.run(deck)["energy.dat"]
    assert len(data["before"]) == len(sources)
    # ngspice's current flows into the source's positive node, so a supply delivers its negative
    figures = {name: {key: -float(data[key][number]) for key in ("before", "charge", "late")}
               for number, name in enumerate(sources)}
    volts = {f"v_{_node(pin)}": volts for pin, volts in supplies.items()}
    return figures, volts


def edge_energy(figures, volts, key="charge", span=WINDOW):
    """Energy from every supply over the span, less each one's own current before the edge."""
    return sum(volts[name] * (figures[name][key] - figures[name]["before"] * span) for name in volts)


@pytest.fixture(scope="module")
def simulated(case, written, tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    result = {}
    for edge in ("rise", "fall"):
        figures, volts = held_edge(case, written, edge, folder)
        result[edge] = edge_energy(figures, volts)
        result[f"{edge}_late"] = edge_energy(figures, volts, "late", WINDOW / 2)
        result[f"{edge}_leakage"] = sum(volts[name] * figures[name]["before"] for name in volts)
        # the charge every source and the input delivers over the window, net of its current before the
        # edge, adds up to what the load keeps: none with the output held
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


@pytest.mark.parametrize("case", list(CASES), indirect=True)
@pytest.mark.parametrize("fault", ["swapped", "doubled", "rise_halved", "fall_halved"])
def test_faulty_tables_are_caught(written, simulated, fault):
    rise, fall = written["rise"], written["fall"]
    if fault == "swapped":
        rise, fall = fall, rise
    elif fault == "doubled":
        rise, fall = rise * 2, fall * 2
    elif fault == "rise_halved":
        rise = rise / 2
    else:
        fall = fall / 2
    errors = [relative_error(rise, simulated["rise"]), relative_error(fall, simulated["fall"])]
    assert max(errors) > TOLERANCE
