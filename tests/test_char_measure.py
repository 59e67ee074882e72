import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from obrine.char import index, judge, measure, spice  # noqa: E402

MARK = spice.MARK
POINT = f"""ngspice 12 -> reset
Reset re-loads circuit ob_tspcff_1 characterisation at tt_025C_1v80

Circuit: ob_tspcff_1 characterisation at tt_025C_1v80

option SCALE: Scale is set to 1e-06 for instance and model parameters
ngspice 13 -> tran 1p 1.2e-08 0 5p
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 1634
ngspice 14 -> meas tran t_cross when v(Q)=0.9 rise=1 from=5e-09
t_cross             =  5.141000e-09
ngspice 15 -> meas tran t_recross when v(Q)=0.9 cross=2 from=5e-09

Error: measure  t_recross  when(WHEN) : out of interval
 meas tran t_recross when v(Q)=0.9 cross=2 from=5e-09 failed!

ngspice 16 -> echo {MARK}
{MARK}
"""
COMMANDS = {"reset", "tran 1p 1.2e-08 0 5p", "meas tran t_cross when v(Q)=0.9 rise=1 from=5e-09",
            "meas tran t_recross when v(Q)=0.9 cross=2 from=5e-09"}
NAMES = {"t_cross", "t_recross"}


def log(tmp_path, text):
    path = tmp_path / "ngspice.log"
    path.write_text(text)
    return path


# the log reader

def test_a_point_reads_its_measures_and_an_expected_failure_as_none(tmp_path):
    got = spice.read_log(log(tmp_path, POINT), 0, COMMANDS, NAMES, {"t_recross"})
    assert got == {"t_cross": 5.141e-09, "t_recross": None}


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.read_log(tmp_path / "ngspice.log", 0, COMMANDS, NAMES, {"t_recross"})


def test_a_log_that_ends_before_the_mark_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="mark"):
        spice.read_log(log(tmp_path, POINT.replace(f"{MARK}\n", "")), 0, COMMANDS, NAMES, {"t_recross"})


def test_a_garbled_measure_line_fails(tmp_path):
    for garbled in ("t_cross             =  5.14.1e-09", "t_cross             =  5.141e-09 x",
                    "t_cross             = "):
        with pytest.raises(spice.SpiceError, match="unparsed"):
            spice.read_log(log(tmp_path, POINT.replace("t_cross             =  5.141000e-09", garbled)),
                           0, COMMANDS, NAMES, {"t_recross"})


def test_a_failed_measure_that_no_search_expects_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="t_recross failed"):
        spice.read_log(log(tmp_path, POINT), 0, COMMANDS, NAMES, set())


def test_a_measure_that_is_not_printed_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no value for v_end"):
        spice.read_log(log(tmp_path, POINT), 0, COMMANDS, NAMES | {"v_end"}, {"t_recross"})


def test_an_unknown_line_fails(tmp_path):
    warned = POINT.replace("No. of Data Rows", "Warning: timestep too small\nNo. of Data Rows")
    with pytest.raises(spice.SpiceError, match="unparsed line: Warning"):
        spice.read_log(log(tmp_path, warned), 0, COMMANDS, NAMES, {"t_recross"})


def test_a_point_reads_from_its_own_start(tmp_path):
    earlier = POINT.replace("5.141000e-09", "9.999000e-09")
    path = log(tmp_path, earlier + POINT)
    got = spice.read_log(path, len(earlier.encode()), COMMANDS, NAMES, {"t_recross"})
    assert got["t_cross"] == 5.141e-09


# stimulus

def test_a_narrow_pulse_is_a_triangle_that_crosses_half_at_its_width():
    wave = measure.Wave(0.0)
    wave.pulse(5.0, 0.2, 1.8, 1.0)
    (t0, v0), (t1, v1), (t2, v2), (t3, v3) = wave.points
    assert (t1, v1, v3) == (4.5, 0.0, 0.0) and t3 == pytest.approx(5.7)
    assert t2 == pytest.approx(5.1) and v2 == pytest.approx(1.8 * 0.6)
    rising = t1 + (0.9 - v1) * (t2 - t1) / (v2 - v1)
    falling = t2 + (v2 - 0.9) * (t3 - t2) / (v2 - v3)
    assert rising == pytest.approx(5.0) and falling == pytest.approx(5.2)


def test_a_wide_pulse_keeps_its_level_between_ramps():
    wave = measure.Wave(1.8)
    wave.pulse(5.0, 2.0, 0.0, 1.0)
    assert wave.points[1:] == [(4.5, 1.8), (5.5, 0.0), (6.5, 0.0), (7.5, 1.8)]


