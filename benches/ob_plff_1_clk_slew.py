#!/usr/bin/env python3
"""Scratch capture of ob_plff_1 over a range of CLK slews.

usage: ob_plff_1_clk_slew.py NETLIST tt|ss|ff SLEW_NS...

Each slew is the 20-80% time of both CLK edges. From a cleared latch (M low, QI high), three edges 40 ns
apart write 0, 1 and 0, with D set mid low phase. A slew passes when Q is under 10% of VDD after the first
and third edges and over 90% after the second, each read just before D next moves. The exit status is 1
if a slew fails or ngspice fails.
"""
import concurrent.futures
import re
import sys
import tempfile

import flop_deck
from flop_deck import VDD

PERIOD = 40e-9
EDGES = (10e-9, 50e-9, 90e-9)
WRITTEN = (0, 1, 0)
# read 1 ns before D moves, after the falling edge at the slowest slew
READ = PERIOD - 1e-9 - PERIOD / 4
D_RAMP = 100e-12


def ramp(slew):
    """0-100% ramp time of a linear edge with the given 20-80% time"""
    return slew / 0.6


def sources(slew):
    r = ramp(slew)
    clk = [(0.0, 0.0)]
    for edge in EDGES:
        clk += [(edge - r / 2, 0.0), (edge + r / 2, VDD), (edge + PERIOD / 2 - r / 2, VDD), (edge + PERIOD / 2 + r / 2, 0.0)]
    d = [(0.0, 0.0)]
    for edge, before, value in zip(EDGES[1:], WRITTEN, WRITTEN[1:]):
        moves = edge - PERIOD / 4
        d += [(moves, VDD * before), (moves + D_RAMP, VDD * value)]
    text = lambda points: " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"vclk CLK 0 PWL({text(clk)})\nvd D 0 PWL({text(d)})"


def capture(netlist, cell, corner, slew):
    """Q at each read point and the CLK to Q (50% to 50%) of the two writes"""
    control = ["tran 10p {:.4e}".format(EDGES[-1] + READ + 1e-9)]
    for k, edge in enumerate(EDGES):
        control.append(f"meas tran q{k} find v(Q) at={edge + READ:.4e}")
    control.append(f"meas tran rise trig v(CLK) val={VDD / 2} td={EDGES[1] - 1e-9:.4e} rise=1 targ v(Q) val={VDD / 2} rise=1")
    control.append(f"meas tran fall trig v(CLK) val={VDD / 2} td={EDGES[2] - 1e-9:.4e} rise=1 targ v(Q) val={VDD / 2} fall=1")
    sources_text = sources(slew) + "\n.ic v(xdut.m)=0 v(xdut.qi)={}".format(VDD)
    deck = flop_deck.deck(f"{cell} capture at a CLK slew of {slew} ns", netlist, cell, corner, sources_text, "\n".join(control))
    with tempfile.TemporaryDirectory() as folder:
        # a capture that never comes leaves its CLK to Q measure without a value
        out = flop_deck.simulate(folder, deck, allowed=("rise", "fall"))
    values = {}
    for name in ("q0", "q1", "q2", "rise", "fall"):
        found = re.search(rf"^{name}\s*=\s*(\S+)", out, re.M)
        values[name] = float(found.group(1)) if found else None
    if any(values[f"q{k}"] is None for k in range(3)):
        raise flop_deck.SimulationError(f"{corner} {slew} ns: Q was not read\n{out[-1500:]}")
    return values


def passes(values):
    return values["q0"] < 0.1 * VDD and values["q1"] > 0.9 * VDD and values["q2"] < 0.1 * VDD


def main(argv):
    if len(argv) < 4 or argv[2] not in flop_deck.TEMP:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    netlist, corner = argv[1], argv[2]
    try:
        slews = [float(s) for s in argv[3:]]
        cell = "ob_plff_1"
        flop_deck.instance(netlist, cell)
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            results = list(pool.map(lambda s: capture(netlist, cell, corner, s * 1e-9), slews))
    except (ValueError, OSError, flop_deck.SimulationError) as e:
        print(f"ob_plff_1_clk_slew: {e}", file=sys.stderr)
        return 1
    ps = lambda t: f"{t * 1e12:.1f}" if t is not None else "-"
    print("| corner | CLK slew (ns) | Q after 0 (V) | Q after 1 (V) | Q after 0 (V) | CLK to Q rise (ps) | CLK to Q fall (ps) | capture |")
    print("|---|---|---|---|---|---|---|---|")
    failed = 0
    for slew, v in zip(slews, results):
        ok = passes(v)
        failed += not ok
        print(f"| {corner} | {slew:g} | {v['q0']:.3f} | {v['q1']:.3f} | {v['q2']:.3f} | {ps(v['rise'])} | {ps(v['fall'])} | {'pass' if ok else 'FAIL'} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
