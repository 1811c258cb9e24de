"""Benches that signoff runs as [[bench]] commands and holds to [[spec]] rows."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .inputs import netlist
from .sim import records, spice
from .timing import arcs
from .sim.table import interpolate
from .errors import BremlimError, one_line

PERIODS = 10
# The strap bench measures four periods after the first, since the current is periodic by then and a
# run of the longest strap at ten periods took minutes a point.
STRAP_PERIODS = 4
RELATIVE = 0.05
ABSOLUTE = 5e-6
MEASURE = re.compile(r"^\s*(charge_abs|charge_squared|current_peak)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
BAR_MEASURE = re.compile(r"^\s*(abs|sq)_(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
STRAP_BOUND_PCT = 5.0


class BenchError(BremlimError, RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; this bench runs under signoff")
    return value


def bench_points(arc):
    """Two points per arc: the fastest slew at the largest load, and the slowest slew at a middle load."""
    slews, loads = arc["slews_s"], arc["loads_f"]
    wanted = [(slews[0], loads[-1]), (slews[-1], loads[len(loads) // 2])]
    points = {(point["slew_s"], point["load_f"]): point for point in arc["points"]}
    return [points[key] for key in wanted]


def expected(point, rate):
    rise, fall = point["rise"], point["fall"]
    return {
        "average": rate * (rise["charge"] + fall["charge"]) / 2,
        "rms": math.sqrt(rate * (rise["squared_charge"] + fall["squared_charge"]) / 2),
        "peak": max(rise["peak"], fall["peak"]),
    }


def error_ratio(ours, direct):
    return abs(ours - direct) / max(RELATIVE * abs(direct), ABSOLUTE)


def step(point):
    transition = min(point["rise"]["transition"], point["fall"]["transition"])
    return min(max(transition / 20, 1e-12), 5e-11)


def run_deck(folder, name, text):
    """Write a deck into folder, run it with its log beside it, and return the deck and ngspice's output."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.txt").write_text(log)
    spice.check_run(deck, result.returncode, log)
    return deck, result.stdout


def run_point(cell, arc, point, header, netlist_path, folder, vdd, supplies):
    ramp = point["ramp_s"]
    window = max(point["rise"]["window"][1], point["fall"]["window"][1])
    half = 1.5 * window + ramp
    rate = 1.0 / half
    start = half
    stop = start + PERIODS * 2 * half
    # The run goes on past the measured periods: a transient that ends on the next input edge's
    # breakpoint can abort on its last step.
    output = arc["output"]
    text = spice.render(
        "direct.sp", cell=cell, related=arc["related_pin"], output=output, slew=f"{point['slew_s']:.6g}",
        load=f"{point['load_f']:.12e}", rate=f"{rate:.6g}", header=header, netlist=netlist_path,
        supplies=arcs.source_lines(supplies), half=f"{half:.6g}", related_node=arc["related_pin"].lower(),
        vdd=f"{vdd:g}", delay=f"{start:.12e}", ramp=f"{ramp:.12e}", width=f"{half - ramp:.12e}",
        period=f"{2 * half:.12e}", side=arcs.side_lines(arc["side"], vdd),
        ports=arcs.port_nodes(netlist.ports(netlist_path, cell), output),
        output_node=output.lower(), step=f"{step(point):.12e}",
        start=f"{start:.12e}", stop=f"{stop:.12e}", end=f"{stop + half / 2:.12e}")
    name = f"{arc['related_pin']}_{point['slew_s']:.3e}_{point['load_f']:.3e}"
    deck, output = run_deck(folder, f"direct_{name}", text)
    values = dict((key, float(value)) for key, value in MEASURE.findall(output))
    missing = {"charge_abs", "charge_squared", "current_peak"} - set(values)
    if missing:
        raise BenchError(f"{deck}: no measurement {', '.join(sorted(missing))}")
    duration = stop - start
    direct = {
        "average": values["charge_abs"] / duration,
        "rms": math.sqrt(values["charge_squared"] / duration),
        "peak": values["current_peak"],
    }
    ours = expected(point, rate)
    return rate, ours, direct


