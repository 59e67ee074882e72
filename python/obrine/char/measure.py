"""Characterisation of one flop at one corner in one ngspice session: tables, searches and the JSON."""
import functools
import json
import os
import re
import time
from pathlib import Path

from . import index, judge, spice

CORNERS = {
    "tt_025C_1v80": {"process": "tt", "vdd": 1.8, "temp": 25},
    "ss_100C_1v80": {"process": "ss", "vdd": 1.8, "temp": 100},
}
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": 0, "VNB": 0}

# times in ns and capacitance in pF throughout; ngspice takes and gives seconds and farads
SWING = 0.6  # a 20-80% slew is 0.6 of its straight 0-100% ramp
STEPS = 10
MAX_STEP_PS = 5
# searches judge 50% crossings alone; on ob_tspcff_1 they came within 3 ps of a 5 ps step in a third of the time
SEARCH_STEP_PS = 20
# a removal release races Y's discharge: on ob_tspcffrn_1 at tt, after a stored 1, a release 7.9 ps after a
# 0.01 ns edge kept Q at 0 at a 20 ps step and let the edge set Q at 5 ps and at 1 ps
REMOVAL_STEP_PS = MAX_STEP_PS
RAIL = 0.05  # Q within this fraction of VDD of its rail before an edge
HELD_RAMP = 0.1  # 0-100% ramp of an input that a point does not sweep
LEAD = 0.5  # from the operating point to the first ramp
LONG = 2.0  # long before or after an edge
SETTLE = 1.5
SETTLE_PER_PF = 60.0
CONSTRAINT_LOAD = 0.005
LEAKAGE_HOLD = 20000.0
LEAKAGE_WINDOW = 10000.0
LEAKAGE_STEP_PS = 1000
STEP_RETRIES = 60
TAIL = 0.001  # past the last measured instant, which rounding would otherwise put outside the run
# removal's histories before the edge under test, with D at 1 there: a CLK pulse under the reset, which
# discharges the dynamic node Y; RESET_B low from the operating point, which leaves Y part-charged; and
# (Q stored, D) with RESET_B asserted while CLK is low, where a stored 1 or a D of 1 leaves Y precharged
REMOVAL_HISTORIES = ("pulsed", "powered", (1, 1), (1, 0), (0, 1))


class CharError(RuntimeError):
    pass


def seconds(t):
    return f"{t * 1e-9:.9e}"


def settle(load):
    """time for Q to reach its rail after it crosses, into load"""
    return SETTLE + SETTLE_PER_PF * load


class Wave:
    """a PWL source in ns and V, built from ramps in time order"""

    def __init__(self, level):
        self.points = [(0.0, level)]

    @property
    def level(self):
        return self.points[-1][1]

    def move(self, t50, level, ramp):
        """a straight ramp to level whose 50% point is t50"""
        start = t50 - ramp / 2
        if not start > self.points[-1][0]:
            raise CharError(f"a ramp at {t50:.4f} ns overlaps the wave before it")
        self.points += [(start, self.level), (t50 + ramp / 2, level)]

    def pulse(self, t50, width, level, ramp):
        """a pulse to level, width apart at 50%, clipped to a triangle when narrower than its ramps"""
        if width < 0:
            raise CharError(f"a pulse of {width:.4f} ns")
        base = self.level
        if width >= ramp:
            self.move(t50, level, ramp)
            self.move(t50 + width, base, ramp)
            return
        start = t50 - ramp / 2
        if not start > self.points[-1][0]:
            raise CharError(f"a pulse at {t50:.4f} ns overlaps the wave before it")
        peak = base + (level - base) * (0.5 + width / (2 * ramp))
        self.points += [(start, base), (t50 + width / 2, peak), (t50 + width + ramp / 2, base)]

    def vector(self):
        return " ".join(f"{seconds(t)} {v:.6g}" for t, v in self.points)


class Script:
    """inputs moved one at a time, each move followed by a gap in which the cell settles"""

    def __init__(self, levels, gap):
        self.waves = {pin: Wave(level) for pin, level in levels.items()}
        self.time, self.gap = LEAD, gap

    def level(self, pin):
        return self.waves[pin].level

    def move(self, pin, level, ramp):
        """(start, end) of the move and its gap"""
        start = self.time
        self.waves[pin].move(start + ramp / 2, level, ramp)
        self.time = start + ramp + self.gap
        return start, self.time

    def wait(self, time):
        self.time += time


