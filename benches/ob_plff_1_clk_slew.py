#!/usr/bin/env python3
"""Scratch capture of ob_plff_1 over the CLK slews of dfxtp_1's Liberty index.

usage: ob_plff_1_clk_slew.py NETLIST [tt|ss|ff] [--d-slew NS] [--slews NS,NS,...] [--period NS]

A slew is the 20-80% time of a linear ramp. The CLK period is 16 ns unless --period gives another,
and CLK rises (50%) at 3/16 of a period and at each period after it, five edges in all, and stays high
for half the period. The latch starts at 1 with D at 0, and D moves mid high phase after every rising
edge, so that each rising edge writes the other value (0 1 0 1 0) and each falling edge meets a D that
differs from Q. A slew passes when Q holds each written value from 2.5 ns after its edge until 2 ns
before the next edge. The script exits with 1 if any slew fails. PB's and c1's falls after each rising
edge are reported too, and a slew at which c1 falls before PB is printed without failing.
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
# first rising edge, in periods from time 0
LEAD = 3 / 16
EDGES = 5
SETTLE = 2.5e-9
D_SLEW = 0.06e-9

# magic writes inner nets in lower case
WAVES = ("Q", "xdut.p", "xdut.pb", "xdut.c1")


def ramp(slew):
    """0 to 100% time of a linear edge with this 20-80% time"""
    return slew / 0.6


def edge_times(period=PERIOD):
    return [(LEAD + k) * period for k in range(EDGES)]


def values():
    """the value written at each edge, from a stored 1"""
    return [k % 2 for k in range(EDGES)]


def d_moves(period=PERIOD):
    """centre of each D change, mid high phase"""
    return [t + period / 4 for t in edge_times(period)]


def end_time(period=PERIOD):
    return edge_times(period)[-1] + period - 1e-9


def check_fit(slew, d_slew, period=PERIOD):
    """CLK's first ramp must start after time 0, and D move on flat CLK between a rising ramp and the falling one"""
    r = ramp(slew)
    if r / 2 >= LEAD * period or r / 2 + ramp(d_slew) / 2 > period / 4:
        raise BenchError(
            f"a CLK slew of {slew * 1e9:.4g} ns with D's {d_slew * 1e9:.4g} ns does not fit a {period * 1e9:.4g} ns period"
        )


def clk_pwl(slew, period=PERIOD):
    r = ramp(slew)
    points = [(0.0, 0.0)]
    for t in edge_times(period):
        points += [(t - r / 2, 0.0), (t + r / 2, VDD), (t + period / 2 - r / 2, VDD), (t + period / 2 + r / 2, 0.0)]
    return points


def d_pwl(d_slew, period=PERIOD):
    r = ramp(d_slew)
    level = 0.0
    points = [(0.0, level)]
    for t, v in zip(d_moves(period), values()):
        new = 0.0 if v else VDD
        points += [(t - r / 2, level), (t + r / 2, new)]
        level = new
    return points


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def deck(netlist, cell, corner, slew, d_slew, out, period=PERIOD):
    sources = (
        f"vclk CLK 0 PWL({pwl(clk_pwl(slew, period))})\n"
        f"vd D 0 PWL({pwl(d_pwl(d_slew, period))})\n"
        f".ic v(xdut.m)={VDD} v(xdut.qi)=0"
    )
    waves = " ".join(f"v({net})" for net in WAVES)
    control = f"tran 5p {end_time(period):.4e} 0 20p\nlinearize {waves}\nwrdata {out} {waves}"
    title = f"{cell} capture at CLK slew {slew * 1e9:.4g} ns, {corner}"
    return flop_deck.deck(title, netlist, cell, corner, sources, control)


def crossings(t, v, level):
    """times at which v crosses level"""
    s = v - level
    above = s >= 0
    flips = np.nonzero(above[:-1] != above[1:])[0]
    return [t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i]) for i in flips]


def falling(t, v, level):
    """times at which v falls through level"""
    s = v - level
    flips = np.nonzero((s[:-1] >= 0) & (s[1:] < 0))[0]
    return [t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i]) for i in flips]


def judge(t, q, d_ramp, period=PERIOD):
    """(edge, reason) for each edge whose value Q does not hold over its judged stretch"""
    failed = []
    ends = edge_times(period)[1:] + [end_time(period) + 2e-9]
    for k, (edge, value) in enumerate(zip(edge_times(period), values())):
        start = edge + SETTLE
        if start > d_moves(period)[k] - d_ramp / 2:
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


def pulses(t, p, period=PERIOD):
    """P's rise and fall at VDD/2 after each rising edge, from the edge, or None where P does not rise"""
    times = crossings(t, p, VDD / 2)
    found = []
    for edge in edge_times(period):
        pairs = [(a, b) for a, b in zip(times[0::2], times[1::2]) if edge - period / 4 < a < edge + period / 4]
        found.append((pairs[0][0] - edge, pairs[0][1] - edge) if pairs else None)
    return found