def test_ramps_out_of_order_are_refused():
    wave = measure.Wave(0.0)
    wave.move(5.0, 1.8, 1.0)
    with pytest.raises(measure.CharError, match="overlaps"):
        wave.move(5.9, 0.0, 1.0)


# the cell and its netlist

def described(tmp_path, ports):
    pins = [("CLK", "input"), ("D", "input"), ("VGND", "inout"), ("VNB", "inout"), ("VPB", "inout"),
            ("VPWR", "inout"), ("Q", "output")]
    description = {
        "cell": "ob_case_1",
        "pins": [{"name": n, "direction": d, "use": "signal"} for n, d in pins],
        "ff": {"clear": None, "clocked_on": "CLK", "next_state": "D", "state": "IQ", "state_n": "IQ_N"},
    }
    (tmp_path / "ob_case_1.json").write_text(json.dumps(description))
    (tmp_path / "ob_case_1.spice").write_text(f".subckt ob_case_1 {ports}\n.ends ob_case_1\n")
    return tmp_path / "ob_case_1.json", tmp_path / "ob_case_1.spice"


def test_a_netlist_with_the_description_pins_is_taken(tmp_path):
    cell = measure.Cell("ob_case_1", *described(tmp_path, "CLK D VGND VNB VPB VPWR Q"))
    assert cell.inputs == ["CLK", "D"] and cell.reset is None


@pytest.mark.parametrize("ports", ["D CLK VGND VNB VPB VPWR Q", "CLK D VGND VNB VPB VPWR Q QN", "CLK D VGND VNB VPB VPWR"])
def test_a_netlist_whose_ports_differ_from_the_description_is_refused(tmp_path, ports):
    with pytest.raises(measure.CharError, match="ports"):
        measure.Cell("ob_case_1", *described(tmp_path, ports))


# the greatest over cases, wherever the characteriser picks one

class Fixed(measure.Characteriser):
    def __init__(self):
        self.index = {"constraint_clk_slew": [0.01, 0.5, 1.5]}


@pytest.mark.parametrize("found", [{1: 0.30, 0: 0.20}, {1: 0.20, 0: 0.30}])
def test_the_least_width_at_each_slew_is_the_greatest_over_cases_in_either_order(found):
    assert Fixed().least_width(lambda slew, case: found[case] + slew, (1, 0)) == [0.31, 0.8, 1.8]
    assert Fixed().least_width(lambda slew, case: found[case] + slew, (0, 1)) == [0.31, 0.8, 1.8]


def level_at(wave, t):
    """a PWL wave's level at t, straight between its points"""
    points = wave.points
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def rises(wave):
    return [(start + end) / 2 for (start, low), (end, high) in zip(wave.points, wave.points[1:]) if high > low]


def falls(wave):
    return [(start + end) / 2 for (start, high), (end, low) in zip(wave.points, wave.points[1:]) if high > low]


class Removal(measure.Characteriser):
    """a flop whose reset may be released from limit[history] after the edge on; each run names its
    history from the waves alone, and the waves are held to what every history needs"""

    def __init__(self, limit, stores=True):
        self.cell = type("cell", (), {"reset": "RESET_B", "inputs": ["CLK", "D", "RESET_B"], "name": "ob_case_1"})()
        self.vdd, self.half, self.limit, self.runs, self.stores = 1.8, 0.9, limit, [], stores
        self.steps = set()

    def history(self, waves):
        clk, d, reset = waves["CLK"], waves["D"], waves["RESET_B"]
        if reset.points[0][1] == 0:
            return "pulsed" if len(rises(clk)) > 1 else "powered"
        assert len(rises(clk)) == 2 and len(falls(reset)) == 1
        asserted = falls(reset)[0]
        # RESET_B falls with CLK low, after the stored edge
        assert level_at(clk, asserted - 0.05) == level_at(clk, asserted + 0.05) == 0
        assert asserted > falls(clk)[0]
        return round(d.points[0][1] / self.vdd), round(level_at(d, asserted) / self.vdd)

    def run(self, waves, load, stop, measures, allowed=(), max_step=measure.MAX_STEP_PS):
        history = self.history(waves)
        clk, d, reset = waves["CLK"], waves["D"], waves["RESET_B"]
        edge = rises(clk)[-1]
        release = rises(reset)[0]
        # D is 1 through both ramps, which start after every other move and end before the run does
        ramp_start = min(p[0] for p in clk.points[-4:-3] + reset.points[-2:-1])
        assert all(t <= ramp_start for t, _ in d.points) and d.points[-1][1] == self.vdd
        assert stop > max(t for wave in waves.values() for t, _ in wave.points)
        self.runs.append(history)
        self.steps.add(max_step)
        got = {"v_before": 0.0, "t_cross": None if release - edge >= self.limit[history] else edge + 0.1}
        if "v_stored" in measures:
            stored = history[0] if self.stores else 1 - history[0]
            got["v_stored"] = stored * self.vdd
        return got


