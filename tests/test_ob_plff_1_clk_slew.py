import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ob_plff_1_clk_slew as bench  # noqa: E402
from ob_plff_1_pulse import BenchError  # noqa: E402

VDD = bench.VDD
STEP = 1e-12


def sampled(points, period=bench.PERIOD):
    t = np.arange(0.0, bench.end_time(period), STEP)
    times, levels = zip(*points)
    assert list(times) == sorted(times)
    return t, np.interp(t, times, levels)


def dips(falls, width=0.3e-9, period=bench.PERIOD):
    """a wave high but for a dip falling at each given time after its edge, none where the time is None"""
    t = np.arange(0.0, bench.end_time(period), STEP)
    v = np.full_like(t, VDD)
    for edge, fall in zip(bench.edge_times(period), falls):
        if fall is not None:
            v[(t >= edge + fall) & (t < edge + fall + width)] = 0.0
    return t, v


def chains(pb, c1):
    """(PB fall, c1 fall) by edge, from ps"""
    return [(a * 1e-12, b * 1e-12) for a, b in zip(pb, c1)]


def cells(line):
    return [c.strip() for c in line.split("|")[1:-1]]


def q_wave(delays, flips=()):
    """Q writing each edge's value after its delay, and flipped at the given times"""
    t = np.arange(0.0, bench.end_time(), STEP)
    q = np.full_like(t, VDD)
    for edge, value, delay in zip(bench.edge_times(), bench.values(), delays):
        q[t >= edge + delay] = VDD * value
    for at in flips:
        q[t >= at] = VDD - q[t >= at]
    return t, q


# stimulus

def test_each_clk_ramp_has_its_20_80_time_and_crosses_half_at_the_edge():
    for period, slews in ((bench.PERIOD, bench.KIT_SLEWS + (2.0,)), (40e-9, (1.77477, 2.5, 5.0))):
        for slew in slews:
            t, clk = sampled(bench.clk_pwl(slew * 1e-9, period), period)
            low, mid, high = (bench.crossings(t, clk, f * VDD) for f in (0.2, 0.5, 0.8))
            for k, edge in enumerate(bench.edge_times(period)):
                assert high[2 * k] - low[2 * k] == pytest.approx(slew * 1e-9, abs=2 * STEP), slew
                assert mid[2 * k] == pytest.approx(edge, abs=2 * STEP), slew
                assert mid[2 * k + 1] == pytest.approx(edge + period / 2, abs=2 * STEP), slew


def test_a_clk_ramp_just_too_long_for_the_lead_or_the_high_phase_is_refused():
    for period in (bench.PERIOD, 40e-9):
        lead = 0.6 * 2 * bench.LEAD * period
        high = 0.6 * (period / 2 - bench.ramp(0.1 * period))
        assert high < lead < 0.6 * (period / 2 - bench.ramp(bench.D_SLEW))
        for limit, d_slew in ((lead, bench.D_SLEW), (high, 0.1 * period)):
            bench.check_fit(limit * (1 - 1e-6), d_slew, period)
            with pytest.raises(BenchError, match="does not fit"):
                bench.check_fit(limit * (1 + 1e-6), d_slew, period)
    bench.check_fit(2.5e-9, bench.D_SLEW)
    with pytest.raises(BenchError, match="does not fit"):
        bench.check_fit(5e-9, bench.D_SLEW)
    bench.check_fit(5e-9, bench.D_SLEW, 40e-9)


def test_d_holds_the_written_value_at_each_edge_and_the_other_at_the_falling_edge():
    for period in (bench.PERIOD, 40e-9):
        t, d = sampled(bench.d_pwl(1.5e-9, period), period)
        for edge, value in zip(bench.edge_times(period), bench.values()):
            assert d[np.searchsorted(t, edge)] == pytest.approx(VDD * value)
            assert d[np.searchsorted(t, edge + period / 2)] == pytest.approx(VDD * (1 - value))
    assert bench.values() == [0, 1, 0, 1, 0]


# judging

def test_a_capture_just_past_the_settling_time_fails():
    settle = bench.SETTLE
    t, q = q_wave([settle - 2e-12] * bench.EDGES)
    assert bench.judge(t, q, bench.ramp(bench.D_SLEW)) == []
    t, q = q_wave([settle - 2e-12, settle - 2e-12, settle + 2e-12, settle - 2e-12, settle - 2e-12])
    assert bench.judge(t, q, bench.ramp(bench.D_SLEW)) == [(2, "0 not captured")]


def test_a_write_at_the_falling_edge_fails_its_edge():
    edge = bench.edge_times()[1]
    t, q = q_wave([1e-9] * bench.EDGES, flips=[edge + bench.PERIOD / 2 + 0.5e-9])
    failed = bench.judge(t, q, bench.ramp(bench.D_SLEW))
    assert failed[0] == (1, "1 lost before the next edge")


