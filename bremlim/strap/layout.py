"""Output strap of a cell, read from the kit GDS with KLayout."""

import functools
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..inputs import netlist
from ..inputs.kit import NUMBER, KitError, find_kit, lef_block
from ..peec.geometry import Node, Port, Strap, bar_on, subdivision_for
from ..peec.solve import LoopSystem
from ..peec.stack import load_stack
from ..errors import BremlimError, one_line

OUTPUTS = {
    "sky130_fd_sc_hd__lpflow_inputiso1p_1": "X",
    "sky130_fd_sc_hd__lpflow_isobufsrc_4": "X",
    "sky130_fd_sc_hd__lpflow_isobufsrc_16": "X",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8": "X",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_16": "Y",
    "sky130_fd_sc_hd__lpflow_inputisolatch_1": "Q",
}

# sky130 GDS layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvtp": (78, 44),
}
LI1_LABEL = (67, 5)
MET1_LABEL = (68, 5)
DBU_UM = 0.001

# Magic names an unlabelled net a_X_Y# in its .mag grid, which is 5 nm for
# the kit layouts (magscale 1 2 over the tech's 10 nm scalefactor).
MAGIC_GRID_DBU = 5

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
SOURCE = db.DeviceClassMOS4Transistor.TERMINAL_S
GATE = db.DeviceClassMOS4Transistor.TERMINAL_G
DRAIN = db.DeviceClassMOS4Transistor.TERMINAL_D

# strap solve
FREQUENCIES = [1e6, 1e9, 1e10]
SUBDIVISION_FREQUENCY = 5e10
DC_FREQUENCY = 1e3
ACROSS = {0: (0.0, 1.0, 0.0), 1: (-1.0, 0.0, 0.0)}
UPRIGHT = (1.0, 0.0, 0.0)


class LayoutError(BremlimError, ValueError):
    pass


@dataclass(frozen=True)
class Tech:
    """Tech LEF figures in database units (nm)."""
    grid: int
    li1_width: int
    li1_pitch: tuple
    li1_offset: tuple
    met1_spacing: int
    cut: db.Box
    landing: db.Box


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    gate: str
    width: float
    length: float

    @property
    def key(self):
        return self.model, self.gate, round(self.width, 4), round(self.length, 4)


@dataclass
class Cluster:
    name: str
    kind: str
    region: db.Polygon
    contacts: list = field(default_factory=list)
    devices: list = field(default_factory=list)


@dataclass
class NetLayout:
    cell: str
    pin: str
    gds: Path
    raw_pieces: list
    pieces: list
    clusters: list
    net_mcon: list
    net_met1: list
    pin_rects: list
    candidates: list
    off_grid: list
    tech: Tech


# kit files

