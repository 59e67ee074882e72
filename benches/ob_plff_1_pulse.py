#!/usr/bin/env python3
"""Pulse width at P, the latch enable of ob_plff_1, against the least P that writes a copy of its latch when
the copy's own enable driver turns an ideal PB pulse with PB's edges into P."""
import concurrent.futures
import math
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
BRACKET_PS = (0.0, 800.0)

# in-cell run: CLK rises at 1.05, 3.05 and 5.05 ns (50%), D moves mid low phase before the last, and the
# run ends short of the next edge; the measures start with the last edge's ramp
RAMP = 100e-12
EDGE = 5.05e-9
FIRE = EDGE - RAMP / 2
D_SET = 4.5e-9
CELL_END = 7e-9

# quantity: label, figure, then trigger and target as (net, fraction of VDD, crossing)
CELL_MEASURES = {
    "width": ("P's width", "pulse_width_{}_ps", (ENABLE, 0.5, "rise"), (ENABLE, 0.5, "fall")),
    "rise": ("P's rise", "p_rise_10_50_{}_ps", (ENABLE, 0.1, "rise"), (ENABLE, 0.5, "rise")),
    "fall": ("P's fall", "p_fall_10_50_{}_ps", (ENABLE, 0.5, "fall"), (ENABLE, 0.1, "fall")),
    "pb_width": ("PB's width", "pb_width_{}_ps", (ENABLE_BAR, 0.5, "fall"), (ENABLE_BAR, 0.5, "rise")),
    "pb_fall": ("PB's fall", "pb_fall_20_80_{}_ps", (ENABLE_BAR, 0.8, "fall"), (ENABLE_BAR, 0.2, "fall")),
    "pb_rise": ("PB's rise", "pb_rise_20_80_{}_ps", (ENABLE_BAR, 0.2, "rise"), (ENABLE_BAR, 0.8, "rise")),
}

# latch run: a long PB pulse writes the other value, D moves, then the pulse under test
PRESET = (0.2e-9, 1e-9)
GAP = 0.4e-9
D_RAMP = 50e-12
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
    """(name, subcircuit text, removed devices) of the cell without PB's drivers, with PB as a port"""
    nets = {}
    for kind, words, _ in elements:
        for net in words[1:5] if kind == "device" else words[1:3]:
            nets.setdefault(net.lower(), net)
    for net in (ENABLE, ENABLE_BAR):
        if net not in nets:
            raise BenchError(f"{cell} has no net {net.upper()}")

    kept, removed = [], []
    for kind, words, line in elements:
        if kind == "device" and ENABLE_BAR in (words[1].lower(), words[3].lower()):
            removed.append(words[0])
        else:
            kept.append(line)
    gates = {words[2].lower() for kind, words, _ in elements if kind == "device" and words[0] not in removed}
    if ENABLE_BAR not in gates:
        raise BenchError(f"no gate of {cell} is left on {ENABLE_BAR.upper()}")

    name = f"{cell}_latch"
    text = "\n".join([f".subckt {name} {' '.join([*ports, nets[ENABLE_BAR]])}", *kept, f".ends {name}", ""])
    return name, text, removed


def ideal_pulse(start, width, lead, trail):
    """(time, fraction) points of a pulse width apart at 50%, with 0 to 100% edges lead and trail;
    a clipped triangle when narrow"""
    if width < 0:
        raise BenchError(f"a negative pulse width {width:.4g}")
    end = start + width + (lead + trail) / 2
    if width >= (lead + trail) / 2:
        return [(start, 0.0), (start + lead, 1.0), (end - trail, 1.0), (end, 0.0)]
    top = (start * trail + end * lead) / (lead + trail)
    return [(start, 0.0), (top, (end - start) / (lead + trail)), (end, 0.0)]


def supplies(vdd):
    return f"vpwr VPWR 0 {vdd}\nvpb VPB 0 {vdd}\nvgnd VGND 0 0\nvnb VNB 0 0"


def measured(output, name):
    """value, targ and trig of a measure line, the last two None for a find; None when ngspice printed none"""
    m = re.search(rf"^{name}\s*=\s*(\S+)(?:\s+targ=\s*(\S+)\s+trig=\s*(\S+))?", output, re.M)
    if not m:
        return None
    try:
        found = tuple(float(v) if v is not None else None for v in m.groups())
    except ValueError:
        raise BenchError(f"unparsed {name}: {m.group(0)}")
    if not math.isfinite(found[0]):
        raise BenchError(f"unparsed {name}: {m.group(0)}")
    return found


def interval(output, name):
    """value, targ and trig of a trig-targ measure; None when ngspice printed none"""
    found = measured(output, name)
    if found is not None and None in found:
        raise BenchError(f"{name} has no targ and trig: {found[0]:.4g}")
    return found


