#!/usr/bin/env python3
"""Pulse width at the latch enable of ob_plff_1 against the least ideal pulse that writes a copy of its latch."""
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import flop_deck
from flop_deck import SearchError, SimulationError, bisect

PORTS = ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")
# Magic writes inner nets in lower case, the schematic in upper case
ENABLE, ENABLE_BAR = "p", "pb"

STEPS = 10
BRACKET_PS = (0.0, 400.0)

# in-cell run: CLK rises at 1.05, 3.05 and 5.05 ns (50%), D moves mid low phase before the last, and the
# run ends short of the next edge
RAMP = 100e-12
EDGE = 5.05e-9
D_SET = 4.5e-9
CELL_END = 7e-9

# latch run: a long pulse writes the other value, D moves, then the pulse under test
PRESET = (0.2e-9, 1e-9)
D_MOVE = 1.6e-9
WRITE_START = 2e-9
SETTLE = 2e-9


class BenchError(Exception):
    pass


def read_netlist(path):
    """(cell, ports, elements) of the one subcircuit; an element is (kind, words, line)"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = []
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((no, raw))
    cell, ports, elements, ended = None, None, [], False
    for no, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        where = f"{path} line {no}"
        if head == ".subckt":
            if cell is not None:
                raise BenchError(f"{where}: a second .subckt")
            if len(words) < 3:
                raise BenchError(f"{where}: a .subckt with no ports")
            cell, ports = words[1], words[2:]
        elif cell is None or ended:
            raise BenchError(f"{where}: outside the subcircuit: {line}")
        elif head == ".ends":
            ended = True
        elif head.startswith("x"):
            if len(words) < 6 or not words[5].lower().startswith("sky130_fd_pr__"):
                raise BenchError(f"{where}: not a device line: {line}")
            elements.append(("device", words, line))
        elif head.startswith("c"):
            if len(words) < 4:
                raise BenchError(f"{where}: not a capacitor line: {line}")
            elements.append(("capacitor", words, line))
        else:
            raise BenchError(f"{where}: unread line: {line}")
    if cell is None:
        raise BenchError(f"{path}: no .subckt")
    if not ended:
        raise BenchError(f"{path}: {cell} has no .ends")
    if not any(kind == "device" for kind, _, _ in elements):
        raise BenchError(f"{path}: {cell} holds no device")
    if [p.lower() for p in ports] != [p.lower() for p in PORTS]:
        raise BenchError(f"{path}: {cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return cell, ports, elements


def latch_copy(cell, ports, elements):
    """(name, subcircuit text, removed devices) of the latch with P and PB as ports and their drivers removed"""
    nets = {}
    for kind, words, _ in elements:
        for net in words[1:5] if kind == "device" else words[1:3]:
            nets.setdefault(net.lower(), net)
    enables = []
    for net in (ENABLE, ENABLE_BAR):
        if net not in nets:
            raise BenchError(f"{cell} has no net {net.upper()}")
        enables.append(nets[net])

    kept, removed = [], []
    for kind, words, line in elements:
        if kind == "device" and {words[1].lower(), words[3].lower()} & {ENABLE, ENABLE_BAR}:
            removed.append(words[0])
        else:
            kept.append(line)
    gates = {words[2].lower() for kind, words, _ in elements if kind == "device" and words[0] not in removed}
    for net in (ENABLE, ENABLE_BAR):
        if net not in gates:
            raise BenchError(f"no gate of {cell} is left on {net.upper()}")

    name = f"{cell}_latch"
    text = "\n".join([f".subckt {name} {' '.join(ports + enables)}", *kept, f".ends {name}", ""])
    return name, text, removed


def ideal_pulse(start, width, rise, fall):
    """(time, fraction) points of a pulse width apart at 50%, with 0 to 100% edges rise and fall;
    a clipped triangle when narrow"""
    if width < 0:
        raise BenchError(f"a negative pulse width {width:.4g}")
    end = start + width + (rise + fall) / 2
    if width >= (rise + fall) / 2:
        return [(start, 0.0), (start + rise, 1.0), (end - fall, 1.0), (end, 0.0)]
    top = (start * fall + end * rise) / (rise + fall)
    return [(start, 0.0), (top, (end - start) / (rise + fall)), (end, 0.0)]


def supplies(vdd):
    return f"vpwr VPWR 0 {vdd}\nvpb VPB 0 {vdd}\nvgnd VGND 0 0\nvnb VNB 0 0"


def measured(output, name):
    """value, trig and targ of a measure line"""
    m = re.search(rf"^{name}\s*=\s*(\S+)(?:\s+targ=\s*(\S+)\s+trig=\s*(\S+))?", output, re.M)
    if not m:
        raise BenchError(f"ngspice printed no {name}")
    try:
        return tuple(float(v) if v is not None else None for v in m.groups())
    except ValueError:
        raise BenchError(f"unparsed {name}: {m.group(0)}")


def cell_deck(header, netlist, cell, value, vdd):
    """the latch starts at the other value, which D holds over two edges that bring the delay chain to
    its clocked state; D then moves, and the pulse fires at the third edge"""
    low, mid = 0.1 * vdd, 0.5 * vdd
    before, after = (0, vdd) if value else (vdd, 0)
    td = f"td={EDGE:.4e}"
    return "\n".join([
        f"{cell} pulse at P writing {value}",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        supplies(vdd),
        f"vclk CLK 0 PULSE(0 {vdd} 1n {RAMP} {RAMP} 0.9n 2n)",
        f"vd D 0 PWL(0 {before} {D_SET:.4e} {before} {D_SET + RAMP:.4e} {after})",
        f"xdut CLK D VGND VNB VPB VPWR Q {cell}",
        "cload Q 0 5f",
        f".ic v(xdut.m)={0 if value else vdd} v(xdut.qi)={vdd if value else 0}",
        ".control",
        "set num_threads=1",
        f"tran 1p {CELL_END:.4e} 0 5p",
        f"meas tran width trig v(xdut.p) val={mid} {td} rise=1 targ v(xdut.p) val={mid} {td} fall=1",
        f"meas tran rise trig v(xdut.p) val={low} {td} rise=1 targ v(xdut.p) val={mid} {td} rise=1",
        f"meas tran fall trig v(xdut.p) val={mid} {td} fall=1 targ v(xdut.p) val={low} {td} fall=1",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def cell_pulse(header, netlist, cell, value, vdd, folder):
    """{width, rise, fall} of P in s, as far as ngspice could measure them"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # a pulse too low or too short for a threshold leaves that measure undecided, not the run void
    allowed = ("measure  width", "measure  rise", "measure  fall")
    output = flop_deck.simulate(folder, cell_deck(header, netlist, cell, value, vdd), allowed)
    found = {}
    for quantity in ("width", "rise", "fall"):
        try:
            found[quantity], end, start = measured(output, quantity)
        except BenchError:
            continue
        if not (EDGE < start < end < CELL_END and found[quantity] > 0):
            raise BenchError(f"P's {quantity} writing {value} runs from {start:.4g} to {end:.4g} s, not after the edge")
    return found


