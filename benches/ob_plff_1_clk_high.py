#!/usr/bin/env python3
"""Scratch shortest CLK high time at which ob_plff_1's own pulse still writes both values.

usage: ob_plff_1_clk_high.py NETLIST [tt|ss|ff]

The edge under test rises at 3.05 ns (50%) after an edge with a 1 ns high phase that wrote the other
value, with D set mid low phase. D returns to the other value at 5.05 ns, in the low phase that follows
the edge, so that a latch left open shows on Q. A point passes when Q crosses VDD/2 within 110% of the
settled CLK to Q (the same edge with a 1 ns high phase) and does not cross again, and when Q stays
within 10% of VDD of the written value from D's return to the next rising edge at 9.05 ns. The high
time, 50% to 50% with 100 ps ramps, is bisected in STEPS steps from BRACKET once its ends are shown to
fail and pass. Every high time on a 100 ps grid above the result must pass as well, since a latch left
open fails only a band of short high times.
"""
import concurrent.futures
import sys
import tempfile
from pathlib import Path

import numpy as np

import flop_deck
from flop_deck import VDD, SearchError, bisect
from ob_plff_1_pulse import BenchError, ideal_pulse, read_netlist

RAMP = 100e-12
EDGE = 3.05e-9
RETURN = 5.05e-9
NEXT = 9.05e-9
SETTLED_HIGH = 1e-9
STEPS = 10
BRACKET = (0.0, 1e-9)
GRID = 100e-12
HELD = 0.1


def sources(value, high):
    points = [(0.0, 0.0)]
    points += ideal_pulse(1e-9, SETTLED_HIGH, RAMP, RAMP)
    points += ideal_pulse(EDGE - RAMP / 2, high, RAMP, RAMP)
    points += ideal_pulse(NEXT - RAMP / 2, SETTLED_HIGH, RAMP, RAMP)
    clk = " ".join(f"{t:.6e} {VDD * x:.6g}" for t, x in points)
    before, after = (0.0, VDD) if value else (VDD, 0.0)
    back = f"{RETURN:.4e} {after} {RETURN + RAMP:.4e} {before}"
    return f"vclk CLK 0 PWL({clk})\nvd D 0 PWL(0 {before} 2.5e-9 {before} 2.6e-9 {after} {back})"


def run(netlist, cell, corner, value, high):
    """times at which Q crosses VDD/2 from the edge under test to the next edge, and Q's least and
    greatest value from D's return to the next edge"""
    with tempfile.TemporaryDirectory() as folder:
        control = f"tran 1p {NEXT:.4e} 0 5p\nwrdata q.txt v(Q)"
        deck = flop_deck.deck(f"{cell} clk high", netlist, cell, corner, sources(value, high), control)
        flop_deck.simulate(folder, deck)
        data = np.loadtxt(Path(folder) / "q.txt")
    t, q = data[:, 0], data[:, 1]
    late = q[t >= RETURN]
    t, q = t[t >= EDGE], q[t >= EDGE] - VDD / 2
    if len(t) < 100 or len(late) < 100:
        raise SearchError(f"{len(t)} points after the edge, {len(late)} after D's return")
    flips = np.nonzero(np.sign(q[:-1]) * np.sign(q[1:]) < 0)[0]
    times = [t[i] - q[i] * (t[i + 1] - t[i]) / (q[i + 1] - q[i]) for i in flips]
    return times, (float(late.min()), float(late.max()))


def writes(settled, times):
    """R8: one crossing, within 110% of the settled CLK to Q"""
    return len(times) == 1 and times[0] - EDGE <= 1.1 * settled


def holds(value, span):
    """Q within 10% of VDD of the written value from D's return to the next edge"""
    low, high = span
    return low >= (1 - HELD) * VDD if value else high <= HELD * VDD


def passes(settled, value, result):
    times, span = result
    return writes(settled, times) and holds(value, span)


def shortest_high(netlist, cell, corner, value):
    times, span = run(netlist, cell, corner, value, SETTLED_HIGH)
    if len(times) != 1 or not holds(value, span):
        raise SearchError(f"{corner}: with a 1 ns high phase writing {value}, Q crosses {len(times)} times "
                          f"and spans {span[0]:.2f} to {span[1]:.2f} V after D returns")
    settled = times[0] - EDGE

    def judge(high):
        return passes(settled, value, run(netlist, cell, corner, value, high))

    shortest = bisect(judge, *BRACKET, STEPS)
    for high in np.arange(np.ceil(shortest / GRID) * GRID, BRACKET[1], GRID):
        if not judge(high):
            raise SearchError(f"{corner}: writing {value} fails with a {high * 1e12:.0f} ps high phase, above the "
                              f"shortest found, {shortest * 1e12:.1f} ps")
    return settled, shortest


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    netlist, corner = argv[1], argv[2] if len(argv) == 3 else "ss"
    try:
        cell = read_netlist(netlist)[0]
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            results = dict(zip((1, 0), pool.map(lambda v: shortest_high(netlist, cell, corner, v), (1, 0))))
    except (BenchError, SearchError, flop_deck.SimulationError) as e:
        print(f"ob_plff_1_clk_high: {e}", file=sys.stderr)
        return 1
    print("| corner | written | settled CLK to Q (ps) | shortest CLK high (ps) |")
    print("|---|---|---|---|")
    for value, (settled, high) in results.items():
        print(f"| {corner} | {value} | {settled * 1e12:.1f} | {high * 1e12:.1f} |")
    print(f"shortest CLK high writing both values at {corner}: {max(h for _, h in results.values()) * 1e12:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