def cell_deck(header, netlist, cell, value, vdd):
    """the latch starts at the other value, which D holds over two edges that bring the delay chain to
    its clocked state; D then moves, and the pulse fires at the third edge"""
    before, after = (0, vdd) if value else (vdd, 0)
    measures = []
    for quantity, (_, _, *ends) in CELL_MEASURES.items():
        trig, targ = (f"v(xdut.{net}) val={x * vdd:.4g} td={FIRE:.4e} {crossing}=1" for net, x, crossing in ends)
        measures.append(f"meas tran {quantity} trig {trig} targ {targ}")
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
        *measures,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def cell_pulse(header, netlist, cell, value, vdd, folder):
    """{quantity: s} of CELL_MEASURES, as far as ngspice could measure them"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # a pulse too low or too short for a threshold leaves that measure undecided, not the run void
    allowed = tuple(f"measure  {quantity} " for quantity in CELL_MEASURES)
    output = flop_deck.simulate(folder, cell_deck(header, netlist, cell, value, vdd), allowed)
    pulse = {}
    for quantity, (label, *_) in CELL_MEASURES.items():
        found = interval(output, quantity)
        if found is None:
            continue
        seconds, end, start = found
        if not (FIRE < start < end < CELL_END and seconds > 0):
            raise BenchError(f"{label} writing {value} runs from {start:.4g} to {end:.4g} s, not after the edge")
        pulse[quantity] = seconds
    return pulse


def write_deck(header, latch, name, value, width, fall, rise, vdd):
    """(deck, start of the pulse under test, end of the run); PB pulses low for width at 50% on straight
    ramps whose 20-80% times are fall and rise"""
    edges = (fall / 0.6, rise / 0.6)
    preset = ideal_pulse(PRESET[0], PRESET[1], *edges)
    d_move = preset[-1][0] + GAP
    start = d_move + D_RAMP + GAP
    points = [(0.0, 0.0)] + preset + ideal_pulse(start, width, *edges)
    end = points[-1][0] + SETTLE
    enable_bar = " ".join(f"{t:.6e} {vdd * (1 - x):.6g}" for t, x in points)
    before, after = (0, vdd) if value else (vdd, 0)
    p_at = f"v(xlatch.{ENABLE}) val={0.5 * vdd} td={start:.6e}"
    return "\n".join([
        f"{name} write {value} with a {width * 1e12:.3f} ps pulse on PB",
        f".include {Path(header).resolve()}",
        f".include {Path(latch).resolve()}",
        supplies(vdd),
        "vclk CLK 0 0",
        f"vd D 0 PWL(0 {before} {d_move:.6e} {before} {d_move + D_RAMP:.6e} {after})",
        f"venable_bar PB 0 PWL({enable_bar})",
        f"xlatch CLK D VGND VNB VPB VPWR Q PB {name}",
        "cload Q 0 5f",
        ".control",
        "set num_threads=1",
        f"tran 1p {end:.6e} 0 5p",
        f"meas tran q_end find v(Q) at={end - 1e-12:.6e}",
        f"meas tran p_width trig {p_at} rise=1 targ {p_at} fall=1",
        "quit",
        ".endc",
        ".end",
        "",
    ]), start, end


class Latch:
    """the latch copy of one netlist, written once, run once a pulse"""

    def __init__(self, header, netlist, vdd, folder):
        self.header, self.vdd, self.folder = header, vdd, Path(folder)
        self.cell, ports, elements = read_netlist(netlist)
        self.name, text, self.removed = latch_copy(self.cell, ports, elements)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.path = self.folder / f"{self.name}.spice"
        self.path.write_text(text)

    def writes(self, value, width, fall, rise, run):
        """(Q ends at value, P's width at 50% in s or None) after a PB pulse of width s; run names the run's folder"""
        folder = self.folder / run
        folder.mkdir(exist_ok=True)
        deck, start, end = write_deck(self.header, self.path, self.name, value, width, fall, rise, self.vdd)
        output = flop_deck.simulate(folder, deck, ("measure  p_width ",))
        q = measured(output, "q_end")
        if q is None:
            raise BenchError(f"ngspice printed no q_end in {folder}")
        p = interval(output, "p_width")
        if p is not None and not (start < p[2] < p[1] < end and p[0] > 0):
            raise BenchError(f"P's width writing {value} runs from {p[2]:.4g} to {p[1]:.4g} s, not after the pulse")
        passed = q[0] > self.vdd / 2 if value else q[0] < self.vdd / 2
        return passed, p[0] if p else None

    def min_write_pulse(self, value, fall, rise):
        """(least PB width that writes value, to within the bracket over 2**STEPS, and P's width there) in s"""
        runs = {}

        def passes(width):
            runs[width] = self.writes(value, width, fall, rise, f"write{value}")
            return runs[width][0]

        lo, hi = (w * 1e-12 for w in BRACKET_PS)
        least = bisect(passes, lo, hi, STEPS)
        p_width = runs[least][1]
        if p_width is None:
            raise BenchError(f"P does not cross 50% at {least * 1e12:.2f} ps on PB, the least that writes {value}")
        return least, p_width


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
        pulses = {v: job.result() for v, job in jobs.items()}
    for value, pulse in pulses.items():
        for quantity, seconds in pulse.items():
            decided(CELL_MEASURES[quantity][1].format(value), seconds * 1e12)
    if all("width" in pulse for pulse in pulses.values()):
        decided("pulse_width_ps", min(pulse["width"] for pulse in pulses.values()) * 1e12)
    missing = [f"{label} writing {v}" for v, pulse in pulses.items()
               for quantity, (label, *_) in CELL_MEASURES.items() if quantity not in pulse]
    if missing:
        raise BenchError(f"undecided: {', '.join(missing)}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {v: pool.submit(latch.min_write_pulse, v, p["pb_fall"], p["pb_rise"]) for v, p in pulses.items()}
        writes = {v: job.result() for v, job in jobs.items()}
    for value, (pb_width, p_width) in writes.items():
        decided(f"min_write_pb_{value}_ps", pb_width * 1e12)
        decided(f"min_write_pulse_{value}_ps", p_width * 1e12)
    overall = summary({v: p["width"] * 1e12 for v, p in pulses.items()}, {v: w[1] * 1e12 for v, w in writes.items()})
    decided("min_write_pulse_ps", overall["min_write_pulse_ps"])
    decided("pulse_margin", overall["pulse_margin"])
    return figures, pulses, latch


def main(argv):
    try:
        header, netlist, folder, vdd = flop_deck.signoff_settings("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                                                  "SIGNOFF_VDD")
    except flop_deck.SettingError as e:
        print(f"ob_plff_1_pulse: {e}", file=sys.stderr)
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