class Cell:
    """a flop's description and netlist, held to each other"""

    def __init__(self, name, description, netlist):
        for path in (description, netlist):
            if not Path(path).is_file():
                raise CharError(f"{path} is missing")
        self.name, self.netlist = name, Path(netlist).resolve()
        text = json.loads(Path(description).read_text())
        if text.get("cell") != name:
            raise CharError(f"{description} describes {text.get('cell')}, not {name}")
        self.pins = [p["name"] for p in text["pins"]]
        self.inputs = [p["name"] for p in text["pins"] if p["direction"] == "input"]
        outputs = [p["name"] for p in text["pins"] if p["direction"] == "output"]
        if outputs != ["Q"]:
            raise CharError(f"{name} has outputs {outputs}, not Q alone")
        supplies = [p["name"] for p in text["pins"] if p["direction"] == "inout"]
        if sorted(supplies) != sorted(SUPPLIES):
            raise CharError(f"{name} has supply pins {supplies}")

        ff = text.get("ff") or {}
        self.clock, self.data, self.state = ff.get("clocked_on"), ff.get("next_state"), ff.get("state")
        if self.clock != "CLK" or self.data != "D" or not self.state:
            raise CharError(f"{name}: only a flop clocked on CLK rising with next_state D is characterised")
        clear = ff.get("clear")
        self.reset = None
        if clear is not None:
            if not re.fullmatch(r"!\w+", clear) or clear[1:] not in self.inputs:
                raise CharError(f"{name}: clear {clear!r} is not an active-low input")
            self.reset = clear[1:]
        if ff.get("preset") is not None:
            raise CharError(f"{name}: a preset is not characterised")
        expected = {"CLK", "D"} | ({self.reset} if self.reset else set())
        if set(self.inputs) != expected:
            raise CharError(f"{name} has inputs {self.inputs}, not {sorted(expected)}")

        ports = self.ports()
        if ports != self.pins:
            raise CharError(f"{self.netlist}: .subckt {name} has ports {' '.join(ports)}, "
                            f"the description {' '.join(self.pins)}")

    def ports(self):
        found = []
        for line in self.netlist.read_text().splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == self.name:
                found.append(words[2:])
        if len(found) != 1:
            raise CharError(f"{self.netlist} has {len(found)} .subckt {self.name}")
        return found[0]


def deck(cell, corner):
    c = CORNERS[corner]
    lines = [
        f"{cell.name} characterisation at {corner}",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {c['process']}",
        f".temp {c['temp']}",
        ".options noinit",
        f".include {cell.netlist}",
    ]
    for pin, level in SUPPLIES.items():
        lines.append(f"v{pin.lower()} {pin} 0 {c['vdd'] if level == 'vdd' else 0}")
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin} 0 PWL(0 0 1n 0)")
    lines += [f"xdut {' '.join(cell.pins)} {cell.name}", f"cload Q 0 {CONSTRAINT_LOAD}p", ".end", ""]
    return "\n".join(lines)


