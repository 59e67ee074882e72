#!/usr/bin/env python3
"""Scratch split of a flop's VPWR energy per clock over the pfets that draw it.

usage: energy_split.py NETLIST CELL [tt|ss|ff] [PATTERN]

The bench is energy_scratch.py's (PATTERN names one of its patterns, 0.1 by default). Every pfet with a
terminal on VPWR gets a 0 V source in series there, and the charge that each one delivers is booked to
the net at the pfet's other terminal. The parts must add up to the VPWR total within 1%.
"""
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

import energy_scratch
import flop_deck
from flop_deck import TEMP, VDD


class SplitError(RuntimeError):
    pass


def sensed(text, cell):
    """the netlist with a sense source between VPWR and each pfet on it; returns (text, [(source, net, gate)])"""
    out, sensors, inside = [], [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words and words[0].lower() == ".ends":
            if inside and sensors:
                out += [f"vsense{k} VPWR sense{k} 0" for k in range(len(sensors))]
            inside = False
        elif inside and words and words[0][0] in "xX" and len(words) > 5 and "pfet" in words[5]:
            d, g, s = words[1], words[2], words[3]
            if "VPWR" in (d, s):
                k = len(sensors)
                other = s if d == "VPWR" else d
                if d == "VPWR":
                    words[1] = f"sense{k}"
                else:
                    words[3] = f"sense{k}"
                sensors.append((f"vsense{k}", other, g))
                line = " ".join(words)
        out.append(line)
    if not sensors:
        raise SplitError(f"{cell} has no pfet on VPWR")
    return "\n".join(out) + "\n", sensors


def split(netlist, cell, corner, bits, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, sensors = sensed(Path(netlist).read_text(), cell)
    local = folder / "sensed.spice"
    local.write_text(text)
    names = " ".join(f"i(v.xdut.{s})" for s, _, _ in sensors)
    deck = energy_scratch.deck(local, cell, corner, bits, "i.txt")
    deck = deck.replace("linearize i(vpwr)", f"linearize {names} i(vpwr)").replace("wrdata i.txt i(vpwr)", f"wrdata i.txt {names} i(vpwr)")
    flop_deck.simulate(folder, deck)
    data = np.loadtxt(folder / "i.txt")
    t = data[:, 0]
    t0 = energy_scratch.WARM * energy_scratch.PERIOD + 2.5e-9
    w = (t >= t0) & (t <= t0 + len(bits) * energy_scratch.PERIOD)
    if w.sum() < 1000:
        raise SplitError("the window holds too few points")
    per = 1e15 / len(bits)
    parts = [np.trapezoid(data[w, 1 + 2 * k], t[w]) * VDD * per for k in range(len(sensors))]
    total = -np.trapezoid(data[w, 1 + 2 * len(sensors)], t[w]) * VDD * per
    if abs(sum(parts) - total) > 0.01 * abs(total) + 0.01:
        raise SplitError(f"the parts add up to {sum(parts):.3f} fJ, VPWR gives {total:.3f} fJ")
    booked = {}
    for (_, net, gate), e in zip(sensors, parts):
        key = net.lower()
        booked.setdefault(key, [0.0, set()])
        booked[key][0] += e
        booked[key][1].add(gate.lower())
    return total, booked


def main():
    args = sys.argv[1:]
    if len(args) < 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    netlist, cell = args[0], args[1]
    corner = args[2] if len(args) > 2 else "tt"
    pattern = args[3] if len(args) > 3 else "0.1"
    if corner not in TEMP or pattern not in energy_scratch.PATTERNS:
        print(f"unknown corner {corner} or pattern {pattern}", file=sys.stderr)
        return 2
    with tempfile.TemporaryDirectory() as d:
        total, booked = split(netlist, cell, corner, energy_scratch.PATTERNS[pattern], d)
    print(f"| net charged | pfet gates | fJ per clock |")
    print("|---|---|---|")
    for net, (e, gates) in sorted(booked.items(), key=lambda kv: -kv[1][0]):
        print(f"| {net} | {' '.join(sorted(gates))} | {e:.2f} |")
    print(f"| VPWR total | | {total:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