@functools.lru_cache(maxsize=4)
def _layout(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    if not math.isclose(layout.dbu, DBU_UM):
        raise LayoutError(f"{path} has a database unit of {layout.dbu} um, where {DBU_UM} is expected")
    return layout


def _nm(text):
    return round(float(text) / DBU_UM)


def _block(text, start, end, what, path):
    body = lef_block(text, start, end)
    if body is None:
        raise LayoutError(f"{path} has no {what}")
    return body


def _values(text, pattern, what, path):
    match = re.search(pattern, text, re.M)
    if match is None:
        raise LayoutError(f"{path}: {what} is missing")
    return [_nm(value) for value in match.groups()]


def read_tech(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LayoutError(f"cannot read tech LEF {path}: {error}") from None
    li1 = _block(text, r"LAYER li1", r"END li1", "LAYER li1", path)
    met1 = _block(text, r"LAYER met1", r"END met1", "LAYER met1", path)
    via = _block(text, r"VIA L1M1_PR DEFAULT", r"END L1M1_PR", "VIA L1M1_PR", path)
    grid, = _values(text, rf"^\s*MANUFACTURINGGRID\s+({NUMBER})\s*;", "MANUFACTURINGGRID", path)
    width, = _values(li1, rf"^\s*WIDTH\s+({NUMBER})\s*;", "li1 WIDTH", path)
    pitch = _values(li1, rf"^\s*PITCH\s+({NUMBER})\s+({NUMBER})\s*;", "li1 PITCH", path)
    offset = _values(li1, rf"^\s*OFFSET\s+({NUMBER})\s+({NUMBER})\s*;", "li1 OFFSET", path)
    spacing, = _values(met1, rf"^\s*SPACINGTABLE\s+PARALLELRUNLENGTH\s+0\s+WIDTH\s+0\s+({NUMBER})",
                       "met1 SPACINGTABLE", path)
    rects = {}
    for layer, body in re.findall(r"LAYER\s+(\w+)\s*;\s*((?:RECT[^;]*;\s*)+)", via):
        rects[layer] = [[_nm(value) for value in rect.split()] for rect in re.findall(r"RECT([^;]*);", body)]
    for layer in ("mcon", "met1"):
        if len(rects.get(layer, [])) != 1 or len(rects[layer][0]) != 4:
            raise LayoutError(f"{path}: VIA L1M1_PR needs one {layer} RECT")
    if min(pitch + [grid, width, spacing]) <= 0:
        raise LayoutError(f"{path}: li1 pitch, width, grid and met1 spacing must be positive")
    return Tech(grid, width, tuple(pitch), tuple(offset), spacing, db.Box(*rects["mcon"][0]),
                db.Box(*rects["met1"][0]))


def pin_rects(lef_path, cell, pin):
    """The pin's li1 rectangles from the cell LEF."""
    try:
        text = Path(lef_path).read_text()
    except OSError as error:
        raise LayoutError(f"cannot read cell LEF {lef_path}: {error}") from None
    macro = _block(text, rf"MACRO\s+{re.escape(cell)}", rf"END\s+{re.escape(cell)}", f"MACRO {cell}", lef_path)
    body = _block(macro, rf"PIN\s+{re.escape(pin)}", rf"END\s+{re.escape(pin)}", f"PIN {pin} in {cell}", lef_path)
    rects, layer = [], None
    for line in body.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "li1":
            try:
                rects.append(db.Box(*(_nm(value) for value in words[1:5])))
            except (TypeError, ValueError):
                raise LayoutError(f"{lef_path}: PIN {pin} of {cell} has a garbled RECT: {line.strip()}") from None
    if not rects:
        raise LayoutError(f"{lef_path}: PIN {pin} of {cell} has no li1 RECT")
    return rects


# netlist devices

def netlist_devices(path, cell):
    """The transistors of the cell's subcircuit in a SPICE file."""
    try:
        block, _ = netlist.subcircuit(netlist.text_with_includes(path), cell)
        return netlist.transistors(block)
    except (OSError, netlist.NetlistError) as error:
        raise LayoutError(f"{path}: {error}") from None


def match_devices(net_layout, spice_path):
    """Netlist device names of each drain cluster, matched by type, gate net, W and L.

    Devices that share all four are interchangeable, so they are dealt out in
    netlist order.
    """
    pool = {}
    for device in netlist_devices(spice_path, net_layout.cell):
        if net_layout.pin in (netlist.net_of(device.drain), netlist.net_of(device.source)):
            gate = netlist.net_of(device.gate)
            pool.setdefault(Device(device.name, device.model, gate, device.width, device.length).key,
                            []).append(device.name)
    matched = {}
    for cluster in net_layout.clusters:
        matched[cluster.name] = []
        for device in cluster.devices:
            names = pool.get(device.key)
            if not names:
                model, gate, width, length = device.key
                raise LayoutError(f"{net_layout.cell}: device {device.name} on {cluster.name} ({model}, gate {gate}, "
                                  f"W {width:g}, L {length:g}) matches no free output device of {spice_path}")
            matched[cluster.name].append(names.pop(0))
    left = sorted(name for names in pool.values() for name in names)
    if left:
        raise LayoutError(f"{net_layout.cell}: output devices {', '.join(left)} of {spice_path} "
                          f"have no drain cluster in the layout")
    return matched


# extraction

def magic_name(polygons):
    """Magic's name for an unlabelled net: the lowest point of its leftmost edge on its lowest plane."""
    points = [point for polygon in polygons for point in polygon.each_point_hull()]
    if not points:
        raise LayoutError("a net with no shapes has no Magic name")
    left = min(point.x for point in points)
    bottom = min(point.y for point in points if point.x == left)
    if left % MAGIC_GRID_DBU or bottom % MAGIC_GRID_DBU:
        raise LayoutError(f"net corner ({left}, {bottom}) nm is off Magic's {MAGIC_GRID_DBU} nm grid")

    def number(value):
        value //= MAGIC_GRID_DBU
        return f"n{-value}" if value < 0 else str(value)

    return f"a_{number(left)}_{number(bottom)}#"


class _Extraction:
    """Nets and MOS devices of one flat cell, derived as in the kit's KLayout LVS deck."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        layer = {name: self.l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
        self.layer = layer
        li1_labels = self.l2n.make_text_layer(layout.layer(*LI1_LABEL), "li1_label")
        met1_labels = self.l2n.make_text_layer(layout.layer(*MET1_LABEL), "met1_label")
        substrate = self.l2n.make_layer("substrate")

        # devices
        diff, poly, nwell = layer["diff"], layer["poly"], layer["nwell"]
        gate = diff & poly
        ngate = (gate & layer["nsdm"]) - nwell - layer["hvtp"]
        pgate = gate & layer["psdm"] & nwell
        self.nsd = (diff & layer["nsdm"]) - poly - nwell
        self.psd = (diff & layer["psdm"] & nwell) - poly
        ntap = layer["tap"] & layer["nsdm"] & nwell
        ptap = (layer["tap"] & layer["psdm"]) - nwell
        for region, name in ((ngate, "ngate"), (pgate, "pgate"), (self.nsd, "nsd"), (self.psd, "psd"),
                             (ntap, "ntap"), (ptap, "ptap")):
            self.l2n.register(region, name)
        self.l2n.extract_devices(db.DeviceExtractorMOS4Transistor(PFET_HVT),
                                 {"SD": self.psd, "G": pgate & layer["hvtp"], "P": poly, "W": nwell})
        self.l2n.extract_devices(db.DeviceExtractorMOS4Transistor(PFET),
                                 {"SD": self.psd, "G": pgate - layer["hvtp"], "P": poly, "W": nwell})
        self.l2n.extract_devices(db.DeviceExtractorMOS4Transistor(NFET),
                                 {"SD": self.nsd, "G": ngate, "P": poly, "W": substrate})

        # connectivity
        for region in (nwell, poly, self.nsd, self.psd, ntap, ptap, substrate, layer["licon"], layer["li1"],
                       layer["mcon"], layer["met1"]):
            self.l2n.connect(region)
        self.l2n.connect(nwell, ntap)
        self.l2n.connect(substrate, ptap)
        for region in (poly, self.nsd, self.psd, ntap, ptap):
            self.l2n.connect(region, layer["licon"])
        self.l2n.connect(layer["licon"], layer["li1"])
        self.l2n.connect(layer["li1"], layer["mcon"])
        self.l2n.connect(layer["mcon"], layer["met1"])
        self.l2n.connect(layer["li1"], li1_labels)
        self.l2n.connect(layer["met1"], met1_labels)
        self.l2n.connect_global(substrate, "substrate")
        self.l2n.extract_netlist()

    def polygons(self, net, region):
        # KLayout hands out polygons that live in their region, so both are kept
        # alive here and only copies leave.
        shapes = self.l2n.shapes_of_net(net, region, True)
        merged = db.Region([polygon.dup() for polygon in shapes.each()])
        merged.merge()
        return [polygon.dup() for polygon in merged.each()]

    def net_name(self, net):
        if net.name:
            return net.name
        active = [polygon for region in (self.layer["poly"], self.nsd, self.psd, self.layer["tap"])
                  for polygon in self.polygons(net, region)]
        if not active:
            raise LayoutError(f"net {net.expanded_name()} has no poly or diffusion to name it by")
        return magic_name(active)

    def terminals_on(self, net):
        """(device, its diffusion shapes) for each source or drain on the net."""
        found = []
        for terminal in net.each_terminal():
            if terminal.terminal_id() not in (SOURCE, DRAIN):
                continue
            device = terminal.device()
            if device.net_for_terminal(SOURCE).cluster_id == device.net_for_terminal(DRAIN).cluster_id:
                raise LayoutError(f"device {device.expanded_name()} has both source and drain on {net.name}")
            shapes = self.l2n.shapes_of_terminal(terminal)
            found.append((device, [polygon.dup() for region in shapes.values() for polygon in region.each()]))
        return found


def _label_net(extraction, layout, cell, pin, gds):
    texts = [shape.text for shape in cell.shapes(layout.layer(*LI1_LABEL)).each(db.Shapes.STexts)]
    points = [db.Point(text.x, text.y) for text in texts if text.string == pin]
    if not points:
        names = ", ".join(sorted({text.string for text in texts})) or "none"
        raise LayoutError(f"{cell.name} in {gds} has no li1 label {pin} (its li1 labels: {names})")
    nets = [extraction.l2n.probe_net(extraction.layer["li1"], point) for point in points]
    if any(net is None for net in nets):
        raise LayoutError(f"{cell.name}: a label {pin} does not sit on li1")
    if len({net.cluster_id for net in nets}) != 1:
        raise LayoutError(f"{cell.name}: the li1 labels {pin} sit on different nets")
    return nets[0]


def _clusters(extraction, net, cell):
    """Drain regions of the net with their licons and extracted devices."""
    licons = extraction.polygons(net, extraction.layer["licon"])
    clusters = []
    for kind, region in (("ndiff", extraction.nsd), ("pdiff", extraction.psd)):
        drains = sorted(extraction.polygons(net, region), key=lambda polygon: (polygon.bbox().left,
                                                                                 polygon.bbox().bottom))
        for drain in drains:
            cuts = sorted((licon.bbox() for licon in licons if drain.touches(licon)),
                          key=lambda box: (box.left, box.bottom))
            if cuts:
                count = sum(cluster.kind == kind for cluster in clusters)
                clusters.append(Cluster(f"{kind}{count}", kind, drain, cuts))

    for device, shapes in extraction.terminals_on(net):
        owners = [cluster for cluster in clusters if any(cluster.region.touches(shape) for shape in shapes)]
        if len(owners) != 1:
            raise LayoutError(f"{cell}: device {device.expanded_name()} touches {len(owners)} drain clusters")
        gate = netlist.net_of(extraction.net_name(device.net_for_terminal(GATE)))
        owners[0].devices.append(Device(device.expanded_name(), device.device_class().name, gate,
                                        device.parameter("W"), device.parameter("L")))
    return clusters


def read_net(cell, pin, kit=None):
    kit = kit or find_kit()
    try:
        gds, lef, techlef = kit.gds, kit.lef, kit.techlef
    except KitError as error:
        raise LayoutError(str(error)) from None
    layout = _layout(gds)
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"cell {cell} is not in {gds}")
    tech = read_tech(techlef)
    extraction = _Extraction(layout, top)
    net = _label_net(extraction, layout, top, pin, gds)

    li1 = extraction.polygons(net, extraction.layer["li1"])
    raw = decompose(li1)
    pieces = merge_narrow(raw, tech.li1_width)
    clusters = _clusters(extraction, net, cell)
    if not clusters:
        raise LayoutError(f"{cell}: net {pin} has no licon on diffusion")

    rects = pin_rects(lef, cell, pin)
    met1 = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["met1"])))
    rails = [piece.bbox() for polygon in met1.each() for piece in polygon.decompose_trapezoids()]
    candidates, off_grid = pin_access(rects, rails, tech)
    return NetLayout(cell, pin, Path(gds), raw, pieces, clusters,
                     extraction.polygons(net, extraction.layer["mcon"]),
                     extraction.polygons(net, extraction.layer["met1"]), rects, candidates, off_grid, tech)


# pieces

def decompose(polygons, mode=db.Polygon.TD_htrapezoids):
    return [piece.dup() for polygon in polygons for piece in polygon.decompose_trapezoids(mode)]


def long_axis(polygon):
    box = polygon.bbox()
    return 0 if box.width() >= box.height() else 1


def cross_section(polygon, axis):
    """Narrowest width of a piece across a flow along x (axis 0) or y (axis 1)."""
    box = polygon.bbox()
    if polygon.is_box():
        return box.height() if axis == 0 else box.width()
    steps = sorted({point.x if axis == 0 else point.y for point in polygon.each_point_hull()})
    region = db.Region(polygon)
    widths = []
    for low, high in zip(steps, steps[1:]):
        slab = db.Box(low, box.bottom, high, box.top) if axis == 0 else db.Box(box.left, low, box.right, high)
        widths.append((region & db.Region(slab)).area() / (high - low))
    return min(widths)


def piece_width(polygon):
    return cross_section(polygon, long_axis(polygon))


def shared_edge(first, second):
    return (db.Edges(first) & db.Edges(second)).length()


def merge_step(pieces, min_width):
    """(narrow piece, neighbour to take it), or None when every piece is wide enough.

    The narrowest piece goes first, to the neighbour it shares the longest
    edge with. Ties go to the piece listed first.
    """
    narrow = [(piece_width(piece), index) for index, piece in enumerate(pieces)]
    narrow = [item for item in narrow if item[0] < min_width]
    if not narrow:
        return None
    width, index = min(narrow)
    shared = [(shared_edge(pieces[index], other), -other_index) for other_index, other in enumerate(pieces)
              if other_index != index]
    length, other_index = max(shared, default=(0, 0))
    if not length:
        box = pieces[index].bbox()
        raise LayoutError(f"li1 piece {box.width() * DBU_UM:g} by {box.height() * DBU_UM:g} um at "
                          f"({box.left * DBU_UM:g}, {box.bottom * DBU_UM:g}) is {width * DBU_UM:g} um wide, "
                          f"under the {min_width * DBU_UM:g} um minimum, with no neighbour to merge into")
    return index, -other_index


def merge_narrow(pieces, min_width):
    pieces = list(pieces)
    while (step := merge_step(pieces, min_width)) is not None:
        index, other = step
        merged = db.Region([pieces[index], pieces[other]])
        merged.merge()
        pieces[other] = next(iter(merged.each())).dup()
        del pieces[index]
    return pieces


def flow_axis(polygon, spots):
    """Along x (0) or y (1), whichever way the points spread further; the longer side on a tie."""
    xs, ys = [point.x for point in spots], [point.y for point in spots]
    spread_x = max(xs) - min(xs) if xs else 0
    spread_y = max(ys) - min(ys) if ys else 0
    if spread_x != spread_y:
        return 0 if spread_x > spread_y else 1
    return long_axis(polygon)


def holder(polygons, point, box=None):
    """Index of the piece holding a point; where several do, the one overlapping box most."""
    holders = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
    if len(holders) > 1 and box is not None:
        overlap = [(db.Region(polygons[index]) & db.Region(box)).area() for index in holders]
        holders = [holders[overlap.index(max(overlap))]]
    return holders[0] if holders else None


def shared_line(members):
    """Centre line of pieces joined end to end: the narrowest one's, which must cross them all.

    members holds (width, line, low, high) for each piece, low and high
    bounding it across the flow.
    """
    width, line, _, _ = min(members, key=lambda member: member[0])
    if not all(low <= line <= high for _, _, low, high in members):
        return None
    return line


# pin access

def _distance(first, second):
    dx = max(0, first.left - second.right, second.left - first.right)
    dy = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(dx, dy)


def via_fits(point, pin, rails, tech):
    """The via's cut inside the pin and its met1 landing clear of the cell's own met1."""
    if not (db.Region(tech.cut.moved(point.x, point.y)) - pin).is_empty():
        return False
    landing = tech.landing.moved(point.x, point.y)
    return all(_distance(landing, rail) >= tech.met1_spacing for rail in rails)


def rect_spots(rect, tech):
    """Centre of the cut's room in a pin rectangle and the two ends of its long side, on the
    manufacturing grid; none where the cut does not fit."""
    left, right = rect.left - tech.cut.left, rect.right - tech.cut.right
    bottom, top = rect.bottom - tech.cut.bottom, rect.top - tech.cut.top
    if left > right or bottom > top:
        return []
    middle = db.Point(left + (right - left) // 2 // tech.grid * tech.grid,
                      bottom + (top - bottom) // 2 // tech.grid * tech.grid)
    if rect.width() >= rect.height():
        return [middle, db.Point(left, middle.y), db.Point(right, middle.y)]
    return [middle, db.Point(middle.x, bottom), db.Point(middle.x, top)]


def rect_centres(net_layout):
    """The legal via positions that are rectangle centres, as (x, y) in nm."""
    legal = {(point.x, point.y) for point in net_layout.candidates + net_layout.off_grid}
    centres = [(spots[0].x, spots[0].y) for spots in (rect_spots(rect, net_layout.tech)
                                                      for rect in net_layout.pin_rects) if spots]
    return [centre for centre in dict.fromkeys(centres) if centre in legal]


def pin_access(rects, rails, tech):
    """Legal via centres on the li1 track grid, and legal ones off it.

    Off the grid, each rectangle that can hold the cut offers its centre and
    the two ends of its long side, on the manufacturing grid.
    """
    pin = db.Region(rects)
    pin.merge()
    box = pin.bbox()
    (pitch_x, pitch_y), (offset_x, offset_y) = tech.li1_pitch, tech.li1_offset
    columns = range((box.left - offset_x) // pitch_x, (box.right - offset_x) // pitch_x + 1)
    rows = range((box.bottom - offset_y) // pitch_y, (box.top - offset_y) // pitch_y + 1)
    grid = [db.Point(offset_x + i * pitch_x, offset_y + j * pitch_y) for i in columns for j in rows]
    candidates = sorted((point for point in grid if via_fits(point, pin, rails, tech)),
                        key=lambda point: (point.x, point.y))

    seen = {(point.x, point.y) for point in candidates}
    off_grid = []
    for rect in rects:
        for point in rect_spots(rect, tech):
            if (point.x, point.y) not in seen and via_fits(point, pin, rails, tech):
                seen.add((point.x, point.y))
                off_grid.append(point)
    return candidates, off_grid


# strap

@dataclass
class _Piece:
    polygon: db.Polygon
    axis: int = 0
    line: float = 0.0
    width: float = 0.0
    points: set = field(default_factory=set)

    def along(self):
        box = self.polygon.bbox()
        return (box.left, box.right) if self.axis == 0 else (box.bottom, box.top)

    def across(self):
        box = self.polygon.bbox()
        return (box.bottom, box.top) if self.axis == 0 else (box.left, box.right)

    def at(self, along):
        return (along, self.line) if self.axis == 0 else (self.line, along)

    def split(self, point):
        self.points.add((point.x, point.y)[self.axis])


def _junctions(pieces, where):
    """(i, j, direction of the shared edge, its box) for each pair of touching pieces."""
    found = []
    for i, first in enumerate(pieces):
        for j in range(i + 1, len(pieces)):
            edges = db.Edges(first.polygon) & db.Edges(pieces[j].polygon)
            if not edges.length():
                continue
            box = edges.bbox()
            if box.width() and box.height():
                raise LayoutError(f"{where}: li1 pieces {i} and {j} share a bent or sloped edge at {box}")
            found.append((i, j, 0 if box.height() == 0 else 1, box))
    return found


def _network(net_layout, extra):
    """Pieces with their flow direction, centre line and split points; contacts and extra points by piece."""
    where = net_layout.cell
    pieces = [_Piece(polygon) for polygon in net_layout.pieces]
    polygons = net_layout.pieces
    junctions = _junctions(pieces, where)

    contacts = []
    for cluster in net_layout.clusters:
        for number, cut in enumerate(cluster.contacts):
            index = holder(polygons, cut.center(), cut)
            if index is None:
                raise LayoutError(f"{where}: licon at {cut} is off the net's li1")
            contacts.append((cluster, number, index, cut))
    extras = []
    for point in extra:
        index = holder(polygons, point)
        if index is None:
            raise LayoutError(f"{where}: ({point.x * DBU_UM:g}, {point.y * DBU_UM:g}) um is off the net's li1")
        extras.append((index, point))

    # A piece runs the way its junctions and contacts spread, because on a
    # squat piece the longer side can lie across the current.
    spots = [[] for _ in pieces]
    for i, j, _, box in junctions:
        spots[i].append(box.center())
        spots[j].append(box.center())
    for _, _, index, cut in contacts:
        spots[index].append(cut.center())
    for piece, points in zip(pieces, spots):
        piece.axis = flow_axis(piece.polygon, points)
        piece.width = cross_section(piece.polygon, piece.axis)
        piece.line = sum(piece.across()) / 2
    for i, j, edge_axis, box in junctions:
        if pieces[i].axis == pieces[j].axis == edge_axis:
            raise LayoutError(f"{where}: li1 pieces {i} and {j} lie side by side along {box}")

    # Pieces joined end to end take one centre line, so that the joint stays straight.
    chain = list(range(len(pieces)))

    def root(index):
        while chain[index] != index:
            index = chain[index]
        return index

    for i, j, _, _ in junctions:
        if pieces[i].axis == pieces[j].axis:
            chain[root(i)] = root(j)
    chains = {}
    for index in range(len(pieces)):
        chains.setdefault(root(index), []).append(index)
    for members in chains.values():
        line = shared_line([(pieces[index].width, pieces[index].line, *pieces[index].across())
                            for index in members])
        if line is None:
            raise LayoutError(f"{where}: li1 pieces {members} meet end to end off each other's centre line")
        for index in members:
            pieces[index].line = line

    # split points
    for i, j, _, box in junctions:
        first, second = pieces[i], pieces[j]
        if first.axis == second.axis:
            joint = box.left if first.axis == 0 else box.bottom
            first.points.add(joint)
            second.points.add(joint)
            continue
        x, y = first.at(second.line) if first.axis == 0 else second.at(first.line)
        crossing = db.Point(round(x), round(y))
        if not (first.polygon.inside(crossing) or second.polygon.inside(crossing)):
            raise LayoutError(f"{where}: li1 pieces {i} and {j} meet off their centre lines")
        first.points.add((x, y)[first.axis])
        second.points.add((x, y)[second.axis])
    for _, _, index, cut in contacts:
        pieces[index].split(cut.center())
    for index, point in extras:
        pieces[index].split(point)
    for piece in pieces:
        low, high = piece.along()
        if not piece.points or min(piece.points) > low:
            piece.points.add(low)
        if max(piece.points) < high:
            piece.points.add(high)
    return pieces, contacts, extras


class _Builder:
    def __init__(self, stack):
        self.stack = stack
        self.nodes, self.bars, self.names = {}, [], {}

    def node(self, x, y, layer, name=None):
        """A node at x, y (nm), at mid-height of a routing layer or the bottom of a cut."""
        spec = self.stack[layer]
        z = spec.centre_um if spec.kind == "routing" else spec.bottom_um
        key = (round(x * 2), round(y * 2), layer)
        if name is None:
            if key in self.names:
                return self.names[key]
            name = f"{layer}_{len(self.nodes)}"
            self.names[key] = name
        self.nodes[name] = Node(name, round(x * DBU_UM, 6), round(y * DBU_UM, 6), round(z, 6))
        return name

    def bar(self, name, start, end, layer, width_dir, width=None):
        self.bars.append(bar_on(self.stack, name, self.nodes[start], self.nodes[end], layer, width, width_dir))


def with_pin_access(net_layout, position, stack=None):
    """The strap with the L1M1_PR via at position (nm), one port per drain cluster."""
    stack = stack or load_stack()
    if net_layout.net_mcon or net_layout.net_met1:
        raise LayoutError(f"{net_layout.cell} {net_layout.pin} reaches mcon or met1, and only li1 straps are built")
    if not isinstance(position, db.Point):
        position = db.Point(*position)
    pieces, contacts, extras = _network(net_layout, [position])
    build = _Builder(stack)

    # li1
    for index, piece in enumerate(pieces):
        stops = sorted(piece.points)
        for number, (low, high) in enumerate(zip(stops, stops[1:])):
            start = build.node(*piece.at(low), "li1")
            end = build.node(*piece.at(high), "li1")
            build.bar(f"li1_{index}_{number}", start, end, "li1", ACROSS[piece.axis], piece.width * DBU_UM)

    # drain contacts
    terminals, landed = {}, {}
    for cluster, number, index, cut in contacts:
        piece = pieces[index]
        x, y = piece.at((cut.center().x, cut.center().y)[piece.axis])
        layer = f"licon_{cluster.kind}"
        top = build.node(x, y, "li1")
        if top in landed:
            raise LayoutError(f"{net_layout.cell}: licons {landed[top]} and {cut} land on one point of a centre line")
        landed[top] = cut
        bottom = build.node(x, y, layer, f"{cluster.name}_{number}")
        build.bar(f"licon_{cluster.name}_{number}", top, bottom, layer, UPRIGHT)
        terminals.setdefault(cluster.name, []).append(bottom)
    equiv = [terminals[cluster.name] for cluster in net_layout.clusters if len(terminals[cluster.name]) > 1]

    # Pin access: the mcon straight up from the centre line, and the landing
    # along its longer side with the pin node at its far end.
    index, point = extras[0]
    x, y = pieces[index].at((point.x, point.y)[pieces[index].axis])
    via_li1 = build.node(x, y, "li1")
    via_met1 = build.node(x, y, "met1", "via_met1")
    build.bar("mcon_via", via_li1, via_met1, "mcon", UPRIGHT)
    landing = net_layout.tech.landing
    axis = long_axis(db.Polygon(landing))
    half = (landing.width() if axis == 0 else landing.height()) / 2
    width = (landing.height() if axis == 0 else landing.width()) * DBU_UM
    near = build.node(*((x - half, y) if axis == 0 else (x, y - half)), "met1", "landing")
    pin = build.node(*((x + half, y) if axis == 0 else (x, y + half)), "met1", "pin")
    build.bar("met1_landing", near, via_met1, "met1", ACROSS[axis], width)
    build.bar("met1_pin", via_met1, pin, "met1", ACROSS[axis], width)

    ports = [Port(cluster.name, terminals[cluster.name][0], pin) for cluster in net_layout.clusters]
    return Strap(f"{net_layout.cell}.{net_layout.pin}.{position.x}_{position.y}", list(build.nodes.values()),
                 build.bars, ports, subdivision_for(build.bars, SUBDIVISION_FREQUENCY), list(FREQUENCIES), equiv)


def dc_resistance(strap):
    """Resistance from each port to the pin with the other ports open."""
    impedance = LoopSystem(strap).port_impedance(DC_FREQUENCY)
    return {port.name: float(impedance[k, k].real) for k, port in enumerate(strap.ports)}


# summary

def summary(cell, pin=None, kit=None, folder=Path("build/netlists/plain")):
    started = time.perf_counter()
    kit = kit or find_kit()
    pin = pin or OUTPUTS.get(cell)
    if pin is None:
        raise LayoutError(f"no output pin is known for {cell}, so give it as {cell}:PIN")
    net_layout = read_net(cell, pin, kit)
    matched = match_devices(net_layout, netlist.plain(kit, cell, folder))
    resistance = {}
    head = (f"{cell} {pin}: {len(net_layout.pieces)} pieces, {len(net_layout.clusters)} drain clusters, "
            f"{len(net_layout.candidates)} via candidates on the track grid, {len(net_layout.off_grid)} off it")
    lines = [head]
    if net_layout.candidates:
        first = net_layout.candidates[0]
        strap = with_pin_access(net_layout, first)
        resistance = dc_resistance(strap)
        li1 = [bar.width for bar in strap.bars if bar.layer == "li1"]
        lines.append(f"  {len(strap.bars)} bars ({len(li1)} li1, narrowest {min(li1):.3f} um), "
                     f"DC resistance to the via at ({first.x * DBU_UM:g}, {first.y * DBU_UM:g}) um")
    for cluster in net_layout.clusters:
        ohms = f"{resistance[cluster.name]:7.1f} ohm" if cluster.name in resistance else ""
        lines.append(f"  {cluster.name:8} {len(cluster.contacts)} cuts {ohms}  {' '.join(matched[cluster.name])}")
    lines.append(f"  {time.perf_counter() - started:.2f} s")
    return "\n".join(lines)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if not arguments:
        print("usage: python -m bremlim.strap.layout CELL[:PIN] ...", file=sys.stderr)
        return 2
    for argument in arguments:
        cell, _, pin = argument.partition(":")
        try:
            print(summary(cell, pin or None))
        except BremlimError as error:
            print(f"error: {one_line(error)}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
