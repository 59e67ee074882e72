#!/usr/bin/env python3
"""RESET_B of ob_tspcffrn_1 released at the Liberty's removal after a stored value: at every entry of the
removal_rising table, and after each stored Q and each D at the assertion, Q must stay at 0 until the next
rising edge. At the entry that signoff's arcs check judges, a release 5% of CLK's ramp sooner must let the
edge move Q in some history, so that the table is not larger than the cell needs there."""
import math
import re
import sys
from pathlib import Path

import flop_deck
from flop_deck import SimulationError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from obrine.char.kit import LibertyError, read_liberty  # noqa: E402

CELL = "ob_tspcffrn_1"
PIN, RELATED = "RESET_B", "CLK"
# in any order, each on the deck's net of its own name
PORTS = ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q")
LIBERTY = "lib/obrine__{corner}.lib"

# (Q stored at the first edge, D while RESET_B falls); D is 1 at the edge under test in every history
HISTORIES = ((1, 1), (1, 0), (0, 1), (0, 0))

# signoff's arcs check tries the removal at the centre CLK slew and the first RESET_B slew, and a release
# 5% of CLK's 0-100% ramp before it (41.67 ps at tt, with CLK at 0.5 ns)
SHORT = 0.05

# times in ns. Held moves have 0.1 ns 0-100% ramps: CLK stores Q at 1.0 ns and falls at 2.5 ns, D takes
# the history's value at 3.0 ns, RESET_B falls at 4.0 ns with CLK low, and D rises under the reset at
# 4.5 ns. The edge under test and the release follow, GAP after D's move at the earliest.
HELD_RAMP = 0.1
STORE, CLK_FALL, D_SET, ASSERT, D_UP = 1.0, 2.5, 3.0, 4.0, 4.5
GAP = 0.5
SETTLE = 2.0
MAX_STEP_PS = 5


class BenchError(Exception):
    pass


def removal_table(path, cell=CELL):
    """(CLK slews, RESET_B slews, rows of removal, 20-80% share of a straight ramp) of the cell's
    removal_rising arc on RESET_B, in ns, rows by CLK slew"""
    try:
        library = read_liberty(path)
        if library.get("time_unit") != "1ns":
            raise BenchError(f"{path}: time_unit is {library.get('time_unit')!r}, not 1ns")
        lower = library.number("slew_lower_threshold_pct_rise")
        upper = library.number("slew_upper_threshold_pct_rise")
        if not 0 <= lower < upper <= 100:
            raise BenchError(f"{path}: rise slew thresholds {lower:g} and {upper:g}")
        pin = library.group("cell", cell).group("pin", PIN)
        arcs = [t for t in pin.groups("timing") if t.get("timing_type") == "removal_rising"]
        if len(arcs) != 1:
            raise BenchError(f"{path}: {cell} {PIN} has {len(arcs)} removal_rising arcs")
        if arcs[0].get("related_pin") != RELATED:
            raise BenchError(f"{path}: {cell} {PIN} removal is related to {arcs[0].get('related_pin')!r}")
        table = arcs[0].group("rise_constraint")
        template = library.group("lu_table_template", table.name)
        variables = (template.get("variable_1"), template.get("variable_2"))
        if variables != ("related_pin_transition", "constrained_pin_transition"):
            raise BenchError(f"{path}: template {table.name} has variables {variables}")
        clk, reset, rows = table.table()
    except LibertyError as e:
        raise BenchError(str(e)) from None
    if not clk or not reset:
        raise BenchError(f"{path}: {cell} {PIN} removal is not a two-dimensional table")
    for value in [*clk, *reset, *(v for row in rows for v in row)]:
        if not math.isfinite(value):
            raise BenchError(f"{path}: {cell} {PIN} removal holds {value}")
    if min(clk + reset) <= 0:
        raise BenchError(f"{path}: {cell} {PIN} removal has an index slew at or below 0")
    return clk, reset, rows, (upper - lower) / 100


def timeline(clk_ramp, reset_ramp, removal):
    """(edge, release, stop) in ns: the edge under test and the release at their 50% points"""
    edge = D_UP + HELD_RAMP / 2 + GAP + max(clk_ramp / 2, reset_ramp / 2 - removal)
    release = edge + removal
    stop = max(edge + clk_ramp / 2, release + reset_ramp / 2) + SETTLE
    return edge, release, stop


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def ramp(t50, before, after, width):
    return [(t50 - width / 2, before), (t50 + width / 2, after)]


