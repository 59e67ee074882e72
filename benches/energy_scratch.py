#!/usr/bin/env python3
"""Scratch energy per clock of a flop netlist, until the energy bench exists.

usage: energy_scratch.py NETLIST CELL [tt|ss|ff]

CLK at 100 MHz, CLK and D ramps of 100 ps (0 to 100%), Q into 5 fF. The energy is that of VPWR and VPB
plus, for CLK and D, VDD times the charge each ideal source delivers while its current flows out,
over the 20 whole cycles of each pattern, which start and end 2.5 ns after a falling CLK edge. The
pattern is taken as cyclic, so its last bit meets its first inside the window.
"""
import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

import flop_deck
from flop_deck import TEMP, VDD

PERIOD = 10e-9
RAMP = 100e-12
WARM = 2

# fixed data patterns: bit k is D during cycle k, set 2 ns after the falling edge
PATTERNS = {
    "0 (D low)": "0" * 20,
    "0 (D high)": "1" * 20,
    "0.1": "00000111111111100000",
    "0.5": "01100110011001100110",
    "1": "01010101010101010101",
}


def activity(bits):
    return sum(a != b for a, b in zip(bits, bits[1:] + bits[0])) / len(bits)


def pwl_d(bits):
    """D changes mid low phase: CLK rises at k*PERIOD + 5 ns, falls at k*PERIOD"""
    points = [(0.0, VDD if bits[0] == "1" else 0.0)]
    level = points[0][1]
    for k, b in enumerate(bits[:1] * WARM + bits + bits[:1]):
        v = VDD if b == "1" else 0.0
        if v != level:
            t = k * PERIOD + 2e-9
            points += [(t, level), (t + RAMP, v)]
            level = v
    return " ".join(f"{t:.4e} {v}" for t, v in points)


def deck(netlist, cell, corner, bits, out):
    n = WARM + len(bits) + 1
    sources = (
        f"vclk CLK 0 PULSE(0 {VDD} {PERIOD / 2 - RAMP / 2:.4e} {RAMP} {RAMP} {PERIOD / 2 - RAMP:.4e} {PERIOD})\n"
        f"vd D 0 PWL({pwl_d(bits)})\n.options reltol=1e-4"
    )
    control = (
        f"tran 2p {n * PERIOD:.4e} 0 10p\n"
        "linearize i(vpwr) i(vpb) i(vclk) i(vd) v(Q)\n"
        f"wrdata {out} i(vpwr) i(vpb) i(vclk) i(vd) v(Q)"
    )
    return flop_deck.deck(f"{cell} energy, {corner}", netlist, cell, corner, sources, control)


def energy(netlist, cell, corner, bits, folder):
    folder = Path(folder)
    out = folder / "i.txt"
    flop_deck.simulate(folder, deck(netlist, cell, corner, bits, out.name))
    data = np.loadtxt(out)
    t = data[:, 0]
    # wrdata writes a time column before every vector
    ipwr, ipb, iclk, id_, q = data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    t0 = WARM * PERIOD + 2.5e-9
    t1 = t0 + len(bits) * PERIOD
    w = (t >= t0) & (t <= t1)
    if w.sum() < 1000:
        raise RuntimeError("the window holds too few points")
    # an ideal source's current flows out of its + node when negative in ngspice's sense
    supply = -np.trapezoid((ipwr + ipb)[w], t[w]) * VDD
    clk = np.trapezoid(np.clip(-iclk[w], 0, None), t[w]) * VDD
    dpin = np.trapezoid(np.clip(-id_[w], 0, None), t[w]) * VDD
    # Q sampled just before each rising edge of the window
    samples = [q[np.searchsorted(t, (WARM + k) * PERIOD + 4.9e-9)] for k in range(len(bits))]
    errors = sum((s > VDD / 2) != (b == "1") for s, b in zip(samples, bits[:1] + bits[:-1]))
    per = 1e15 / len(bits)
    return {"total_fj": (supply + clk + dpin) * per, "vpwr_fj": supply * per, "clk_fj": clk * per, "d_fj": dpin * per, "q_errors": errors}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("netlist")
    ap.add_argument("cell")
    ap.add_argument("corner", nargs="?", default="tt", choices=sorted(TEMP))
    args = ap.parse_args()
    print("| activity | total (fJ) | VPWR+VPB (fJ) | CLK (fJ) | D (fJ) | Q errors |")
    print("|---|---|---|---|---|---|")
    for name, bits in PATTERNS.items():
        with tempfile.TemporaryDirectory() as d:
            e = energy(args.netlist, args.cell, args.corner, bits, d)
        print(f"| {name} | {e['total_fj']:.2f} | {e['vpwr_fj']:.2f} | {e['clk_fj']:.2f} | {e['d_fj']:.2f} | {e['q_errors']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
