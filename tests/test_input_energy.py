"""Input pin energy of the written library against one long run with fixed windows."""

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
    # largest time step; ngspice still shortens it through each edge
    step: str = "1p"


CASES = {
    "inputiso1p_1": Case("sky130_fd_sc_hd__lpflow_inputiso1p_1", "A", "X", {"SLEEP": 1}, "SLEEP"),
    "isobufsrc_4": Case("sky130_fd_sc_hd__lpflow_isobufsrc_4", "A", "X", {"SLEEP": 1}, "SLEEP"),
    "isobufsrc_16_sleep": Case("sky130_fd_sc_hd__lpflow_isobufsrc_16", "SLEEP", "X", {"A": 0}, "!A",
                                (50e-12, 400e-12)),
    "isobufsrc_16_sleep_extracted": Case("sky130_fd_sc_hd__lpflow_isobufsrc_16", "SLEEP", "X", {"A": 0}, "!A",
                                          (50e-12, 400e-12), "extracted", "5p"),
}

# The first slew index (ns) at the least load, the point that signoff's energy item reports too
SLEW = 0.01

# Each edge gets a 10 ns window, and leakage is the mean supply power over the 2 ns before the edge
RISE_AT = 5e-9
FALL_AT = 20e-9
WINDOW = 10e-9
LEAKAGE_SPAN = 2e-9

# 5% is the project's bound for a figure against a direct run. A swapped edge is off by about 200% and
# a factor of 2 by 50% or 100%, while this run moves by under 0.2% with a 5 ps step or gear integration.
TOLERANCE = 0.05

# pJ, from the written units 1V and 1pf
ENERGY_UNIT = 1e-12