@pytest.mark.parametrize("greatest", measure.REMOVAL_HISTORIES)
def test_removal_is_the_greatest_over_every_history_whichever_it_is(greatest):
    limit = {history: -0.36 for history in measure.REMOVAL_HISTORIES}
    limit[greatest] = -0.34
    removal = Removal(limit)
    found = removal.removal(0.3, 0.006)
    assert set(removal.runs) == set(measure.REMOVAL_HISTORIES)
    # the release races Y's discharge, which the searches' 20 ps step misses by a few ps
    assert removal.steps == {measure.MAX_STEP_PS}
    span = (0.3 + 0.006) / measure.SWING + measure.LONG
    assert -0.34 <= found <= -0.34 + 2 * span / 2 ** measure.STEPS


def test_the_histories_cover_every_stored_q_and_d_that_precharges_y():
    stored = [h for h in measure.REMOVAL_HISTORIES if isinstance(h, tuple)]
    assert sorted(stored) == [(0, 1), (1, 0), (1, 1)]


@pytest.mark.parametrize("slews", [(0.006, 3.0), (3.0, 0.006)])
def test_a_stored_history_holds_its_shape_at_both_ends_of_the_bracket(slews):
    removal = Removal({history: 0.0 for history in measure.REMOVAL_HISTORIES})
    rc, rr = (s / measure.SWING for s in slews)
    span = rc + rr + measure.LONG
    for offset in (-span, span):
        waves, edge, stop, shown = removal.removal_waves((0, 1), rc, rr, span, offset)
        assert removal.history(waves) == (0, 1)
        assert rises(waves["RESET_B"])[0] == pytest.approx(edge + offset)


def test_a_history_whose_edge_did_not_store_its_value_fails():
    removal = Removal({history: -0.3 for history in measure.REMOVAL_HISTORIES}, stores=False)
    with pytest.raises(measure.CharError, match="removal history"):
        removal.removal_after(0.3, 0.006, (1, 1))


# the kit's index

def test_the_index_is_dfxtp_1s_and_ss_names_its_1v60_source():
    tt, source = index.read("tt_025C_1v80")
    assert [len(tt[k]) for k in ("slew", "load", "constraint_clk_slew", "constraint_d_slew")] == [7, 7, 3, 3]
    assert tt["slew"][0] == 0.01 and tt["load"][-1] == 0.162058
    assert "tt_025C_1v80.lib" in source
    ss, source = index.read("ss_100C_1v80")
    assert ss["slew"][-1] == 5.0 and "ss_100C_1v60.lib" in source and "no ss_100C_1v80 Liberty" in source


# a second simulation: the capture bench on the same netlist

