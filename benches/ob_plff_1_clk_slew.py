#!/usr/bin/env python3
"""Scratch capture of ob_plff_1 over the CLK slews of dfxtp_1's Liberty index.

usage: ob_plff_1_clk_slew.py NETLIST [tt|ss|ff] [--d-slew NS] [--slews NS,NS,...]

A slew is the 20-80% time of a linear ramp. CLK rises at 3 + 16k ns (50%) for k = 0 to 4 and stays
high for 8 ns. The latch starts at 1 with D at 0, and D moves mid high phase after every rising edge,
so that each rising edge writes the other value (0 1 0 1 0) and each falling edge meets a D that
differs from Q. A slew passes when Q holds each written value from 2.5 ns after its edge until 2 ns
before the next edge. The script exits with 1 if any slew fails.
"""
import argparse
import concurrent.futures
import sys
import tempfile
from pathlib import Path

import numpy as np

import flop_deck
from flop_deck import VDD
from ob_plff_1_pulse import BenchError, read_netlist

# sky130_fd_sc_hd__dfxtp_1, CLK transition index, ns
KIT_SLEWS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)

PERIOD = 16e-9
FIRST = 3e-9
EDGES = 5
SETTLE = 2.5e-9
D_SLEW = 0.06e-9


def ramp(slew):
    """0 to 100% time of a linear edge with this 20-80% time"""
    return slew / 0.6


def edge_times():
    return [FIRST + k * PERIOD for k in range(EDGES)]


def values():
    """the value written at each edge, from a stored 1"""
    return [k % 2 for k in range(EDGES)]


def d_moves():
    """centre of each D change, mid high phase"""
    return [t + PERIOD / 4 for t in edge_times()]


def end_time():
    return edge_times()[-1] + PERIOD - 1e-9


def clk_pwl(slew):
    r = ramp(slew)
    points = [(0.0, 0.0)]
    for t in edge_times():
        points += [(t - r / 2, 0.0), (t + r / 2, VDD), (t + PERIOD / 2 - r / 2, VDD), (t + PERIOD / 2 + r / 2, 0.0)]
    return points


def d_pwl(d_slew):
    r = ramp(d_slew)
    level = 0.0
    points = [(0.0, level)]
    for t, v in zip(d_moves(), values()):
        new = 0.0 if v else VDD
        points += [(t - r / 2, level), (t + r / 2, new)]
        level = new
    return points


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def deck(netlist, cell, corner, slew, d_slew, out):
    sources = (
        f"vclk CLK 0 PWL({pwl(clk_pwl(slew))})\n"
        f"vd D 0 PWL({pwl(d_pwl(d_slew))})\n"
        f".ic v(xdut.m)={VDD} v(xdut.qi)=0"
    )
    control = f"tran 5p {end_time():.4e} 0 20p\nlinearize v(Q) v(xdut.p)\nwrdata {out} v(Q) v(xdut.p)"
    title = f"{cell} capture at CLK slew {slew * 1e9:.4g} ns, {corner}"
    return flop_deck.deck(title, netlist, cell, corner, sources, control)


def crossings(t, v, level):
    """times at which v crosses level"""
    s = v - level
    above = s >= 0
    flips = np.nonzero(above[:-1] != above[1:])[0]
    return [t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i]) for i in flips]


def judge(t, q, d_ramp):
    """(edge, reason) for each edge whose value Q does not hold over its judged stretch"""
    failed = []
    ends = edge_times()[1:] + [end_time() + 2e-9]
    for k, (edge, value) in enumerate(zip(edge_times(), values())):
        start = edge + SETTLE
        if start > d_moves()[k] - d_ramp / 2:
            raise BenchError(f"D moves before edge {k} is judged")
        w = (t >= start) & (t <= ends[k] - 2e-9)
        if not w.any():
            raise BenchError(f"no points after edge {k}")
        held = q[w] > VDD / 2 if value else q[w] < VDD / 2
        if not held[0]:
            failed.append((k, f"{value} not captured"))
        elif not held.all():
            failed.append((k, f"{value} lost before the next edge"))
    return failed


def pulses(t, p):
    """P's rise and fall at VDD/2 after each rising edge, from the edge, or None where P does not rise"""
    times = crossings(t, p, VDD / 2)
    found = []
    for edge in edge_times():
        pairs = [(a, b) for a, b in zip(times[0::2], times[1::2]) if edge - PERIOD / 4 < a < edge + PERIOD / 4]
        found.append((pairs[0][0] - edge, pairs[0][1] - edge) if pairs else None)
    return found


def run(netlist, cell, corner, slew, d_slew):
    with tempfile.TemporaryDirectory() as folder:
        flop_deck.simulate(folder, deck(netlist, cell, corner, slew, d_slew, "w.txt"))
        data = np.loadtxt(Path(folder) / "w.txt")
    t, q, p = data[:, 0], data[:, 1], data[:, 3]
    return judge(t, q, ramp(d_slew)), pulses(t, p)


def row(slew, failed, found):
    """a table row: slew, verdict, least P width, latest P fall after the edge, failed edges"""
    if all(found):
        width = f"{min(b - a for a, b in found) * 1e12:.0f}"
        fall = f"{max(b for _, b in found) * 1e12:.0f}"
    else:
        width = fall = "no pulse"
    edges = ", ".join(f"{k}: {why}" for k, why in failed) or "none"
    return f"| {slew * 1e9:.4g} | {'fails' if failed else 'captures'} | {width} | {fall} | {edges} |"


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("corner", nargs="?", default="tt", choices=sorted(flop_deck.TEMP))
    ap.add_argument("--d-slew", type=float, default=D_SLEW * 1e9, help="D's 20-80%% time, ns")
    ap.add_argument("--slews", default=",".join(f"{s:g}" for s in KIT_SLEWS), help="CLK 20-80%% times, ns")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv[1:])
    try:
        slews = [float(s) * 1e-9 for s in args.slews.split(",")]
        cell = read_netlist(args.netlist)[0]
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda s: run(args.netlist, cell, args.corner, s, args.d_slew * 1e-9), slews))
    except (ValueError, BenchError, flop_deck.SimulationError) as e:
        print(f"ob_plff_1_clk_slew: {e}", file=sys.stderr)
        return 1
    print(f"| CLK slew 20-80% (ns) | {args.corner} | least P width (ps) | latest P fall after CLK (ps) | failed edges |")
    print("|---|---|---|---|---|")
    for slew, (failed, found) in zip(slews, results):
        print(row(slew, failed, found))
    return 1 if any(failed for failed, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
