#!/usr/bin/env python3
"""Scratch setup time of a flop netlist by bisection, until the characteriser exists.

usage: setup_scratch.py NETLIST CELL [tt|ss|ff ...]

D moves at t before the rising CLK edge at 9 ns, after a long run of the other value. A point passes
when Q crosses VDD/2 to the new value within 110% of the settled CLK to Q (D moved 1 ns before the
edge) and stays on that side from 0.6 ns after the edge to the next edge. The search keeps the bracket [-0.2 ns, 0.8 ns] only
if its ends fail and pass, then halves it STEPS times.
"""
import concurrent.futures
import re
import sys
import tempfile

import flop_deck
from flop_deck import VDD, SearchError, bisect

EDGE = 9e-9
PERIOD = 2e-9
RAMP = 100e-12
STEPS = 8
BRACKET = (-0.2e-9, 0.8e-9)


def deck(netlist, cell, corner, rising, offset):
    before, after = (0.0, VDD) if rising else (VDD, 0.0)
    t = EDGE - offset
    sources = (
        f"vclk CLK 0 PULSE(0 {VDD} {EDGE - 4 * PERIOD - RAMP / 2:.4e} {RAMP} {RAMP} {PERIOD / 2 - RAMP:.4e} {PERIOD})\n"
        f"vd D 0 PWL(0 {before} {t - RAMP / 2:.5e} {before} {t + RAMP / 2:.5e} {after})"
    )
    control = (
        f"tran 1p {EDGE + PERIOD:.4e} 0 5p\n"
        f"meas tran tq when v(Q)={VDD / 2} {'rise' if rising else 'fall'}=1 from={EDGE - RAMP:.4e}\n"
        f"meas tran qlow min v(Q) from={EDGE + 0.6e-9:.4e} to={EDGE + PERIOD - 0.1e-9:.4e}\n"
        f"meas tran qhigh max v(Q) from={EDGE + 0.6e-9:.4e} to={EDGE + PERIOD - 0.1e-9:.4e}"
    )
    return flop_deck.deck(f"{cell} setup point", netlist, cell, corner, sources, control)


def run(netlist, cell, corner, rising, offset):
    """(CLK to Q in s or None, (least, greatest) Q from 0.6 ns after the edge to the next edge)"""
    # a failed tq measure is a non-capture, and any other error voids the point
    with tempfile.TemporaryDirectory() as d:
        out = flop_deck.simulate(d, deck(netlist, cell, corner, rising, offset), allowed=("measure  tq",))
    found = {k: re.search(rf"^{k}\s*=\s*(\S+)", out, re.M) for k in ("qlow", "qhigh")}
    if not all(found.values()):
        raise SearchError(f"no qlow or qhigh in:\n{out[-1200:]}")
    tq = re.search(r"^tq\s*=\s*(\S+)", out, re.M)
    return (float(tq.group(1)) - EDGE if tq else None), (float(found["qlow"].group(1)), float(found["qhigh"].group(1)))


def judge(settled, point, rising):
    """a capture: Q crossed within 110% of the settled CLK to Q and ends on the new side"""
    tq, (qlow, qhigh) = point
    if tq is None:
        return False
    stays = qlow > VDD / 2 if rising else qhigh < VDD / 2
    return tq <= 1.1 * settled and stays


def setup(netlist, cell, corner, rising):
    settled, levels = run(netlist, cell, corner, rising, 1e-9)
    if settled is None or not judge(settled, (settled, levels), rising):
        raise SearchError(f"{corner}: no settled capture with D 1 ns before the edge")
    t = bisect(lambda off: judge(settled, run(netlist, cell, corner, rising, off), rising), *BRACKET, STEPS)
    return settled, t


def main(argv):
    if len(argv) < 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    netlist, cell, corners = argv[1], argv[2], argv[3:] or ["tt", "ss"]
    jobs = [(c, rising) for c in corners for rising in (True, False)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda j: setup(netlist, cell, j[0], j[1]), jobs))
    print("| corner | D | settled CLK to Q (ps) | setup (ps) |")
    print("|---|---|---|---|")
    for (corner, rising), (settled, t) in zip(jobs, results):
        print(f"| {corner} | {'rising' if rising else 'falling'} | {settled * 1e12:.1f} | {t * 1e12:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
