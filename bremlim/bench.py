"""Benches that signoff runs as [[bench]] commands and holds to [[spec]] rows."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import characterise, netlist, spice

PERIODS = 10
RELATIVE = 0.05
ABSOLUTE = 5e-6
MEASURE = re.compile(r"^\s*(charge_abs|charge_squared|current_peak)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)


class BenchError(RuntimeError):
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
        supplies=characterise.source_lines(supplies), half=f"{half:.6g}", related_node=arc["related_pin"].lower(),
        vdd=f"{vdd:g}", delay=f"{start:.12e}", ramp=f"{ramp:.12e}", width=f"{half - ramp:.12e}",
        period=f"{2 * half:.12e}", side=characterise.side_lines(arc["side"], vdd),
        ports=characterise.port_nodes(netlist.ports(netlist_path, cell), output),
        output_node=output.lower(), step=f"{step(point):.12e}",
        start=f"{start:.12e}", stop=f"{stop:.12e}", end=f"{stop + half / 2:.12e}")
    name = f"{arc['related_pin']}_{point['slew_s']:.3e}_{point['load_f']:.3e}"
    deck = folder / f"direct_{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"direct_{name}.txt").write_text(log)
    spice.check_run(deck, result.returncode, log)
    values = dict((key, float(value)) for key, value in MEASURE.findall(result.stdout))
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


def direct(record_path, cell):
    header = environment("SIGNOFF_HEADER")
    netlist_path = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    record = json.loads(Path(record_path).read_text())
    supplies = record["supplies"]
    worst = 0.0
    for arc in record["arcs"].values():
        for point in bench_points(arc):
            rate, ours, measured = run_point(cell, arc, point, header, netlist_path, folder, vdd, supplies)
            for figure in ("average", "rms", "peak"):
                ratio = error_ratio(ours[figure], measured[figure])
                worst = max(worst, ratio)
                print(f"# {arc['related_pin']}->{arc['output']} slew {point['slew_s']:.4g} s load "
                      f"{point['load_f']:.4g} F at {rate:.4g} toggles/s: {figure} ours {ours[figure]:.5g} A, "
                      f"direct {measured[figure]:.5g} A, ratio {ratio:.3f}")
    print(f"worst_ratio = {worst:.6f}")
    return 0


def main(argv):
    if len(argv) != 3 or argv[0] != "direct":
        raise SystemExit("usage: python -m bremlim.bench direct RECORD CELL")
    try:
        return direct(argv[1], argv[2])
    except (BenchError, spice.SpiceError, KeyError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