def point_deck(header, netlist, ports, history, clk_ramp, reset_ramp, removal, vdd):
    """one history and one table entry; Q is measured before the assertion, before the edge under test
    and at its peak from that edge to the end"""
    stored, d_assert = history
    edge, release, stop = timeline(clk_ramp, reset_ramp, removal)
    clk = [(0, 0), *ramp(STORE, 0, vdd, HELD_RAMP), *ramp(CLK_FALL, vdd, 0, HELD_RAMP), *ramp(edge, 0, vdd, clk_ramp)]
    d = [(0, stored * vdd)]
    if d_assert != stored:
        d += ramp(D_SET, stored * vdd, d_assert * vdd, HELD_RAMP)
    if d_assert == 0:
        d += ramp(D_UP, 0, vdd, HELD_RAMP)
    reset = [(0, vdd), *ramp(ASSERT, vdd, 0, HELD_RAMP), *ramp(release, 0, vdd, reset_ramp)]
    start = edge - clk_ramp / 2
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"{CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return "\n".join([
        f"{CELL} removal after Q {stored} and D {d_assert}",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f"vpwr VPWR 0 {vdd}",
        f"vpb VPB 0 {vdd}",
        "vgnd VGND 0 0",
        "vnb VNB 0 0",
        f"vclk CLK 0 {pwl(clk)}",
        f"vd D 0 {pwl(d)}",
        f"vreset RESET_B 0 {pwl(reset)}",
        f"xdut {' '.join(ports)} {CELL}",
        "cload Q 0 5f",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop:.6g}n 0 {MAX_STEP_PS}p",
        f"meas tran q_stored find v(Q) at={ASSERT - HELD_RAMP:.6g}n",
        f"meas tran q_reset find v(Q) at={start:.6g}n",
        f"meas tran q_peak max v(Q) from={start:.6g}n to={stop:.6g}n",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def measured(output, name):
    m = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not m:
        raise BenchError(f"ngspice printed no {name}")
    try:
        value = float(m.group(1))
    except ValueError:
        raise BenchError(f"unparsed {name}: {m.group(0)}") from None
    if not math.isfinite(value):
        raise BenchError(f"unparsed {name}: {m.group(0)}")
    return value


def judge(history, q_stored, q_reset, q_peak, vdd):
    """True when Q stays under VDD/2 from the edge under test to the end; a history that did not store its
    value, or a reset that did not bring Q to 0, leaves the point undecided"""
    stored = history[0]
    if (q_stored > vdd / 2) != bool(stored):
        raise BenchError(f"Q is {q_stored:.3f} V before the assertion, so {stored} was not stored")
    if q_reset > vdd / 2:
        raise BenchError(f"Q is {q_reset:.3f} V under the reset before the edge")
    return q_peak <= vdd / 2


def summary(peaks, vdd):
    """(errors, greatest peak and its point) over {point: peak in V}"""
    if not peaks:
        raise BenchError("no point was run")
    worst = max(peaks, key=lambda k: peaks[k])
    return sum(peak > vdd / 2 for peak in peaks.values()), peaks[worst], worst


def short_entry(clk_slews):
    """(row, column) of the entry signoff's arcs check judges: the centre CLK slew, the first RESET_B slew"""
    if len(clk_slews) % 2 == 0:
        raise BenchError(f"{len(clk_slews)} CLK slews have no centre")
    return len(clk_slews) // 2, 0


def run(header, netlist, liberty, vdd, folder, report=print):
    """({(history, CLK slew, RESET_B slew): Q's peak in V} at every entry, {history: Q's peak in V} with the
    release SHORT of CLK's ramp before the removal at short_entry)"""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    clk_slews, reset_slews, rows, swing = removal_table(liberty)
    ports = flop_deck.ports(netlist, CELL)

    def peak(name, history, clk_slew, reset_slew, release):
        run_folder = Path(folder) / name
        run_folder.mkdir(parents=True, exist_ok=True)
        text = point_deck(header, netlist, ports, history, clk_slew / swing, reset_slew / swing, release, vdd)
        output = flop_deck.simulate(run_folder, text)
        got = {quantity: measured(output, quantity) for quantity in ("q_stored", "q_reset", "q_peak")}
        judge(history, got["q_stored"], got["q_reset"], got["q_peak"], vdd)
        report(f"stored Q {history[0]}, D {history[1]} at the assertion, CLK slew {clk_slew:g} ns, RESET_B slew "
               f"{reset_slew:g} ns, release {release * 1e3:.1f} ps after the edge: Q peaks at {got['q_peak']:.3f} V")
        return got["q_peak"]

    peaks, short = {}, {}
    for history in HISTORIES:
        for i, clk_slew in enumerate(clk_slews):
            for j, reset_slew in enumerate(reset_slews):
                peaks[(history, clk_slew, reset_slew)] = peak(f"q{history[0]}d{history[1]}_c{i}_r{j}", history,
                                                              clk_slew, reset_slew, rows[i][j])
    i, j = short_entry(clk_slews)
    for history in HISTORIES:
        release = rows[i][j] - SHORT * clk_slews[i] / swing
        short[history] = peak(f"q{history[0]}d{history[1]}_short", history, clk_slews[i], reset_slews[j], release)
    return peaks, short


def main(argv):
    try:
        header, netlist, folder, corner, vdd = flop_deck.signoff_settings(
            "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    except flop_deck.SettingError as e:
        print(f"ob_tspcffrn_1_removal: {e}", file=sys.stderr)
        return 2
    liberty = argv[1] if len(argv) > 1 else LIBERTY.format(corner=corner)
    try:
        peaks, short = run(header, netlist, liberty, vdd, folder, lambda line: print(line, flush=True))
        errors, peak, worst = summary(peaks, vdd)
        disturbed = summary(short, vdd)[0]
    except (BenchError, SimulationError, flop_deck.NetlistError, OSError) as e:
        print(f"ob_tspcffrn_1_removal: {e}", file=sys.stderr)
        return 1
    (stored, d_assert), clk_slew, reset_slew = worst
    print(f"greatest Q at stored Q {stored}, D {d_assert}, CLK slew {clk_slew:g} ns, RESET_B slew {reset_slew:g} ns")
    print(f"removal_points = {len(peaks)}")
    print(f"removal_q_peak_mv = {peak * 1e3:.1f}")
    print(f"removal_errors = {errors}")
    print(f"removal_short_disturbed = {disturbed}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