def test_a_d_ramp_too_long_for_the_judged_stretch_is_refused():
    t, q = q_wave([1e-9] * bench.EDGES)
    assert bench.judge(t, q, bench.ramp(1.5e-9)) == []
    with pytest.raises(BenchError, match="D moves"):
        bench.judge(t, q, bench.ramp(2e-9))


# the table

def test_the_row_takes_the_least_width_and_the_latest_fall_in_either_order():
    early, late = (0.2e-9, 0.5e-9), (0.3e-9, 0.8e-9)
    falls = chains([60, 61], [90, 80])
    for found in ([early, late], [late, early]):
        row = bench.row(1.5e-9, [], found, falls)
        assert cells(row) == ["1.5", "captures", "300", "800", "none", "60, 61", "90, 80", "19"]


def test_a_missing_pulse_or_a_failed_edge_shows_in_the_row():
    row = bench.row(0.01e-9, [(3, "1 not captured")], [(0.2e-9, 0.5e-9), None], chains([60, 62], [70, 71]))
    assert cells(row) == ["0.01", "fails", "no pulse", "no pulse", "3: 1 not captured", "60, 62", "70, 71", "9"]


# finding edges

def test_p_pulses_are_found_after_their_own_edges():
    t = np.arange(0.0, bench.end_time(), STEP)
    p = np.zeros_like(t)
    for k, edge in enumerate(bench.edge_times()):
        if k != 3:
            p[(t >= edge + 0.2e-9) & (t < edge + 0.5e-9 + k * 1e-11)] = VDD
    found = bench.pulses(t, p)
    assert found[3] is None
    assert found[4][1] - found[4][0] == pytest.approx(0.34e-9, abs=2 * STEP)



def test_c1_after_pb_is_the_least_over_the_edges_in_either_order():
    wide, narrow = (50e-12, 90e-12), (60e-12, 75e-12)
    for falls in ([wide, narrow], [narrow, wide]):
        assert bench.c1_after_pb(falls) == pytest.approx(15e-12)
    ahead, behind = (80e-12, 70e-12), (60e-12, 75e-12)
    for falls in ([ahead, behind], [behind, ahead]):
        assert bench.c1_after_pb(falls) == pytest.approx(-10e-12)
    with pytest.raises(BenchError, match="no edges"):
        bench.c1_after_pb([])


def test_c1_just_before_pb_is_printed_and_just_after_is_not():
    slews = [0.01e-9, 0.5e-9, 1.5e-9]
    falls = [chains([100, 100], [101, 120]), chains([100, 100], [130, 99]), chains([100], [100])]
    lines = bench.early_c1(slews, falls)
    assert lines == ["c1 falls before PB at CLK slew 0.5 ns, by 1 ps"]


def test_pb_and_c1_falls_are_found_after_their_own_edges():
    pb_at = [50e-12, 60e-12, 70e-12, 80e-12, 90e-12]
    c1_at = [100e-12, 40e-12, 120e-12, 130e-12, 140e-12]
    t, pb = dips(pb_at)
    _, c1 = dips(c1_at, width=4e-9)
    falls = bench.chain_falls(t, pb, c1, 0.01e-9)
    for (pb_fall, c1_fall), a, b in zip(falls, pb_at, c1_at):
        assert pb_fall == pytest.approx(a, abs=STEP)
        assert c1_fall == pytest.approx(b, abs=STEP)
    assert bench.c1_after_pb(falls) == pytest.approx(-20e-12, abs=2 * STEP)


def test_a_c1_fall_on_a_slow_ramp_before_the_50_point_counts():
    period, slew = 40e-9, 5e-9
    t, pb = dips([0.3e-9] * bench.EDGES, period=period)
    _, c1 = dips([-1.2e-9] * bench.EDGES, width=8e-9, period=period)
    falls = bench.chain_falls(t, pb, c1, slew, period)
    assert falls[2][1] == pytest.approx(-1.2e-9, abs=STEP)
    assert bench.c1_after_pb(falls) == pytest.approx(-1.5e-9, abs=2 * STEP)


def test_a_missing_pb_or_c1_fall_fails():
    t, pb = dips([50e-12] * bench.EDGES)
    _, c1 = dips([80e-12] * bench.EDGES)
    _, no_pb = dips([50e-12, 50e-12, 50e-12, None, 50e-12])
    with pytest.raises(BenchError, match="PB does not fall at edge 3"):
        bench.chain_falls(t, no_pb, c1, 0.01e-9)
    _, no_c1 = dips([80e-12, None, 80e-12, 80e-12, 80e-12])
    with pytest.raises(BenchError, match="c1 does not fall at edge 1"):
        bench.chain_falls(t, pb, no_c1, 0.01e-9)


def test_a_pb_fall_only_at_the_falling_clk_edge_fails():
    half = bench.PERIOD / 2
    t, pb = dips([50e-12, 50e-12, half + 0.2e-9, 50e-12, 50e-12])
    _, c1 = dips([80e-12] * bench.EDGES)
    with pytest.raises(BenchError, match="PB does not fall at edge 2"):
        bench.chain_falls(t, pb, c1, 0.01e-9)


