import functools
import json
import math

import klayout.db as db
import numpy as np
import pytest

from bremlim.inputs import netlist
from bremlim.strap import layout
from bremlim.inputs.kit import find_kit
from bremlim.strap.layout import LayoutError
from bremlim.peec import LoopSystem, load_stack
from bremlim.peec.geometry import parse

CLUSTERS = {
    "sky130_fd_sc_hd__lpflow_inputiso1p_1": 2,
    "sky130_fd_sc_hd__lpflow_isobufsrc_4": 6,
    "sky130_fd_sc_hd__lpflow_isobufsrc_16": 24,
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8": 8,
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_16": 20,
    "sky130_fd_sc_hd__lpflow_inputisolatch_1": 2,
}
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_16"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
LI1_SHEET = 12.8


@functools.lru_cache(maxsize=None)
def net(cell):
    return layout.read_net(cell, layout.OUTPUTS[cell])


@pytest.fixture(scope="module")
def kit():
    return find_kit()


@pytest.fixture(scope="module")
def tech(kit):
    return layout.read_tech(kit.techlef)


def box(left, bottom, right, top):
    return db.Polygon(db.Box(left, bottom, right, top))


def gap(first, second):
    dx = max(0, first.left - second.right, second.left - first.right)
    dy = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(dx, dy)


def output_devices(path, cell, pin):
    """Names of the netlist devices with drain or source on the pin, read here on their own."""
    block, _ = netlist.subcircuit(path.read_text(), cell)
    names = []
    for line in block.splitlines()[1:]:
        words = line.split()
        if words and words[0].startswith("X") and pin in (words[1], words[3]):
            names.append(words[0])
    return names


# every cell

@pytest.mark.parametrize("cell", sorted(CLUSTERS))
def test_strap_solves_with_one_port_per_drain_and_every_output_device_placed(cell, kit, tmp_path):
    net_layout = net(cell)
    spice = netlist.plain(kit, cell, tmp_path)
    matched = layout.match_devices(net_layout, spice)

    assert len(net_layout.clusters) == CLUSTERS[cell]
    placed = [name for names in matched.values() for name in names]
    assert sorted(placed) == sorted(output_devices(spice, cell, net_layout.pin))
    assert len(set(placed)) == len(placed)
    assert all(matched[cluster.name] for cluster in net_layout.clusters)

    strap = layout.with_pin_access(net_layout, net_layout.candidates[0])
    parse(json.loads(strap.to_json("test")), load_stack())
    assert [port.name for port in strap.ports] == [cluster.name for cluster in net_layout.clusters]
    assert all(bar.width_dir is not None for bar in strap.bars)
    resistance = layout.dc_resistance(strap)
    assert all(math.isfinite(value) and value > 0 for value in resistance.values())
    r, l = LoopSystem(strap).sweep(strap.frequencies)
    assert np.all(np.isfinite(r)) and np.all(np.isfinite(l))


# narrow pieces

def test_clkinvkapwr_sliver_of_the_default_decomposition_never_becomes_a_bar():
    net_layout = net(CLKINV)
    outline = db.Region(net_layout.raw_pieces)
    outline.merge()
    sliver = db.Box(2325, 1415, 8755, 1455)

    # KLayout's default decomposition leaves the 6.43 by 0.04 um sliver, and the merge takes it in
    default = layout.decompose([polygon.dup() for polygon in outline.each()], db.Polygon.TD_simple)
    assert sliver in [piece.bbox() for piece in default]
    merged = layout.merge_narrow(default, 170)
    assert len(merged) == len(default) - 1
    assert min(layout.piece_width(piece) for piece in merged) >= 170
    assert sum(piece.area() for piece in merged) == outline.area()
    assert sliver not in [piece.bbox() for piece in merged]

    # the strap's own pieces and bars
    assert min(layout.piece_width(piece) for piece in net_layout.pieces) >= 170
    strap = layout.with_pin_access(net_layout, net_layout.candidates[0])
    widths = [bar.width for bar in strap.bars if bar.layer == "li1"]
    assert min(widths) >= 0.17
    assert 0.04 not in widths
    assert sliver not in [piece.bbox() for piece in net_layout.pieces]


