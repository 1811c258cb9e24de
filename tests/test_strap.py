import re

import numpy as np
import pytest

from bremlim.peec import LoopSystem, load_stack
from bremlim.peec.geometry import Bar, Node, Port, Strap, Subdivision
from bremlim.inputs.netlist import transistors
from bremlim.strap.strap import (StrapError, kind, node_area_shares, node_names, port_currents, screen_access,
                                 strap_subcircuit, worst)

pytestmark = pytest.mark.ngspice

BLOCK = """.subckt cell A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
C0 X VGND 0.5f
.ends
"""


@pytest.fixture(scope="module")
def tee():
    """A li1 bar from two drains to a pin, with one side branch and a second path joined by equiv."""
    stack = load_stack()
    li1 = stack["li1"]
    z = li1.centre_um
    nodes = [Node("d0", 0, 0, z), Node("mid", 2, 0, z), Node("d1", 2, 1.5, z), Node("pin", 4, 0, z),
             Node("d0b", 0, 0.5, z), Node("midb", 2, 0.5, z)]
    bars = [Bar("a", "d0", "mid", "li1", 0.17, 0.1, li1.conductivity(), (0, 1, 0)),
            Bar("b", "mid", "pin", "li1", 0.34, 0.1, li1.conductivity(), (0, 1, 0)),
            Bar("c", "d1", "mid", "li1", 0.17, 0.1, li1.conductivity(), (-1, 0, 0)),
            Bar("e", "d0b", "midb", "li1", 0.17, 0.1, li1.conductivity(), (0, 1, 0))]
    strap = Strap("tee", nodes, bars, [Port("p0", "d0", "pin"), Port("p1", "d1", "pin")], Subdivision(3, 2, 2.0),
                  [1e6], equiv=[["d0", "d0b"], ["mid", "midb"]])
    return strap, LoopSystem(strap)


def test_device_kinds():
    assert [kind(device) for device in transistors(BLOCK)] == ["nfet", "pfet"]


def test_port_currents_follow_drive_width():
    found = transistors(BLOCK)
    assert port_currents([[found[0]], [found[1]]], "fall") == pytest.approx([1.0, 0.0])
    assert port_currents([[found[0]], [found[1]]], "rise") == pytest.approx([0.0, 1.0])
    with pytest.raises(StrapError, match="no pfet"):
        port_currents([[found[0]]], "rise")


@pytest.mark.parametrize("values,index", [([1.0, 3.0, 2.0], 1), ([3.0, 1.0, 2.0], 0), ([2.0, 1.0, 3.0], 2)])
def test_worst_in_any_order(values, index):
    assert worst(values) == (index, 3.0)


@pytest.mark.parametrize("share, index", [(0.5, 0), (0.99, 0), (1.01, 1), (2.0, 1)])
def test_worst_tie_within_the_tolerance(share, index):
    from bremlim.strap.strap import TIE

    assert worst([3.0, 3.0 * (1 + share * TIE), 1.0])[0] == index
    assert worst([3.0 * (1 + share * TIE), 3.0, 1.0])[0] == 0


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(StrapError):
        worst([])
    with pytest.raises(StrapError):
        worst([1.0, float("nan")])


def test_strap_subcircuit_elements(tee):
    strap, system = tee
    text = strap_subcircuit("tee_strap", strap, system, ["d0", "d1"], "pin", [(1e-15, "VGND")])
    lines = text.splitlines()
    assert lines[0] == ".subckt tee_strap s_d0 s_d1 pin VGND"
    resistors = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith("r")}
    assert resistors["ra"] == pytest.approx(12.8 * 2 / 0.17, rel=1e-9)
    assert resistors["rb"] == pytest.approx(12.8 * 2 / 0.34, rel=1e-9)
    inductors = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith("l")}
    assert inductors["la"] == pytest.approx(system.bar_inductance()[0, 0], rel=1e-6)
    sources = [line for line in lines if line.startswith("v")]
    assert len(sources) == 4 and all(line.endswith(" 0") for line in sources)
    # the equiv pair is one node, the pin node is the pin
    assert "rea s_d0 " in text.replace("re s_d0", "rea s_d0")
    # mutual inductance stays in the filament solve
    assert not any(line.startswith("k") for line in lines)
    total = sum(float(line.split()[3]) for line in lines if line.startswith("c"))
    assert total == pytest.approx(1e-15, rel=1e-5)


def test_capacitance_shared_by_area(tee):
    strap, _ = tee
    shares = node_area_shares(strap, node_names(strap, "pin"))
    area = {"a": 0.17 * 2, "b": 0.34 * 2, "c": 0.17 * 1.5, "e": 0.17 * 2}
    total = sum(area.values())
    assert shares["pin"] == pytest.approx(area["b"] / 2 / total)
    assert shares["s_d0"] == pytest.approx((area["a"] + area["e"]) / 2 / total)
    assert sum(shares.values()) == pytest.approx(1.0)


class _Point:
    def __init__(self, x, y):
        self.x, self.y = x, y


@pytest.mark.parametrize("order", [0, 1])
def test_screen_keeps_the_densest_position_in_either_order(tee, order):
    """Bar b to the pin carries both ports, narrow at one position and wide at the other."""
    strap, _ = tee
    positions = [_Point(0, 0), _Point(1, 1)]
    if order:
        positions.reverse()

    def build(position):
        width = 0.085 if position.x == 0 else 0.34
        bars = [Bar(bar.name, bar.start, bar.end, bar.layer, width if bar.name == "b" else bar.width,
                    bar.thickness, bar.conductivity, bar.width_dir) for bar in strap.bars]
        return Strap(strap.name, strap.nodes, bars, strap.ports, strap.subdivision, strap.frequencies, strap.equiv)

    groups = [transistors(BLOCK)[:1], transistors(BLOCK)[1:]]
    rows, chosen = screen_access(positions, build, groups)
    assert chosen["position"] == (0, 0)
    assert chosen["density_a_per_um"] == pytest.approx(2 / 0.085, rel=1e-3)
    assert sorted(row["density_a_per_um"] for row in rows)[0] < chosen["density_a_per_um"]


def test_strap_reads_a_netlist_through_its_includes(tmp_path):
    from bremlim.inputs import kit, netlist
    from bremlim.strap import strap as strap_netlist

    # signoff hands its benches a file that includes the netlist, so the rewrite must follow the include
    from strap_setup import CELL

    found = kit.find_kit()
    extracted = netlist.extracted(found, CELL, tmp_path / "extracted", netlist.EXTRACTION)
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text(f'* the cells of a bench\n.include "{extracted}"\n')
    direct = strap_netlist.build(found, CELL, "X", extracted, tmp_path / "direct")
    included = strap_netlist.build(found, CELL, "X", wrapper, tmp_path / "included")
    body = [line for line in direct["path"].read_text().splitlines() if not line.startswith("*")]
    assert [line for line in included["path"].read_text().splitlines() if not line.startswith("*")] == body