def write_deck(header, latch, name, value, width, rise, fall, vdd):
    """rise and fall are P's 10-50% times; the ideal edges run 0 to 100% over time / 0.4"""
    edges = (rise / 0.4, fall / 0.4)
    points = [(0.0, 0.0)] + ideal_pulse(PRESET[0], PRESET[1], *edges) + ideal_pulse(WRITE_START, width, *edges)
    end = points[-1][0] + SETTLE
    enable = " ".join(f"{t:.6e} {vdd * x:.6g}" for t, x in points)
    enable_bar = " ".join(f"{t:.6e} {vdd * (1 - x):.6g}" for t, x in points)
    before, after = (0, vdd) if value else (vdd, 0)
    return "\n".join([
        f"{name} write {value} with a {width * 1e12:.3f} ps pulse",
        f".include {Path(header).resolve()}",
        f".include {Path(latch).resolve()}",
        supplies(vdd),
        "vclk CLK 0 0",
        f"vd D 0 PWL(0 {before} {D_MOVE:.4e} {before} {D_MOVE + 50e-12:.4e} {after})",
        f"venable P 0 PWL({enable})",
        f"venable_bar PB 0 PWL({enable_bar})",
        f"xlatch CLK D VGND VNB VPB VPWR Q P PB {name}",
        "cload Q 0 5f",
        ".control",
        "set num_threads=1",
        f"tran 1p {end:.6e} 0 5p",
        f"meas tran q_end find v(Q) at={end - 1e-12:.6e}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


class Latch:
    """the latch copy of one netlist, written once, run once a pulse"""

    def __init__(self, header, netlist, vdd, folder):
        self.header, self.vdd, self.folder = header, vdd, Path(folder)
        self.cell, ports, elements = read_netlist(netlist)
        self.name, text, self.removed = latch_copy(self.cell, ports, elements)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.path = self.folder / f"{self.name}.spice"
        self.path.write_text(text)

    def writes(self, value, width, rise, fall, run):
        """Q ends at value after a pulse of width s; run names the run's folder"""
        folder = self.folder / run
        folder.mkdir(exist_ok=True)
        deck = write_deck(self.header, self.path, self.name, value, width, rise, fall, self.vdd)
        q = measured(flop_deck.simulate(folder, deck), "q_end")[0]
        return q > self.vdd / 2 if value else q < self.vdd / 2

    def min_write_pulse(self, value, rise, fall):
        """least width in s that writes value, to within the bracket over 2**STEPS"""
        lo, hi = (w * 1e-12 for w in BRACKET_PS)
        return bisect(lambda w: self.writes(value, w, rise, fall, f"write{value}"), lo, hi, STEPS)


def summary(widths_ps, writes_ps):
    """the lesser pulse, the greater write pulse and their ratio, over both written values"""
    if set(widths_ps) != {0, 1} or set(writes_ps) != {0, 1}:
        raise BenchError("figures for both values are needed")
    width, write = min(widths_ps.values()), max(writes_ps.values())
    if not write > 0:
        raise BenchError(f"a minimum write pulse of {write:.4g} ps")
    return {"pulse_width_ps": width, "min_write_pulse_ps": write, "pulse_margin": width / write}


def run(header, netlist, vdd, folder, report=lambda name, value: None):
    """every figure, each passed to report once decided"""
    folder = Path(folder)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    latch = Latch(header, netlist, vdd, folder / "latch")
    figures = {}

    def decided(name, value):
        figures[name] = value
        report(name, value)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {v: pool.submit(cell_pulse, header, netlist, latch.cell, v, vdd, folder / f"cell{v}") for v in (1, 0)}
        found = {v: job.result() for v, job in jobs.items()}
    for value, pulse in found.items():
        for quantity, seconds in pulse.items():
            decided(f"pulse_width_{value}_ps" if quantity == "width" else f"p_{quantity}_10_50_{value}_ps", seconds * 1e12)
    if all("width" in pulse for pulse in found.values()):
        decided("pulse_width_ps", min(pulse["width"] for pulse in found.values()) * 1e12)
    missing = [f"P's {q} writing {v}" for v, pulse in found.items()
               for q in ("width", "rise", "fall") if q not in pulse]
    if missing:
        raise BenchError(f"undecided: {', '.join(missing)}")
    pulses = {v: (p["width"], p["rise"], p["fall"]) for v, p in found.items()}

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {v: pool.submit(latch.min_write_pulse, v, rise, fall) for v, (_, rise, fall) in pulses.items()}
        writes = {v: job.result() for v, job in jobs.items()}
    for value, width in writes.items():
        decided(f"min_write_pulse_{value}_ps", width * 1e12)
    overall = summary({v: p[0] * 1e12 for v, p in pulses.items()}, {v: w * 1e12 for v, w in writes.items()})
    decided("min_write_pulse_ps", overall["min_write_pulse_ps"])
    decided("pulse_margin", overall["pulse_margin"])
    return figures, pulses, latch


def main(argv):
    env = os.environ
    try:
        header, netlist, folder = (env[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(env["SIGNOFF_VDD"])
    except KeyError as e:
        print(f"ob_plff_1_pulse: {e.args[0]} is not set", file=sys.stderr)
        return 2
    except ValueError:
        print(f"ob_plff_1_pulse: SIGNOFF_VDD is {env['SIGNOFF_VDD']!r}", file=sys.stderr)
        return 2

    def report(name, value):
        print(f"{name} = {value:.4f}" if name == "pulse_margin" else f"{name} = {value:.2f}", flush=True)

    try:
        run(header, netlist, vdd, folder, report)
    except (BenchError, SearchError, SimulationError, OSError, subprocess.TimeoutExpired) as e:
        print(f"ob_plff_1_pulse: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