def test_sliver_under_a_band_is_merged_into_it():
    step = db.Polygon([db.Point(*p) for p in [(0, 40), (500, 40), (500, 0), (1500, 0), (1500, 40), (2000, 40),
                                              (2000, 250), (0, 250)]])
    pieces = layout.decompose([step], db.Polygon.TD_simple)
    assert sorted(layout.piece_width(piece) for piece in pieces) == [40, 210]

    merged = layout.merge_narrow(pieces, 170)

    assert len(merged) == 1
    assert layout.piece_width(merged[0]) == 210


def test_thin_l_that_no_merge_can_widen_stops_the_run():
    thin_l = db.Polygon([db.Point(*p) for p in [(0, 0), (1000, 0), (1000, 100), (100, 100), (100, 1000),
                                                (0, 1000)]])
    pieces = layout.decompose([thin_l])
    assert len(pieces) == 2

    with pytest.raises(LayoutError, match="0.1 um wide, under the 0.17 um minimum"):
        layout.merge_narrow(pieces, 170)


def test_piece_at_the_minimum_stays_and_one_nm_under_stops():
    assert layout.merge_narrow([box(0, 0, 1000, 170)], 170) == [box(0, 0, 1000, 170)]
    with pytest.raises(LayoutError, match="no neighbour"):
        layout.merge_narrow([box(0, 0, 1000, 169)], 170)


@pytest.mark.parametrize("order", [(0, 1, 2), (0, 2, 1)])
def test_merge_takes_the_neighbour_with_the_longer_shared_edge(order):
    sliver, long_side, short_side = box(0, 0, 1000, 40), box(0, 40, 1000, 300), box(200, -300, 700, 0)
    pieces = [[sliver, long_side, short_side][k] for k in order]

    index, neighbour = layout.merge_step(pieces, 170)

    assert pieces[index] == sliver
    assert pieces[neighbour] == long_side


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (2, 3, 0, 1)])
def test_merge_takes_the_narrowest_piece_first(order):
    pieces = [box(0, 0, 1000, 40), box(0, 40, 1000, 400), box(3000, 0, 4000, 100), box(3000, 100, 4000, 400)]
    pieces = [pieces[k] for k in order]

    index, _ = layout.merge_step(pieces, 170)

    assert pieces[index] == box(0, 0, 1000, 40)


# flow direction, contact holder and shared centre line

@pytest.mark.parametrize("spots, axis", [
    ([(0, 0), (300, 100)], 0),
    ([(0, 0), (100, 300)], 1),
    ([(100, 300), (0, 0)], 1),
    ([(0, 0), (200, 200)], 1),
])
def test_flow_follows_the_wider_spread_and_the_longer_side_on_a_tie(spots, axis):
    squat = box(0, 0, 500, 600)
    assert layout.flow_axis(squat, [db.Point(*p) for p in spots]) == axis


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_contact_on_a_shared_edge_goes_to_the_piece_it_overlaps_most(order):
    lower, upper = box(0, 0, 1000, 500), box(0, 500, 1000, 1000)
    pieces = [[lower, upper][k] for k in order]
    cut = db.Box(400, 405, 570, 575)

    index = layout.holder(pieces, db.Point(485, 500), cut)

    assert pieces[index] == lower


@pytest.mark.parametrize("members", [
    [(170, 100.0, 0, 300), (285, 150.0, 0, 300)],
    [(285, 150.0, 0, 300), (170, 100.0, 0, 300)],
])
def test_pieces_end_to_end_share_the_narrowest_centre_line(members):
    assert layout.shared_line(members) == 100.0


def test_pieces_end_to_end_off_the_narrowest_line_are_refused():
    assert layout.shared_line([(170, 100.0, 0, 200), (285, 350.0, 100, 500)]) == 100.0
    assert layout.shared_line([(170, 100.0, 0, 200), (285, 350.0, 101, 500)]) is None