def strap_netlist(record, cell, folder):
    """The strap netlist rewritten afresh from signoff's netlist, which must be the one the record was made on.

    A record without a strap was made on signoff's netlist itself.
    """
    from .inputs import kit
    from .strap import layout, strap as strap_netlist

    netlist_path = environment("SIGNOFF_NETLIST")
    if "strap" not in record:
        return netlist_path
    outputs = {arc["output"] for arc in record["arcs"].values()}
    if len(outputs) != 1:
        raise BenchError(f"the record's arcs drive {len(outputs)} outputs, not one")
    made = Path(record["strap"]["netlist"])
    if not made.is_file():
        raise BenchError(f"strap netlist {made} of the record is missing")
    position = tuple(round(value * 1000) for value in record["strap"]["position_um"])
    try:
        built = strap_netlist.build(kit.find_kit(), cell, outputs.pop(), netlist_path, folder / "strap",
                                   position=position, reason="as in the record")
    except (kit.KitError, layout.LayoutError, strap_netlist.StrapError) as error:
        raise BenchError(f"the strap of {cell} cannot be built from {netlist_path}: {error}") from None
    if netlist.body(built["path"]) != netlist.body(made):
        raise BenchError(f"the strap netlist rewritten from {netlist_path} differs from {made}, "
                         "on which the record was made")
    return str(Path(built["path"]).resolve())


def direct(record_path, cell):
    header = environment("SIGNOFF_HEADER")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    record = records.read(record_path)
    netlist_path = strap_netlist(record, cell, folder)
    supplies = record["supplies"]
    worst, played = 0.0, 0
    for arc in record["arcs"].values():
        if arc["timing_type"] != "combinational":
            print(f"# {arc['related_pin']}->{arc['output']} ({arc['timing_type']}) is not played back: the bench "
                  f"toggles one input with the others held")
            continue
        played += 1
        for point in bench_points(arc):
            rate, ours, measured = run_point(cell, arc, point, header, netlist_path, folder, vdd, supplies)
            for figure in ("average", "rms", "peak"):
                ratio = error_ratio(ours[figure], measured[figure])
                worst = max(worst, ratio)
                print(f"# {arc['related_pin']}->{arc['output']} slew {point['slew_s']:.4g} s load "
                      f"{point['load_f']:.4g} F at {rate:.4g} toggles/s: {figure} ours {ours[figure]:.5g} A, "
                      f"direct {measured[figure]:.5g} A, ratio {ratio:.3f}")
    if not played:
        raise BenchError(f"{record_path} holds no arc that the bench can play back")
    print(f"worst_ratio = {worst:.6f}")
    return 0


# strap bench

def table_rate(library, cell, output, related):
    """The written em_max_toggle_rate of an arc as (slews s, loads F, rates toggles/s)."""
    from liberty.parser import parse_liberty

    from .inputs import kit

    try:
        header = kit.read_header(library)
        parsed = parse_liberty(Path(library).read_text())
    except (kit.KitError, OSError) as error:
        raise BenchError(f"{library}: {error}") from None
    time_unit, capacitance_unit = header["time_unit"], header["capacitive_load_unit"]
    try:
        group = next(group for group in parsed.get_groups("cell") if group.args[0] == cell)
        pin = next(group for group in group.get_groups("pin") if group.args[0] == output)
        em_group = next(group for group in pin.get_groups("electromigration") if group["related_pin"] == related)
        table = em_group.get_group("em_max_toggle_rate")
        slews = [float(value) * time_unit for value in table.get_array("index_1")[0]]
        loads = [float(value) * capacitance_unit for value in table.get_array("index_2")[0]]
        rates = [[float(value) / time_unit for value in row] for row in table.get_array("values")]
    except (StopIteration, KeyError, AttributeError, ValueError) as error:
        raise BenchError(f"{library}: no em_max_toggle_rate of {cell} {related} to {output} ({error})") from None
    return slews, loads, rates