class Characteriser:
    def __init__(self, cell, corner, folder, budget=None):
        if corner not in CORNERS:
            raise CharError(f"unknown corner {corner}")
        self.cell, self.corner = cell, corner
        self.vdd = CORNERS[corner]["vdd"]
        self.half = self.vdd / 2
        self.index, self.index_source = index.read(corner)
        self.folder = Path(folder)
        self.budget = budget if budget is not None else self.plan()
        self.session = None
        self.settled = {}
        self.retries = 0

    def plan(self):
        """transients of every stage, the cell's budget"""
        searches = 4 * 9 + 6 + 6
        delays = 49
        if self.cell.reset:
            searches += (1 + len(REMOVAL_HISTORIES)) * 9 + 6
            delays += 49
        inputs = len(self.cell.inputs)
        return 1 + inputs + delays + searches * (STEPS + 2) + inputs * 7 + STEP_RETRIES

    def start(self):
        self.session = spice.Session(self.folder, deck(self.cell, self.corner), self.budget)

    # one transient

    def run(self, waves, load, stop, measures, allowed=(), max_step=MAX_STEP_PS):
        """{name: value}, times in ns from 0, None for an allowed measure that failed"""
        missing = set(self.cell.inputs) - set(waves)
        if missing:
            raise CharError(f"no wave for {', '.join(sorted(missing))}")
        commands = ["reset"]
        for pin in self.cell.inputs:
            commands.append(f"alter @v{pin.lower()}[pwl] = [ {waves[pin].vector()} ]")
        commands.append(f"alter cload = {load * 1e-12:.6e}")
        try:
            got = self.session.point(commands + [f"tran 1p {seconds(stop + TAIL)} 0 {max_step}p"], measures, allowed)
        except spice.StepError:
            # ngspice 45 can stall at a PWL corner that falls just beside one of its own steps (seen at
            # 26.77083333 ns on a 5 ps step); the same point runs once more on a 4/5 step
            self.retries += 1
            if self.retries > STEP_RETRIES:
                raise
            got = self.session.point(commands + [f"tran 1p {seconds(stop + TAIL)} 0 {max_step * 0.8:g}p"],
                                     measures, allowed)
        # times come back in ns, every other measure as ngspice gives it
        return {k: v * 1e9 if v is not None and k.startswith("t") else v for k, v in got.items()}

    def rail(self, value, level, where):
        """Q at level's rail, within RAIL of VDD"""
        target = self.vdd if level else 0.0
        if abs(value - target) > RAIL * self.vdd:
            raise CharError(f"Q is {value:.3f} V {where}, not settled at {target:g} V")

    def crossing(self, level, direction, start, number=1):
        return f"when v(Q)={level:.6g} {direction}={number} from={seconds(start)}"

    def edge(self, start, value, case):
        """measures of Q's 50%, 20% and 80% crossings toward value after start"""
        direction = "rise" if value else "fall"
        return {f"t{level}_{case}": self.crossing(level / 100 * self.vdd, direction, start) for level in (50, 20, 80)}

    def energy(self, start, end, case):
        """the charge that each supply delivers from start to end"""
        return {f"q_{pin.lower()}_{case}": f"integ i(v{pin.lower()}) from={seconds(start)} to={seconds(end)}"
                for pin, level in SUPPLIES.items() if level == "vdd"}

    def internal(self, got, case, window, state):
        """supply energy in pJ less the leakage of the state over the window; the reset is inactive
        unless the state gives it"""
        if self.cell.reset and self.cell.reset not in state:
            state = {**state, self.cell.reset: 1}
        supplied = -sum(self.vdd * got[f"q_{pin.lower()}_{case}"] for pin, level in SUPPLIES.items() if level == "vdd")
        return supplied * 1e12 - self.leakage[self.when(**state)] * (window[1] - window[0]) * 1e-6

    def when(self, **levels):
        """a Liberty condition on the given inputs, in pin order, and Q"""
        words = [pin for pin in self.cell.inputs + ["Q"] if pin in levels]
        unknown = set(levels) - set(words)
        if unknown:
            raise CharError(f"{self.cell.name} has no pin {', '.join(sorted(unknown))}")
        return "&".join(("" if levels[pin] else "!") + pin for pin in words)

    # delay tables

    def delay_point(self, slew, load):
        """CLK to Q rise and fall, their transitions and internal energies; one transient capturing a 1
        then a 0"""
        ramp, phase = slew / SWING, slew / SWING + settle(load)
        edges = [LEAD + ramp / 2 + k * 2 * phase for k in range(3)]
        clk, d = Wave(0.0), Wave(0.0)
        for e in edges:
            clk.move(e, self.vdd, ramp)
            clk.move(e + phase, 0.0, ramp)
        d.move(edges[0] + 1.5 * phase, self.vdd, HELD_RAMP)
        d.move(edges[1] + 1.5 * phase, 0.0, HELD_RAMP)
        stop = edges[2] + phase - ramp
        windows = {"rise": (edges[1] - ramp / 2, edges[1] + phase - ramp / 2), "fall": (edges[2] - ramp / 2, stop)}
        measures = {
            "v_before_rise": f"find v(Q) at={seconds(windows['rise'][0])}",
            "v_before_fall": f"find v(Q) at={seconds(windows['fall'][0])}",
            "v_end": f"find v(Q) at={seconds(stop)}",
            **self.edge(windows["rise"][0], 1, "rise"),
            **self.edge(windows["fall"][0], 0, "fall"),
            **self.energy(*windows["rise"], "rise"),
            **self.energy(*windows["fall"], "fall"),
        }
        where = f"at CLK slew {slew} ns, load {load} pF"
        got = self.run(self.waves(CLK=clk, D=d), load, stop, measures, allowed=self.crossings(measures))
        self.captured(got, ("rise", "fall"), where)
        self.rail(got["v_before_rise"], 0, f"before the rising capture {where}")
        self.rail(got["v_before_fall"], 1, f"before the falling capture {where}")
        self.rail(got["v_end"], 0, f"at the end of the run {where}")
        # half the load's C V^2 at each edge, as the kit's tables take it
        switching = 0.5 * load * self.vdd ** 2
        before = {"rise": {"CLK": 0, "D": 1, "Q": 0}, "fall": {"CLK": 0, "D": 0, "Q": 1}}
        energy = {k: self.internal(got, k, windows[k], before[k]) - switching for k in ("rise", "fall")}
        return {
            "cell_rise": got["t50_rise"] - edges[1],
            "cell_fall": got["t50_fall"] - edges[2],
            "rise_transition": got["t80_rise"] - got["t20_rise"],
            "fall_transition": got["t20_fall"] - got["t80_fall"],
            "rise_power": energy["rise"],
            "fall_power": energy["fall"],
        }

    def clear_point(self, slew, load):
        """RESET_B fall to Q fall, Q's fall transition and the internal energy, each the greater of
        CLK low and CLK high"""
        ramp, phase = slew / SWING, max(slew / SWING, HELD_RAMP) + settle(load)
        clk, d, reset = Wave(0.0), Wave(self.vdd), Wave(self.vdd)
        first = LEAD + HELD_RAMP / 2
        clk.move(first, self.vdd, HELD_RAMP)
        clk.move(first + phase, 0.0, HELD_RAMP)
        low = first + 2 * phase
        reset.move(low, 0.0, ramp)
        reset.move(low + phase, self.vdd, ramp)
        second = low + 2 * phase
        clk.move(second, self.vdd, HELD_RAMP)
        high = second + phase
        reset.move(high, 0.0, ramp)
        stop = high + phase
        asserted = {"low": low, "high": high}
        windows = {"low": (low - ramp / 2, low + phase - ramp / 2), "high": (high - ramp / 2, stop)}
        measures = {"v_end": f"find v(Q) at={seconds(stop)}"}
        for case, t in asserted.items():
            measures[f"v_before_{case}"] = f"find v(Q) at={seconds(t - ramp / 2)}"
            measures.update(self.edge(t - ramp / 2, 0, case))
            measures.update(self.energy(*windows[case], case))
        where = f"at {self.cell.reset} slew {slew} ns, load {load} pF"
        got = self.run(self.waves(CLK=clk, D=d, **{self.cell.reset: reset}), load, stop, measures,
                       allowed=self.crossings(measures))
        self.captured(got, asserted, where)
        for case in asserted:
            self.rail(got[f"v_before_{case}"], 1, f"before {self.cell.reset} falls with CLK {case} {where}")
        self.rail(got["v_end"], 0, f"at the end of the run {where}")
        switching = 0.5 * load * self.vdd ** 2
        before = {"low": {"CLK": 0, "D": 1, "Q": 1}, "high": {"CLK": 1, "D": 1, "Q": 1}}
        delay = {case: got[f"t50_{case}"] - t for case, t in asserted.items()}
        transition = {case: got[f"t20_{case}"] - got[f"t80_{case}"] for case in asserted}
        energy = {case: self.internal(got, case, windows[case], before[case]) - switching for case in asserted}
        return {"cell_fall": judge.greatest(delay)[1], "fall_transition": judge.greatest(transition)[1],
                "fall_power": judge.greatest(energy)[1]}

    def crossings(self, measures):
        return {name for name in measures if name.startswith("t")}

    def captured(self, got, cases, where):
        for case in cases:
            missing = [f"{level}%" for level in (20, 50, 80) if got[f"t{level}_{case}"] is None]
            if missing:
                raise CharError(f"Q never crosses {', '.join(missing)} of VDD in the {case} capture {where}")

    def waves(self, **given):
        """every input's wave, with the reset held inactive where not given"""
        waves = dict(given)
        if self.cell.reset and self.cell.reset not in waves:
            waves[self.cell.reset] = Wave(self.vdd)
        return waves

    def table(self, point, keys):
        """{key: [[slew x load]]}, the slews of the delay index"""
        tables = {k: [] for k in keys}
        for slew in self.index["slew"]:
            rows = [point(slew, load) for load in self.index["load"]]
            for k in keys:
                tables[k].append([round(r[k], 6) for r in rows])
        return tables

    # capture searches

    def capture(self, waves, stop, edge, ramp, value, settled):
        """judge one capture of value at edge, after Q held the other value"""
        start = edge - ramp / 2
        direction = "rise" if value else "fall"
        measures = {
            "v_before": f"find v(Q) at={seconds(start)}",
            "t_cross": self.crossing(self.half, direction, start),
            "t_recross": self.crossing(self.half, "cross", start, 2),
        }
        got = self.run(waves, CONSTRAINT_LOAD, stop, measures, allowed=("t_cross", "t_recross"),
                       max_step=SEARCH_STEP_PS)
        self.rail(got["v_before"], 1 - value, f"before the edge at {edge:.4f} ns")
        delay = None if got["t_cross"] is None else got["t_cross"] - edge
        if settled is None:
            if delay is None or got["t_recross"] is not None:
                raise CharError(f"no settled capture of {value} at the edge at {edge:.4f} ns")
            return delay
        return judge.capture(settled, delay, got["t_recross"])

    def search(self, point, fail, succeed):
        """least passing offset; point(offset, settled) judges, and the passing end is run first and
        gives the settled delay"""
        settled = point(succeed, None)
        cache = {succeed: True}

        def passes(offset):
            if offset not in cache:
                cache[offset] = point(offset, settled)
            return cache[offset]

        return judge.bisect(passes, fail, succeed, STEPS), settled

    def constraint_timeline(self, clk_ramp, pin_ramp, span):
        """(first edge, edge under test, stop) for a pin that moves within span of the edge under test"""
        first = LEAD + clk_ramp / 2
        edge = first + clk_ramp / 2 + LONG + span + 1.5 * pin_ramp + clk_ramp / 2
        edge = max(edge, first + 2 * clk_ramp + 2 * LONG)
        stop = edge + span + pin_ramp / 2 + LONG + clk_ramp / 2 + settle(CONSTRAINT_LOAD)
        return first, edge, stop

    def clock(self, first, edge, ramp):
        """CLK pulses at first, unless it is None, and at edge"""
        clk = Wave(0.0)
        if first is not None:
            clk.move(first, self.vdd, ramp)
            clk.move(first + ramp + LONG, 0.0, ramp)
        clk.move(edge, self.vdd, ramp)
        clk.move(edge + ramp + LONG, 0.0, ramp)
        return clk

    def setup(self, clk_slew, d_slew, value):
        """setup time of D moving to value, and the settled CLK to Q of that capture"""
        rc, rd = clk_slew / SWING, d_slew / SWING
        span = rc + rd + LONG
        first, edge, stop = self.constraint_timeline(rc, rd, span + rd)
        high, low = (self.vdd, 0.0) if value else (0.0, self.vdd)

        def point(offset, settled):
            d = Wave(low)
            d.move(edge - offset, high, rd)
            return self.capture(self.waves(CLK=self.clock(first, edge, rc), D=d), stop, edge, rc, value, settled)

        found, settled = self.search(point, -span, span)
        self.settled[(clk_slew, d_slew, value)] = settled
        return found

    def hold(self, clk_slew, d_slew, value):
        """hold time of D leaving value after the edge; D reached value long before it"""
        rc, rd = clk_slew / SWING, d_slew / SWING
        span = rc + rd + LONG
        first, edge, stop = self.constraint_timeline(rc, rd, span + rd)
        settled_delay = self.settled[(clk_slew, d_slew, value)]
        high, low = (self.vdd, 0.0) if value else (0.0, self.vdd)

        @functools.lru_cache(None)
        def passes(offset):
            d = Wave(low)
            d.move(edge - span - rd, high, rd)
            d.move(edge + offset, low, rd)
            waves = self.waves(CLK=self.clock(first, edge, rc), D=d)
            return self.capture(waves, stop, edge, rc, value, settled_delay)

        return judge.bisect(passes, -span / 2, span, STEPS)

    def recovery(self, clk_slew, reset_slew):
        """least time from the reset's release to the edge that still captures a 1"""
        rc, rr = clk_slew / SWING, reset_slew / SWING
        span = rc + rr + LONG
        first, edge, stop = self.constraint_timeline(rc, rr, span)

        def point(offset, settled):
            reset = Wave(0.0)
            reset.move(edge - offset, self.vdd, rr)
            waves = {"CLK": self.clock(first, edge, rc), "D": Wave(self.vdd), self.cell.reset: reset}
            return self.capture(waves, stop, edge, rc, 1, settled)

        return self.search(point, -span, span)[0]

    def removal(self, clk_slew, reset_slew):
        """least time from the edge to the reset's release that keeps Q at 0 until the next edge, the
        greatest over REMOVAL_HISTORIES"""
        found = {history: self.removal_after(clk_slew, reset_slew, history) for history in REMOVAL_HISTORIES}
        return judge.greatest(found)[1]

    def removal_waves(self, history, rc, rr, span, offset):
        """(waves, edge under test, stop, {measure: (time, Q's level)} that the history must show) with
        the release offset after the edge and D at 1 at the edge"""
        if history in ("pulsed", "powered"):
            first, edge, stop = self.constraint_timeline(rc, rr, span)
            reset = Wave(0.0)
            reset.move(edge + offset, self.vdd, rr)
            waves = {"CLK": self.clock(first if history == "pulsed" else None, edge, rc), "D": Wave(self.vdd),
                     self.cell.reset: reset}
            return waves, edge, stop, {}
        stored, asserted = history
        # with RESET_B high, CLK stores Q at rise and falls at fall; D takes its value at the assertion, RESET_B
        # falls with CLK low, and D rises under the reset; every move has a held ramp and a quarter of LONG
        rise = LEAD + HELD_RAMP / 2
        fall = rise + LONG / 2
        moves = [fall + k * LONG / 4 for k in (1, 2, 3)]
        clk, d, reset = Wave(0.0), Wave(stored * self.vdd), Wave(self.vdd)
        clk.move(rise, self.vdd, HELD_RAMP)
        clk.move(fall, 0.0, HELD_RAMP)
        if asserted != stored:
            d.move(moves[0], asserted * self.vdd, HELD_RAMP)
        reset.move(moves[1], 0.0, HELD_RAMP)
        if not asserted:
            d.move(moves[2], self.vdd, HELD_RAMP)
        # the test edge's ramp and the earliest release's ramp start a quarter of LONG after D's move
        edge = moves[2] + HELD_RAMP / 2 + LONG / 4 + max(rc / 2, span + rr / 2)
        clk.move(edge, self.vdd, rc)
        clk.move(edge + rc + LONG, 0.0, rc)
        reset.move(edge + offset, self.vdd, rr)
        stop = edge + span + rr / 2 + LONG + rc / 2 + settle(CONSTRAINT_LOAD)
        return {"CLK": clk, "D": d, self.cell.reset: reset}, edge, stop, {"v_stored": (moves[1] - HELD_RAMP, stored)}

    def removal_after(self, clk_slew, reset_slew, history):
        """removal after one of REMOVAL_HISTORIES, searched from a release span before the edge to span after"""
        rc, rr = clk_slew / SWING, reset_slew / SWING
        span = rc + rr + LONG

        @functools.lru_cache(None)
        def passes(offset):
            waves, edge, stop, shown = self.removal_waves(history, rc, rr, span, offset)
            start = edge - rc / 2
            measures = {"v_before": f"find v(Q) at={seconds(start)}", "t_cross": self.crossing(self.half, "cross", start)}
            measures.update({name: f"find v(Q) at={seconds(t)}" for name, (t, _) in shown.items()})
            got = self.run(waves, CONSTRAINT_LOAD, stop, measures, allowed=("t_cross",), max_step=REMOVAL_STEP_PS)
            for name, (t, level) in shown.items():
                self.rail(got[name], level, f"at {t:.4f} ns, before the reset of removal history {history}")
            self.rail(got["v_before"], 0, f"before the removal edge at {edge:.4f} ns")
            return judge.removal(got["t_cross"])

        return judge.bisect(passes, -span, span, STEPS)

    def constraint_table(self, search):
        """[[clk slew x pin slew]], the template's order"""
        return [[round(search(c, p), 6) for p in self.index["constraint_d_slew"]]
                for c in self.index["constraint_clk_slew"]]

    # least pulse widths

    def clock_high(self, slew, value):
        """least CLK high that captures value and then holds it while D goes back in the low phase"""
        ramp = slew / SWING
        wide = ramp + LONG
        first = LEAD + ramp / 2
        edge = first + ramp + 3 * LONG + ramp
        stop = edge + wide + ramp + 2 * LONG + settle(CONSTRAINT_LOAD)
        high, low = (self.vdd, 0.0) if value else (0.0, self.vdd)

        def point(width, settled):
            clk = Wave(0.0)
            clk.move(first, self.vdd, ramp)
            clk.move(first + ramp + LONG, 0.0, ramp)
            clk.pulse(edge, width, self.vdd, ramp)
            d = Wave(low)
            d.move(first + ramp + 2 * LONG, high, HELD_RAMP)
            # a short high can leave a pulsed latch open, which Q then shows as a second crossing
            d.move(edge + width + ramp / 2 + LONG / 2, low, HELD_RAMP)
            return self.capture(self.waves(CLK=clk, D=d), stop, edge, ramp, value, settled)

        return self.search(point, 0.0, wide)[0]

    def clock_low(self, slew, value):
        ramp = slew / SWING
        wide = ramp + LONG
        first = LEAD + ramp / 2
        edge = first + 2 * ramp + 2 * LONG + wide
        stop = edge + ramp + LONG + settle(CONSTRAINT_LOAD)
        high, low = (self.vdd, 0.0) if value else (0.0, self.vdd)

        def point(width, settled):
            clk = Wave(0.0)
            clk.move(first, self.vdd, ramp)
            clk.pulse(edge - width, width, 0.0, ramp)
            d = Wave(low)
            d.move(first + ramp + LONG, high, HELD_RAMP)
            return self.capture(self.waves(CLK=clk, D=d), stop, edge, ramp, value, settled)

        return self.search(point, 0.0, wide)[0]

    def reset_low(self, slew, clock_high):
        """least RESET_B low pulse that clears a stored 1, with CLK high or low through it"""
        ramp = slew / SWING
        wide = ramp + LONG
        first = LEAD + HELD_RAMP / 2
        start = first + HELD_RAMP + LONG + (0 if clock_high else HELD_RAMP + LONG)
        pulse = start + ramp / 2
        stop = pulse + wide + ramp + LONG + settle(CONSTRAINT_LOAD)

        def point(width, settled):
            clk = Wave(0.0)
            clk.move(first, self.vdd, HELD_RAMP)
            if not clock_high:
                clk.move(first + HELD_RAMP + LONG, 0.0, HELD_RAMP)
            reset = Wave(self.vdd)
            reset.pulse(pulse, width, 0.0, ramp)
            waves = {"CLK": clk, "D": Wave(self.vdd), self.cell.reset: reset}
            return self.capture(waves, stop, pulse, ramp, 0, settled)

        return self.search(point, 0.0, wide)[0]

    def least_width(self, search, cases):
        """[least width at each constraint slew of the related pin], each the greatest over the cases"""
        return [round(judge.greatest({case: search(slew, case) for case in cases})[1], 6)
                for slew in self.index["constraint_clk_slew"]]

    # leakage, pin capacitance and the inputs' internal energy

    def states(self):
        """every reachable state of the inputs and Q, the reset's asserted states with Q at 0 alone"""
        found = []
        for reset in ((1, 0) if self.cell.reset else (1,)):
            for q in ((0, 1) if reset else (0,)):
                for d in (0, 1):
                    for c in (0, 1):
                        state = {"CLK": c, "D": d, "Q": q}
                        if self.cell.reset:
                            state[self.cell.reset] = reset
                        found.append(state)
        return found

    def store(self, script, q, ramp):
        """Q at q, through a clocked capture with the reset released, or through the reset for a 0"""
        reset = self.cell.reset
        if reset and script.level(reset) == 0:
            if q == 0:
                return
            if script.level("CLK") != 0:
                script.move("CLK", 0.0, ramp)
            script.move(reset, self.vdd, ramp)
        if script.level("CLK") != 0:
            script.move("CLK", 0.0, ramp)
        if script.level("D") != q * self.vdd:
            script.move("D", q * self.vdd, ramp)
        script.move("CLK", self.vdd, ramp)

    def reach(self, script, state, ramp):
        """the inputs and Q of state, Q set first"""
        reset = self.cell.reset
        if reset and state.get(reset, 1) == 0:
            if script.level(reset) != 0:
                script.move(reset, 0.0, ramp)
        else:
            self.store(script, state["Q"], ramp)
        for pin in ("CLK", "D"):
            if script.level(pin) != state[pin] * self.vdd:
                script.move(pin, state[pin] * self.vdd, ramp)

    def initial(self):
        levels = {"CLK": 0.0, "D": 0.0}
        if self.cell.reset:
            levels[self.cell.reset] = self.vdd
        return levels

    def measure_leakage(self):
        """{when: nW} from one transient that holds each state, and their mean"""
        script = Script(self.initial(), LONG)
        windows, measures = {}, {}
        for number, state in enumerate(self.states()):
            self.reach(script, state, HELD_RAMP)
            script.wait(LEAKAGE_HOLD)
            windows[number] = (state, script.time - LEAKAGE_WINDOW, script.time)
            measures[f"v_q_{number}"] = f"find v(Q) at={seconds(script.time)}"
            for pin in SUPPLIES:
                measures[f"i_{pin.lower()}_{number}"] = (f"avg i(v{pin.lower()}) from={seconds(script.time - LEAKAGE_WINDOW)} "
                                                         f"to={seconds(script.time)}")
            for pin in self.cell.inputs:
                measures[f"i_{pin.lower()}_{number}"] = (f"avg i(v{pin.lower()}) from={seconds(script.time - LEAKAGE_WINDOW)} "
                                                         f"to={seconds(script.time)}")
        got = self.run(script.waves, CONSTRAINT_LOAD, script.time, measures, max_step=LEAKAGE_STEP_PS)
        leakage = {}
        for number, (state, start, end) in windows.items():
            self.rail(got[f"v_q_{number}"], state["Q"], f"at the end of leakage state {self.when(**state)}")
            levels = {pin: self.vdd if level == "vdd" else 0.0 for pin, level in SUPPLIES.items()}
            levels.update({pin: state[pin] * self.vdd for pin in self.cell.inputs})
            # a floating node that leaks away gives back charge, so a dynamic state can read below zero
            leakage[self.when(**state)] = -sum(level * got[f"i_{pin.lower()}_{number}"] for pin, level in levels.items()) * 1e9
        return leakage

    def capacitance(self, pin):
        """{capacitance, rise_capacitance, fall_capacitance} in pF, each the greatest over the states in
        which the pin's edge leaves Q as it is"""
        script = Script(self.initial(), LONG)
        edges = []
        for state in self.quiet_states(pin):
            self.reach(script, {**state, pin: 0 if pin != self.cell.reset else 1}, HELD_RAMP)
            for level in ((1, 0) if pin != self.cell.reset else (0, 1)):
                start, end = script.move(pin, level * self.vdd, HELD_RAMP)
                edges.append(("rise" if level else "fall", start, end))
        measures = {f"q_{number}": f"integ i(v{pin.lower()}) from={seconds(s)} to={seconds(e)}"
                    for number, (_, s, e) in enumerate(edges)}
        got = self.run(script.waves, CONSTRAINT_LOAD, script.time, measures)
        found = {"rise": {}, "fall": {}}
        for number, (direction, _, _) in enumerate(edges):
            charge = got[f"q_{number}"] * (-1 if direction == "rise" else 1)
            found[direction][number] = charge / self.vdd * 1e12
        rise, fall = judge.greatest(found["rise"])[1], judge.greatest(found["fall"])[1]
        return {"capacitance": round(judge.greatest({"rise": rise, "fall": fall})[1], 7),
                "rise_capacitance": round(rise, 7), "fall_capacitance": round(fall, 7)}

    def quiet_states(self, pin):
        """states of the other inputs and Q in which an edge of pin leaves Q as it is"""
        if pin == "CLK":
            return [{"D": q, "Q": q} for q in (0, 1)]
        if pin == "D":
            return [{"CLK": c, "Q": q} for q in (0, 1) for c in (0, 1)]
        return [{"CLK": c, "D": 0, "Q": 0} for c in (0, 1)]

    def histories(self, pin):
        """(state, reached through the reset) of each quiet state; the first clock after a reset
        recharges nodes that later clocks leave alone, so a reset cell's CLK states with Q at 0 are
        also reached that way and the greater energy is kept"""
        found = [(state, False) for state in self.quiet_states(pin)]
        if pin == "CLK" and self.cell.reset:
            found += [(state, True) for state in self.quiet_states(pin) if state["Q"] == 0]
        return found

    def input_power(self, pin, slew):
        """{when: (rise energy, fall energy)} in pJ of the pin's edges that leave Q as it is"""
        ramp = slew / SWING
        script = Script(self.initial(), LONG + ramp)
        edges = []
        for state, through_reset in self.histories(pin):
            start_level = 0 if pin != self.cell.reset else 1
            if through_reset:
                self.reach(script, {**state, pin: start_level, self.cell.reset: 0}, HELD_RAMP)
                script.move(self.cell.reset, self.vdd, HELD_RAMP)
            else:
                self.reach(script, {**state, pin: start_level}, HELD_RAMP)
            for level in ((1, 0) if start_level == 0 else (0, 1)):
                before = {**state, pin: 1 - level}
                start, end = script.move(pin, level * self.vdd, ramp)
                edges.append((state, "rise" if level else "fall", start, end, before))
        measures = {}
        for number, (_, _, start, end, _) in enumerate(edges):
            measures.update(self.energy(start, end, str(number)))
        got = self.run(script.waves, CONSTRAINT_LOAD, script.time, measures)
        found = {}
        for number, (state, direction, start, end, before) in enumerate(edges):
            label = self.when(**state) if pin != self.cell.reset else None
            energy = self.internal(got, str(number), (start, end), before)
            found.setdefault(label, {}).setdefault(direction, {})[number] = energy
        return {label: {d: judge.greatest(e)[1] for d, e in by.items()} for label, by in found.items()}

    def input_power_entries(self):
        entries = []
        for pin in self.cell.inputs:
            by_slew = [self.input_power(pin, slew) for slew in self.index["slew"]]
            for label in by_slew[0]:
                entry = {"pin": pin}
                if label is not None:
                    entry["when"] = label
                entry["rise_power"] = [round(found[label]["rise"], 7) for found in by_slew]
                entry["fall_power"] = [round(found[label]["fall"], 7) for found in by_slew]
                entries.append(entry)
        return entries

    # the whole cell

    def characterise(self):
        begun = time.monotonic()
        self.start()
        try:
            result = self.measure()
            self.session.close()
        except BaseException:
            self.session.abandon()
            raise
        result["transients"] = self.session.transients
        result["seconds"] = round(time.monotonic() - begun, 1)
        return result

    def measure(self):
        c = CORNERS[self.corner]
        result = {
            "cell": self.cell.name, "corner": self.corner, "process": c["process"], "vdd": c["vdd"],
            "temp": c["temp"], "index_source": self.index_source, "index": self.index,
            "constraint_template": {"index_1": "constraint_clk_slew", "index_2": "constraint_d_slew"},
            "constraint_load": CONSTRAINT_LOAD,
        }
        self.leakage = self.measure_leakage()
        result["pins"] = {pin: self.capacitance(pin) for pin in self.cell.inputs}

        arc = self.table(self.delay_point, ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                            "rise_power", "fall_power"))
        delays = [{"related_pin": "CLK", "pin": "Q", "timing_type": "rising_edge",
                   **{k: arc[k] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}}]
        power = [{"pin": "Q", "related_pin": "CLK", "rise_power": arc["rise_power"], "fall_power": arc["fall_power"]}]
        if self.cell.reset:
            clear = self.table(self.clear_point, ("cell_fall", "fall_transition", "fall_power"))
            delays.append({"related_pin": self.cell.reset, "pin": "Q", "timing_type": "clear",
                           "timing_sense": "positive_unate",
                           "cell_fall": clear["cell_fall"], "fall_transition": clear["fall_transition"]})
            power.append({"pin": "Q", "related_pin": self.cell.reset, "fall_power": clear["fall_power"]})

        constraints = []
        setup = {v: self.constraint_table(lambda c, d: self.setup(c, d, v)) for v in (1, 0)}
        constraints.append({"related_pin": "CLK", "pin": "D", "timing_type": "setup_rising",
                            "rise_constraint": setup[1], "fall_constraint": setup[0]})
        # hold's rise_constraint is D rising after the edge, which holds a captured 0
        hold = {v: self.constraint_table(lambda c, d: self.hold(c, d, v)) for v in (0, 1)}
        constraints.append({"related_pin": "CLK", "pin": "D", "timing_type": "hold_rising",
                            "rise_constraint": hold[0], "fall_constraint": hold[1]})
        if self.cell.reset:
            constraints.append({"related_pin": "CLK", "pin": self.cell.reset, "timing_type": "recovery_rising",
                                "rise_constraint": self.constraint_table(self.recovery)})
            constraints.append({"related_pin": "CLK", "pin": self.cell.reset, "timing_type": "removal_rising",
                                "rise_constraint": self.constraint_table(self.removal)})

        widths = {"CLK": {"high": self.least_width(self.clock_high, (1, 0)),
                          "low": self.least_width(self.clock_low, (1, 0))}}
        if self.cell.reset:
            widths[self.cell.reset] = {"low": self.least_width(self.reset_low, (False, True))}

        power += self.input_power_entries()
        result.update({
            "delays": delays,
            "constraints": constraints,
            "min_pulse_width": widths,
            "leakage": [{"when": when, "value": round(value, 7)} for when, value in self.leakage.items()],
            "cell_leakage_power": round(sum(self.leakage.values()) / len(self.leakage), 7),
            "internal_power": power,
        })
        return result


def characterise(cell_name, corner, root="."):
    """build/char/CELL/CORNER/char.json, written only when every figure is decided"""
    root = Path(root)
    cell = Cell(cell_name, root / "build" / "cells" / f"{cell_name}.json",
                root / "build" / "extracted" / f"{cell_name}.spice")
    folder = root / "build" / "char" / cell_name / corner
    output = folder / "char.json"
    if output.exists():
        output.unlink()
    result = Characteriser(cell, corner, folder).characterise()
    partial = folder / "char.json.partial"
    partial.write_text(json.dumps(result, indent=1) + "\n")
    partial.replace(output)
    return result