# gate nets

def test_magic_name_is_the_lowest_point_of_the_leftmost_edge():
    shapes = [box(2095, 105, 2245, 2485), box(2000, 1500, 2600, 1700), box(2000, 200, 2600, 400)]
    assert layout.magic_name(shapes) == "a_400_40#"
    assert layout.magic_name([box(-50, -25, 100, 100)]) == "a_n10_n5#"
    with pytest.raises(LayoutError, match="off Magic's 5 nm grid"):
        layout.magic_name([box(2, 0, 100, 100)])


def test_a_device_with_another_gate_net_is_not_matched(kit, tmp_path):
    cell = ISOBUF
    text = netlist.plain(kit, cell, tmp_path).read_text()
    changed = tmp_path / "changed.spice"
    changed.write_text(text.replace("X1 X SLEEP VGND", "X1 X A VGND"))

    with pytest.raises(LayoutError, match="matches no free output device"):
        layout.match_devices(net(cell), changed)


def test_an_output_device_the_layout_lacks_is_reported(kit, tmp_path):
    cell = ISOBUF
    text = netlist.plain(kit, cell, tmp_path).read_text()
    extra = tmp_path / "extra.spice"
    extra.write_text(text.replace(".ends", "X99 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends"))

    with pytest.raises(LayoutError, match="X99 .* have no drain cluster"):
        layout.match_devices(net(cell), extra)


def test_garbled_device_line_fails(kit, tmp_path):
    text = netlist.plain(kit, ISOBUF, tmp_path).read_text()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace("w=650000u l=150000u", "l=150000u", 1))

    with pytest.raises(LayoutError, match="is not a transistor with w and l"):
        layout.netlist_devices(garbled, ISOBUF)


# missing inputs

def test_cell_missing_from_the_gds_names_cell_and_file():
    with pytest.raises(LayoutError, match=r"cell nokit_cell is not in .*sky130_fd_sc_hd\.gds"):
        layout.read_net("nokit_cell", "X")


def test_pin_with_no_label_fails():
    with pytest.raises(LayoutError, match="has no li1 label Y .*labels: A, SLEEP, X"):
        layout.read_net(ISOBUF, "Y")


def test_tech_lef_without_li1_pitch_fails(kit, tmp_path):
    garbled = tmp_path / "nom.tlef"
    garbled.write_text(kit.techlef.read_text().replace("  PITCH 0.46 0.34 ;\n", "", 1))

    with pytest.raises(LayoutError, match="li1 PITCH is missing"):
        layout.read_tech(garbled)


def test_lef_pin_without_li1_fails(kit, tmp_path):
    text = kit.lef.read_text()
    start = text.index("PIN Q\n", text.index("MACRO sky130_fd_sc_hd__lpflow_inputisolatch_1\n"))
    garbled = tmp_path / "cells.lef"
    garbled.write_text(text[:start] + text[start:].replace("LAYER li1 ;", "LAYER met1 ;", 1))

    with pytest.raises(LayoutError, match="PIN Q of .* has no li1 RECT"):
        layout.pin_rects(garbled, LATCH, "Q")


def test_via_off_the_net_is_refused():
    with pytest.raises(LayoutError, match="off the net's li1"):
        layout.with_pin_access(net(LATCH), (230, 170))


# pin access