def test_clk_to_q_agrees_with_the_capture_bench(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = ROOT / "cdl" / "ob_tspcff_1.cdl"
    description = ROOT / "build" / "cells" / "ob_tspcff_1.json"
    if not description.is_file():
        pytest.fail(f"{description} is missing; run make cells")

    bench = subprocess.run([str(ROOT / "benches" / "run_deck.sh"), str(ROOT / "benches" / "ob_tspcff_1_capture.sp"),
                            str(netlist), "ob_tspcff_1", "tt"], capture_output=True, text=True)
    assert bench.returncode == 0, bench.stderr
    found = {k: float(v) * 1e9 for k, v in re.findall(r"^(clk_to_q_\w+)\s*=\s*(\S+)", bench.stdout, re.M)}

    # the bench's 100 ps 0-100% ramps and 5 fF, through the point that fills the delay tables
    cell = measure.Cell("ob_tspcff_1", description, netlist)
    characteriser = measure.Characteriser(cell, "tt_025C_1v80", tmp_path / "char", budget=2)
    characteriser.start()
    try:
        characteriser.leakage = characteriser.measure_leakage()
        point = characteriser.delay_point(0.1 * measure.SWING, 0.005)
    finally:
        characteriser.session.close()
    assert point["cell_rise"] == pytest.approx(found["clk_to_q_rise"], rel=0.02)
    assert point["cell_fall"] == pytest.approx(found["clk_to_q_fall"], rel=0.02)


# leakage states and their conditions

class Described(measure.Characteriser):
    def __init__(self, reset):
        self.cell = type("cell", (), {"reset": reset, "inputs": ["CLK", "D"] + ([reset] if reset else []),
                                      "name": "ob_case_1"})()


def test_every_state_is_held_once_and_the_reset_holds_q_at_0():
    plain, reset = Described(None), Described("RESET_B")
    whens = [plain.when(**s) for s in plain.states()]
    assert len(whens) == len(set(whens)) == 8 and "!CLK&!D&!Q" in whens
    whens = [reset.when(**s) for s in reset.states()]
    assert len(whens) == len(set(whens)) == 12 and "CLK&D&!RESET_B&!Q" in whens
    assert not any("!RESET_B&Q" in w for w in whens)


def test_a_condition_on_a_pin_the_cell_lacks_is_refused():
    with pytest.raises(measure.CharError, match="RESET_B"):
        Described(None).when(CLK=1, RESET_B=0)


def test_a_transient_that_stalls_on_its_step_is_told_apart(tmp_path):
    stalled = POINT.replace("No. of Data Rows : 1634\n", "No. of Data Rows : 1634\ndoAnalyses: TRAN:  Timestep too small; "
                            "time = 2.67708e-08, timestep = 6.25e-24: trouble with node \"vd#branch\"\n\n"
                            "tran simulation(s) aborted\n")
    with pytest.raises(spice.StepError):
        spice.read_log(log(tmp_path, stalled), 0, COMMANDS, NAMES, {"t_recross"})


# CLK's internal energy over both histories of a reset cell

class History(measure.Characteriser):
    """a reset flop whose CLK edges cost energy[True] just after a reset and energy[False] otherwise, in pJ"""

    def __init__(self, energy):
        self.cell = type("cell", (), {"reset": "RESET_B", "inputs": ["CLK", "D", "RESET_B"], "name": "ob_case_1"})()
        self.vdd, self.half, self.energy_of = 1.8, 0.9, energy
        self.leakage = {self.when(**s): 0.0 for s in self.states()}

    def run(self, waves, load, stop, measures, allowed=(), max_step=measure.MAX_STEP_PS):
        resets = [t for (t, low), (_, high) in zip(waves["RESET_B"].points, waves["RESET_B"].points[1:]) if high > low]
        clocks = [t for (t, low), (_, high) in zip(waves["CLK"].points, waves["CLK"].points[1:]) if high > low]
        got = {}
        for name, text in measures.items():
            start = float(re.search(r"from=(\S+)", text)[1]) * 1e9
            # after a reset, until the first capture clock or the edge under test
            since = [t for t in resets if t < start]
            captured = since and any(since[-1] < t < start - 1.0 for t in clocks)
            fresh = bool(since) and not captured
            got[name] = -self.energy_of[fresh] / self.vdd * 1e-12 / 2
        return got


@pytest.mark.parametrize("energy", [{True: 0.009, False: 0.001}, {True: 0.001, False: 0.009}])
def test_clk_energy_of_a_reset_cell_is_the_greater_of_both_histories_in_either_order(energy):
    found = History(energy).input_power("CLK", 0.01)
    assert found["!D&!Q"]["rise"] == pytest.approx(0.009)
    assert found["D&Q"]["rise"] == pytest.approx(energy[False])


# the least CLK high: a write, and no transparency when D goes back in the low phase

def crossings(wave, level):
    """(time, rising) of each crossing of level along a wave's straight segments"""
    found = []
    for (t0, v0), (t1, v1) in zip(wave.points, wave.points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) / (v1 - v0) * (t1 - t0), v1 > v0))
    return found


class Pulsed(measure.Characteriser):
    """a flop that writes when CLK is high for at least write ns and stays open in the low phase after
    a high shorter than close ns"""

    def __init__(self, write, close):
        self.cell = type("cell", (), {"reset": None, "inputs": ["CLK", "D"], "name": "ob_case_1"})()
        self.vdd, self.half, self.write, self.close = 1.8, 0.9, write, close
        self.index = {"constraint_clk_slew": [0.01]}

    def run(self, waves, load, stop, measures, allowed=(), max_step=measure.MAX_STEP_PS):
        clk = crossings(waves["CLK"], self.half)
        rises = [t for t, rising in clk if rising]
        if len(rises) < 2:
            # the pulse under test, a triangle that does not reach half of VDD
            return {"v_before": 0.0, "t_cross": None, "t_recross": None}
        edge = rises[-1]
        fall = [t for t, rising in clk if not rising and t > edge][0]
        width = fall - edge
        reopened = any(t > fall for t, _ in crossings(waves["D"], self.half))
        written = width >= self.write
        return {"v_before": 0.0, "t_cross": edge + 0.3 if written else None,
                "t_recross": fall + 1.2 if written and reopened and width < self.close else None}


@pytest.mark.parametrize("write, close", [(0.3, 0.7), (0.7, 0.3)])
def test_the_least_clk_high_also_keeps_the_latch_shut_in_either_order(write, close):
    found = Pulsed(write, close).least_width(Pulsed(write, close).clock_high, (1,))
    step = (0.01 / measure.SWING + measure.LONG) / 2 ** measure.STEPS
    assert max(write, close) <= found[0] <= max(write, close) + step