def chain_falls(t, pb, c1, slew, period=PERIOD):
    """PB's and c1's first falls through VDD/2 while CLK rises or is high, from each edge's 50% point"""
    r = ramp(slew)
    found = []
    for k, edge in enumerate(edge_times(period)):
        w = (t >= edge - r / 2) & (t <= edge + period / 2 - r / 2)
        pair = []
        for name, v in (("PB", pb), ("c1", c1)):
            times = falling(t[w], v[w], VDD / 2)
            if not times:
                raise BenchError(f"{name} does not fall at edge {k} of the {slew * 1e9:.4g} ns slew")
            pair.append(times[0] - edge)
        found.append(tuple(pair))
    return found


def c1_after_pb(falls):
    """the least of c1's fall less PB's over the edges"""
    if not falls:
        raise BenchError("no edges to take c1 after PB from")
    return min(c1 - pb for pb, c1 in falls)


def read_waves(path):
    """time and each of WAVES from a wrdata file"""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise BenchError(f"unreadable waves {path}: {e}") from e
    if data.shape[0] < 2 or data.shape[1] != 2 * len(WAVES):
        raise BenchError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, not {2 * len(WAVES)} columns")
    return data[:, 0], *(data[:, 2 * i + 1] for i in range(len(WAVES)))


def run(netlist, cell, corner, slew, d_slew, period=PERIOD):
    with tempfile.TemporaryDirectory() as folder:
        try:
            flop_deck.simulate(folder, deck(netlist, cell, corner, slew, d_slew, "w.txt", period))
        except flop_deck.SimulationError as e:
            raise BenchError(f"at CLK slew {slew * 1e9:.4g} ns: {e}") from e
        t, q, p, pb, c1 = read_waves(Path(folder) / "w.txt")
    return judge(t, q, ramp(d_slew), period), pulses(t, p, period), chain_falls(t, pb, c1, slew, period)


def ps(seconds):
    return f"{seconds * 1e12:.0f}"


def row(slew, failed, found, falls):
    """a table row: slew, verdict, least P width, latest P fall, failed edges, then PB and c1 by edge"""
    if all(found):
        width = ps(min(b - a for a, b in found))
        fall = ps(max(b for _, b in found))
    else:
        width = fall = "no pulse"
    edges = ", ".join(f"{k}: {why}" for k, why in failed) or "none"
    pb = ", ".join(ps(a) for a, _ in falls)
    c1 = ", ".join(ps(b) for _, b in falls)
    verdict = "fails" if failed else "captures"
    return f"| {slew * 1e9:.4g} | {verdict} | {width} | {fall} | {edges} | {pb} | {c1} | {ps(c1_after_pb(falls))} |"


def early_c1(slews, chains):
    """a line for each slew at which c1 falls before PB at some edge"""
    return [
        f"c1 falls before PB at CLK slew {slew * 1e9:.4g} ns, by {ps(-c1_after_pb(falls))} ps"
        for slew, falls in zip(slews, chains)
        if c1_after_pb(falls) < 0
    ]


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("corner", nargs="?", default="tt", choices=sorted(flop_deck.TEMP))
    ap.add_argument("--d-slew", type=float, default=D_SLEW * 1e9, help="D's 20-80%% time, ns")
    ap.add_argument("--slews", default=",".join(f"{s:g}" for s in KIT_SLEWS), help="CLK 20-80%% times, ns")
    ap.add_argument("--period", type=float, default=PERIOD * 1e9, help="CLK period, ns, high for half of it")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv[1:])
    try:
        slews = [float(s) * 1e-9 for s in args.slews.split(",")]
        d_slew, period = args.d_slew * 1e-9, args.period * 1e-9
        for slew in slews:
            check_fit(slew, d_slew, period)
        cell = read_netlist(args.netlist)[0]
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda s: run(args.netlist, cell, args.corner, s, d_slew, period), slews))
    except (ValueError, BenchError, flop_deck.SimulationError) as e:
        print(f"ob_plff_1_clk_slew: {e}", file=sys.stderr)
        return 1
    print(
        f"| CLK slew 20-80% (ns) | {args.corner} | least P width (ps) | latest P fall after CLK (ps) | failed edges"
        " | PB fall after CLK by edge (ps) | c1 fall after CLK by edge (ps) | least c1 after PB (ps) |"
    )
    print("|---|---|---|---|---|---|---|---|")
    for slew, (failed, found, falls) in zip(slews, results):
        print(row(slew, failed, found, falls))
    for line in early_c1(slews, [falls for _, _, falls in results]):
        print(line)
    return 1 if any(failed for failed, _, _ in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