# Listed misses, each with its row on signoff/pending. In isobufsrc_4 the rise of A leaves a_27_297# to
# settle by subthreshold conduction, so the supply energy of that edge grows for microseconds (6.12 fJ
# over 10 ns, 6.49 fJ over 1 us) and no fixed window holds it. The library counts the stated 10 ns.
MISSES = {
    ("window", "isobufsrc_4", "rise"): "bremlim:power:slow_settling, 0.078 fJ still in the last 5 ns",
    ("window", "isobufsrc_4", "fall"): "bremlim:power:slow_settling, 7.2 nW of the rise's tail before the fall",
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


@pytest.fixture(scope="module")
def simulated(case, written, tmp_path_factory):
    found = kit.find_kit()
    shipped = found.liberty(CORNER)
    header = kit.read_header(shipped)
    vdd = header["operating_conditions"]["voltage"]
    pg_pins = kit.read_cell(shipped, case.cell)["pg_pins"]
    supplies = {pg["name"]: header["voltage_map"][pg["voltage_name"]] for pg in pg_pins}
    powered = [pin for pin, volts in supplies.items() if volts > 0]

    # full-swing ramp of each edge from the slew thresholds and derate
    ramps = {}
    for edge in ("rise", "fall"):
        lower = header[f"slew_lower_threshold_pct_{edge}"] / 100
        upper = header[f"slew_upper_threshold_pct_{edge}"] / 100
        ramps[edge] = SLEW * header["time_unit"] * header["slew_derate_from_library"] / (upper - lower)

    if case.flavour == "plain":
        source = found.cell_spice
    else:
        source = netlist.extracted(found, case.cell, tmp_path_factory.mktemp("extracted"), netlist.EXTRACTION)
    ports = netlist.ports(source, case.cell)
    text = Template(DECK.read_text()).substitute(
        cell=case.cell, related=case.pin, models=spice.model_block(found.models, CORNER.split("_")[0]),
        netlist=source, step=case.step, temp=f"{header['operating_conditions']['temperature']:g}",
        supplies="\n".join(f"v_{_node(pin)} {_node(pin)} 0 {volts:g}" for pin, volts in supplies.items()),
        related_node=_node(case.pin), vdd=f"{vdd:g}",
        rise=f"{RISE_AT:.12e}", rise_end=f"{RISE_AT + ramps['rise']:.12e}",
        fall=f"{FALL_AT:.12e}", fall_end=f"{FALL_AT + ramps['fall']:.12e}",
        side="\n".join(f"v_{_node(pin)} {_node(pin)} 0 {vdd * level:g}" for pin, level in case.side.items()),
        ports=" ".join(_node(port) for port in ports), output_node=_node(case.output),
        load=f"{written['load']:.12e}", stop=f"{FALL_AT + WINDOW + 1e-9:.12e}",
        power="-(" + " + ".join(f"v({_node(pin)})*i(v_{_node(pin)})" for pin in powered) + ")",
        rise_leakage=f"{RISE_AT - LEAKAGE_SPAN:.12e}", rise_window=f"{RISE_AT + WINDOW:.12e}",
        fall_leakage=f"{FALL_AT - LEAKAGE_SPAN:.12e}", fall_window=f"{FALL_AT + WINDOW:.12e}",
        rise_late=f"{RISE_AT + WINDOW / 2:.12e}", fall_late=f"{FALL_AT + WINDOW / 2:.12e}")
    deck = spice.Deck(text=text, outputs=("energy.dat",), name=f"{case.cell}_{case.pin}_energy")
    data = spice.run(deck)["energy.dat"]

    assert len(data["edge"]) == 2
    figures = {}
    for row, edge in enumerate(("rise", "fall")):
        leakage, supply, late = (float(data[name][row]) for name in ("leakage", "supply", "late"))
        figures[edge] = supply - leakage * WINDOW
        figures[f"{edge}_late"] = late - leakage * WINDOW / 2
        figures[f"{edge}_leakage"] = leakage
    return figures


def relative_error(written_energy, simulated_energy):
    return abs(written_energy - simulated_energy) / abs(simulated_energy)


@pytest.mark.parametrize("case, edge", points("window"), indirect=["case"])
def test_window_holds_the_edge(case, simulated, edge):
    # The x1 and x4 cells leak 10 to 40 pW in every state of their written tables, isobufsrc_16 about
    # 120 pW with A low.
    low, high = case.leakage
    assert low < simulated[f"{edge}_leakage"] < high
    assert abs(simulated[f"{edge}_late"]) < 1e-3 * abs(simulated[edge])


@pytest.mark.parametrize("case, edge", points("energy"), indirect=["case"])
def test_edge_energy(case, written, simulated, edge):
    error = relative_error(written[edge], simulated[edge])
    assert error <= TOLERANCE, (f"{case.cell} {edge}_power of {case.pin} is {written[edge] * 1e15:.4f} fJ, "
                                f"the long run gives {simulated[edge] * 1e15:.4f} fJ ({error:.1%})")


@pytest.mark.parametrize("case", ["isobufsrc_16_sleep", "isobufsrc_16_sleep_extracted"], indirect=True)
def test_sleep_cycle_of_isobufsrc_16_returns_its_charge(written, simulated):
    # SLEEP's gate charge leaves VPB on one edge and comes back on the other, so a whole cycle draws
    # under 1% of one edge's energy from the supplies, in the table and in the long run alike.
    cycle = simulated["rise"] + simulated["fall"]
    assert abs(cycle) < 0.01 * abs(simulated["rise"])
    assert abs(written["rise"] + written["fall"] - cycle) < 0.01 * abs(simulated["rise"])


@pytest.mark.parametrize("case", list(CASES), indirect=True)
@pytest.mark.parametrize("fault", ["swapped", "doubled", "halved"])
def test_faulty_tables_are_caught(written, simulated, fault):
    rise, fall = written["rise"], written["fall"]
    if fault == "swapped":
        rise, fall = fall, rise
    else:
        scale = 2 if fault == "doubled" else 0.5
        rise, fall = rise * scale, fall * scale
    errors = [relative_error(rise, simulated["rise"]), relative_error(fall, simulated["fall"])]
    assert min(errors) > TOLERANCE