def test_a_pb_already_low_at_the_edge_fails():
    t, pb = dips([50e-12] * bench.EDGES)
    _, c1 = dips([80e-12] * bench.EDGES)
    edge = bench.edge_times()[4]
    pb[(t > edge - 1e-9) & (t < edge + 1e-9)] = 0.0
    with pytest.raises(BenchError, match="PB does not fall at edge 4"):
        bench.chain_falls(t, pb, c1, 0.01e-9)


def test_falling_takes_only_falls():
    t = np.arange(0.0, 10e-9, STEP)
    v = np.interp(t, [0, 1e-9, 1.1e-9, 5e-9, 5.2e-9], [0, 0, VDD, VDD, 0])
    assert bench.falling(t, v, VDD / 2) == [pytest.approx(5.1e-9, abs=STEP)]
    assert bench.falling(t, np.full_like(t, VDD), VDD / 2) == []


# waves

def test_waves_are_read_by_column(tmp_path):
    path = tmp_path / "w.txt"
    rows = [[x for i in range(len(bench.WAVES)) for x in (k * 1e-12, i + k)] for k in range(3)]
    path.write_text("\n".join(" ".join(f"{x:g}" for x in r) for r in rows) + "\n")
    t, *waves = bench.read_waves(path)
    assert list(t) == pytest.approx([0, 1e-12, 2e-12])
    assert [list(w) for w in waves] == [[i, i + 1, i + 2] for i in range(len(bench.WAVES))]


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_missing_or_garbled_waves_fail(tmp_path):
    with pytest.raises(BenchError, match="unreadable"):
        bench.read_waves(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.8 0 0\n1e-12 1.8 xx 0\n")
    with pytest.raises(BenchError, match="unreadable"):
        bench.read_waves(garbled)
    short = tmp_path / "short.txt"
    short.write_text("0 1.8 0 0\n1e-12 1.8 1e-12 0\n")
    with pytest.raises(BenchError, match="has 4 columns"):
        bench.read_waves(short)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(BenchError):
        bench.read_waves(empty)


# runs

def test_a_missing_netlist_fails_the_run(tmp_path, capsys):
    assert bench.main(["ob_plff_1_clk_slew.py", str(tmp_path / "nokit.spice"), "tt"]) == 1
    assert "missing" in capsys.readouterr().err


def test_a_slew_too_long_for_the_period_fails_the_run(tmp_path, capsys):
    netlist = str(tmp_path / "nokit.spice")
    assert bench.main(["ob_plff_1_clk_slew.py", netlist, "ss", "--slews", "0.01,5"]) == 1
    assert "does not fit a 16 ns period" in capsys.readouterr().err
    assert bench.main(["ob_plff_1_clk_slew.py", netlist, "ss", "--slews", "0.01,5", "--period", "40"]) == 1
    assert "missing" in capsys.readouterr().err


def fake_runs(monkeypatch, results):
    monkeypatch.setattr(bench, "read_netlist", lambda path: ("ob_plff_1", [], []))
    monkeypatch.setattr(bench, "run", lambda netlist, cell, corner, slew, d_slew, period: results[round(slew * 1e12)])


def test_c1_before_pb_is_printed_without_failing_the_run(monkeypatch, capsys):
    pulse = [(0.1e-9, 0.4e-9)] * bench.EDGES
    fine, early = chains([60] * 5, [80] * 5), chains([60] * 5, [80, 80, 55, 80, 80])
    fake_runs(monkeypatch, {10: ([], pulse, fine), 1500: ([], pulse, early)})
    assert bench.main(["ob_plff_1_clk_slew.py", "kit.spice", "tt", "--slews", "0.01,1.5"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert cells(lines[3])[-1] == "-5"
    assert lines[4:] == ["c1 falls before PB at CLK slew 1.5 ns, by 5 ps"]


def test_a_failed_capture_still_fails_the_run(monkeypatch, capsys):
    pulse = [(0.1e-9, 0.4e-9)] * bench.EDGES
    falls = chains([60] * 5, [80] * 5)
    fake_runs(monkeypatch, {10: ([], pulse, falls), 1500: ([(2, "0 not captured")], pulse, falls)})
    assert bench.main(["ob_plff_1_clk_slew.py", "kit.spice", "tt", "--slews", "0.01,1.5"]) == 1
    assert cells(capsys.readouterr().out.splitlines()[3])[:2] == ["1.5", "fails"]


def test_a_failed_simulation_names_its_slew(tmp_path, monkeypatch):
    def fail(folder, text):
        raise bench.flop_deck.SimulationError("timestep too small")

    monkeypatch.setattr(bench.flop_deck, "simulate", fail)
    monkeypatch.setattr(bench.flop_deck, "instance", lambda netlist, cell: "xdut CLK D VGND VNB VPB VPWR Q ob_plff_1")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="at CLK slew 0.63 ns: timestep too small"):
        bench.run(str(tmp_path / "kit.spice"), "ob_plff_1", "ss", 0.629961e-9, bench.D_SLEW, 40e-9)