def strap_points(slews, loads, points):
    """The bench's fixed points of an arc: on the grid, off it in both axes, in the last interval, and the
    least load at the slowest slew whose switching limit is below its EM rate."""
    def between(values, k):
        return math.sqrt(values[k] * values[k + 1])

    chosen = [("on the grid", slews[1], loads[-3]),
              ("off the grid", between(slews, len(slews) // 2 - 1), between(loads, len(loads) - 5)),
              ("last interval", between(slews, len(slews) - 2), between(loads, len(loads) - 2))]
    by_point = {(point["slew_s"], point["load_f"]): point for point in points}
    for load in loads:
        point = by_point[(slews[-1], load)]
        if point["switching_limit"] < point["em_rate"]:
            chosen.append(("switching limit", slews[-1], load))
            break
    else:
        raise BenchError("no grid point at the slowest slew has its switching limit below its EM rate")
    return chosen


def bar_limits(bars, limits):
    """Average and RMS limit of each bar in A (routing bars by width, cuts per cut); None where not given."""
    found = {}
    for name, bar in bars.items():
        allowed = limits.layer(bar["layer"]).allowed(bar["width_um"])
        found[name] = (allowed.average, allowed.rms)
    return found


def worst_share(measured, allowed, figures=("average", "rms")):
    """Largest ratio of a bar's average or RMS current to its limit, with the bar and the figure."""
    worst = (-1.0, None, None)
    for name, (average, rms) in measured.items():
        average_limit, rms_limit = allowed[name]
        for figure, value, limit in (("average", average, average_limit), ("rms", rms, rms_limit)):
            if limit is None or figure not in figures:
                continue
            if value / limit > worst[0]:
                worst = (value / limit, name, figure)
    if worst[1] is None:
        raise BenchError("no bar has a limit to compare with")
    return worst


def neighbours(slews, loads, slew, load):
    """The grid points around a point: itself on the grid, two on a grid line, four inside a cell."""
    def around(axis, value):
        for k, entry in enumerate(axis):
            if math.isclose(entry, value, rel_tol=1e-9):
                return [entry]
        for k in range(len(axis) - 1):
            if axis[k] < value < axis[k + 1]:
                return [axis[k], axis[k + 1]]
        raise BenchError(f"{value:.4g} lies outside the axis {axis[0]:.4g} to {axis[-1]:.4g}")

    return [(a, b) for a in around(slews, slew) for b in around(loads, load)]


def expected_share(rate, em_rate, binding):
    """Share of the limit the binding figure reaches at rate, where em_rate brings it to the limit."""
    if binding == "average":
        return rate / em_rate
    if binding == "rms":
        return math.sqrt(rate / em_rate)
    raise BenchError(f"binding figure {binding!r} is neither average nor rms")


# A toggle's half period leaves a quarter of the input ramp again before the next edge starts.
RAMP_ROOM = 1.25


def run_rate(tabled, switching, ramp):
    """The bench's toggle rate: the tabled one, unless toggles would overlap at it.

    Where the output settles within the input ramp (isobufsrc_16 at 0.5 fF and a 1.5 ns slew), the
    switching limit allows toggles faster than the ramp itself, so the ramp bounds the rate too.
    """
    for name, value in (("tabled rate", tabled), ("switching limit", switching), ("ramp", ramp)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"{name} {value!r} is not a positive number")
    return min(tabled, switching, 1.0 / (RAMP_ROOM * ramp))


def run_strap_point(cell, arc, slew, load, rate, header, netlist_path, folder, vdd, supplies, bars):
    nearest = nearest_point(arc, slew, load)
    ramp = slew * nearest["ramp_s"] / nearest["slew_s"]
    half = 1.0 / rate
    start, stop = 2 * half, 2 * half + STRAP_PERIODS * 2 * half
    vectors = {name: f"i(v.xdut.xstrap.v{re.sub(r'[^A-Za-z0-9_]', '_', name)})" for name in bars}
    measures = []
    for name, vector in vectors.items():
        tag = re.sub(r"[^A-Za-z0-9_]", "_", name).lower()
        measures += [f"let a_{tag} = abs({vector})", f"let s_{tag} = {vector} * {vector}",
                     f"meas tran abs_{tag} integ a_{tag} from={start:.12e} to={stop:.12e}",
                     f"meas tran sq_{tag} integ s_{tag} from={start:.12e} to={stop:.12e}"]
    step = min(max(min(nearest["rise"]["transition"], nearest["fall"]["transition"]) / 20, 1e-12), 5e-11)
    text = spice.render(
        "strap_bench.sp", cell=cell, related=arc["related_pin"], output=arc["output"], slew=f"{slew:.6g}",
        load=f"{load:.12e}", rate=f"{rate:.6g}", header=header, netlist=netlist_path,
        supplies=arcs.source_lines(supplies), half=f"{half:.6g}", related_node=arc["related_pin"].lower(),
        vdd=f"{vdd:g}", delay=f"{half:.12e}", ramp=f"{ramp:.12e}", width=f"{half - ramp:.12e}",
        period=f"{2 * half:.12e}", side=arcs.side_lines(arc["side"], vdd),
        ports=arcs.port_nodes(netlist.ports(netlist_path, cell), arc["output"]),
        output_node=arc["output"].lower(), step=f"{step:.12e}", end=f"{stop + half / 2:.12e}",
        measures="\n".join(measures))
    deck, output = run_deck(folder, f"strap_{arc['related_pin']}_{slew:.3e}_{load:.3e}", text)
    values = {}
    for kind, tag, value in BAR_MEASURE.findall(output):
        values[(kind, tag)] = float(value)
    duration = stop - start
    measured = {}
    for bar in bars:
        tag = re.sub(r"[^A-Za-z0-9_]", "_", bar).lower()
        if ("abs", tag) not in values or ("sq", tag) not in values:
            raise BenchError(f"{deck}: no measurement of bar {bar}")
        measured[bar] = (values[("abs", tag)] / duration, math.sqrt(values[("sq", tag)] / duration))
    return measured


def nearest_point(arc, slew, load):
    """The grid point nearest in log slew and log load; its ramp share and transitions size the run."""
    return min(arc["points"], key=lambda item: math.log(item["slew_s"] / slew) ** 2 +
               math.log(item["load_f"] / load) ** 2)


def strap(record_path, library, cell):
    from .em import limits as em_limits

    header = environment("SIGNOFF_HEADER")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    record = records.read(record_path)
    netlist_path = strap_netlist(record, cell, folder)
    limits = em_limits.load_limits()
    allowed = bar_limits(record["strap"]["bar_figures"], limits)
    worst = 0.0
    for arc in record["arcs"].values():
        slews, loads, rates = table_rate(library, cell, arc["output"], arc["related_pin"])
        if not (np.allclose(slews, arc["slews_s"], rtol=1e-5) and np.allclose(loads, arc["loads_f"], rtol=1e-5)):
            raise BenchError(f"{arc['related_pin']} to {arc['output']}: the library's EM axes are not the record's")
        by_point = {(point["slew_s"], point["load_f"]): point for point in arc["points"]}
        for kind, slew, load in strap_points(arc["slews_s"], arc["loads_f"], arc["points"]):
            tabled = interpolate(slews, loads, rates, slew, load)
            around = [by_point[key] for key in neighbours(arc["slews_s"], arc["loads_f"], slew, load)]
            # Toggles would overlap above the switching limit, so the run goes no faster than the least one
            # around the point, and only the figure that binds there is compared.
            switching = min(point["switching_limit"] for point in around)
            nearest = nearest_point(arc, slew, load)
            binding = nearest["binding"]
            rate = run_rate(tabled, switching, slew * nearest["ramp_s"] / nearest["slew_s"])
            expected, figures = 1.0, ("average", "rms")
            if rate < tabled:
                expected, figures = expected_share(rate, tabled, binding), (binding,)
            measured = run_strap_point(cell, arc, slew, load, rate, header, netlist_path, folder, vdd,
                                       record["supplies"], record["strap"]["bar_figures"])
            share, bar, figure = worst_share(measured, allowed, figures)
            distance = 100 * abs(share / expected - 1)
            worst = max(worst, distance)
            print(f"# {arc['related_pin']}->{arc['output']} {kind}: slew {slew:.4g} s, load {load:.4g} F, tabled "
                  f"{tabled:.4g} toggles/s, run at {rate:.4g}: worst bar {bar} {figure} at {share:.4f} of its limit, "
                  f"expected {expected:.4f}, distance {distance:.2f}%")
    print(f"worst_distance_pct = {worst:.4f}")
    return 0


def main(argv):
    commands = {"direct": 3, "strap": 4}
    if not argv or commands.get(argv[0]) != len(argv):
        raise SystemExit("usage: python -m bremlim.bench direct RECORD CELL | strap RECORD LIBRARY CELL")
    try:
        if argv[0] == "direct":
            return direct(argv[1], argv[2])
        return strap(argv[1], argv[2], argv[3])
    except (BremlimError, KeyError, ValueError, OSError) as error:
        print(f"bench failed: {one_line(error)}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