@pytest.mark.parametrize("cell", sorted(CLUSTERS))
def test_every_candidate_is_on_the_track_grid_inside_the_pin_and_clear_of_met1(cell, kit):
    net_layout = net(cell)
    pin = db.Region(net_layout.pin_rects)
    pin.merge()
    cell_met1 = db.Layout()
    cell_met1.read(str(kit.gds))
    top = cell_met1.cell(cell)
    met1 = [piece.bbox() for shape in top.shapes(cell_met1.layer(68, 20)).each()
            for piece in shape.polygon.decompose_trapezoids()]

    assert net_layout.candidates
    for point in net_layout.candidates:
        assert (point.x - 230) % 460 == 0 and (point.y - 170) % 340 == 0
        cut = db.Region(db.Box(point.x - 85, point.y - 85, point.x + 85, point.y + 85))
        assert (cut - pin).is_empty()
        landing = db.Box(point.x - 145, point.y - 115, point.x + 145, point.y + 115)
        assert min(gap(landing, rail) for rail in met1) >= 140
    for point in net_layout.off_grid:
        assert point.x % 5 == 0 and point.y % 5 == 0
        assert (point.x, point.y) not in {(p.x, p.y) for p in net_layout.candidates}
        # off the grid too, the cut lies inside the pin and the landing clears the cell's met1
        cut = db.Region(db.Box(point.x - 85, point.y - 85, point.x + 85, point.y + 85))
        assert (cut - pin).is_empty()
        landing = db.Box(point.x - 145, point.y - 115, point.x + 145, point.y + 115)
        assert min(gap(landing, rail) for rail in met1) >= 140


def test_end_tracks_of_a_rectangle_are_candidates_and_one_nm_short_is_not(tech):
    flush = db.Box(145, 85, 315, 595)
    candidates, _ = layout.pin_access([flush], [], tech)
    assert [(p.x, p.y) for p in candidates] == [(230, 170), (230, 510)]

    short, _ = layout.pin_access([db.Box(145, 85, 315, 594)], [], tech)
    assert [(p.x, p.y) for p in short] == [(230, 170)]
    narrow, _ = layout.pin_access([db.Box(145, 85, 314, 595)], [], tech)
    assert narrow == []

    pin = db.Region(flush)
    assert layout.via_fits(db.Point(230, 510), pin, [], tech)
    assert not layout.via_fits(db.Point(231, 510), pin, [], tech)
    assert not layout.via_fits(db.Point(230, 511), pin, [], tech)


def test_landing_at_the_met1_spacing_fits_and_one_nm_closer_does_not(tech):
    pin = db.Region(db.Box(0, 0, 1000, 1000))
    point = db.Point(230, 170)
    assert layout.via_fits(point, pin, [db.Box(-1000, 425, 2000, 900)], tech)
    assert not layout.via_fits(point, pin, [db.Box(-1000, 424, 2000, 900)], tech)


# hand check

def test_latch_output_path_resistance_by_hand():
    # Q is one straight column: 0.285 um wide below y 0.745 and above 1.67, 0.17 um between.
    net_layout = net(LATCH)
    strap = layout.with_pin_access(net_layout, (4830, 1870))
    stack = load_stack()

    squares = (0.745 - 0.58) / 0.285 + (1.67 - 0.745) / 0.17 + (1.87 - 1.67) / 0.285
    landing = stack["met1"].sheet_ohm_per_sq * 0.145 / 0.23
    contacts = stack["licon_ndiff"].resistance_ohm_per_cut + stack["mcon"].resistance_ohm_per_cut
    hand = LI1_SHEET * squares + contacts + landing
    halved = 2 * LI1_SHEET * squares + contacts + landing

    resistance = layout.dc_resistance(strap)["ndiff0"]

    assert resistance == pytest.approx(hand, rel=1e-3)
    assert abs(halved - resistance) > 100 * 1e-3 * hand


# summary

def test_summary_prints_clusters_and_resistance(capsys):
    assert layout.main([LATCH]) == 0
    out = capsys.readouterr().out
    assert "2 drain clusters" in out
    assert "ndiff0" in out and "X6" in out and "ohm" in out


def test_summary_of_an_unknown_cell_fails(capsys):
    assert layout.main(["nokit_cell:X"]) == 1
    assert "nokit_cell is not in" in capsys.readouterr().err


def test_output_pins_agree_with_the_layout_labels(kit):
    assert {cell: netlist.output_pin(kit, cell) for cell in layout.OUTPUTS} == layout.OUTPUTS
