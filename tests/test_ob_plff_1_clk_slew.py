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


def sampled(points):
    t = np.arange(0.0, bench.end_time(), STEP)
    times, levels = zip(*points)
    return t, np.interp(t, times, levels)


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
    for slew in bench.KIT_SLEWS + (2.0,):
        t, clk = sampled(bench.clk_pwl(slew * 1e-9))
        low, mid, high = (bench.crossings(t, clk, f * VDD) for f in (0.2, 0.5, 0.8))
        for k, edge in enumerate(bench.edge_times()):
            assert high[2 * k] - low[2 * k] == pytest.approx(slew * 1e-9, abs=2 * STEP), slew
            assert mid[2 * k] == pytest.approx(edge, abs=2 * STEP), slew


def test_d_holds_the_written_value_at_each_edge_and_the_other_at_the_falling_edge():
    t, d = sampled(bench.d_pwl(1.5e-9))
    for edge, value in zip(bench.edge_times(), bench.values()):
        assert d[np.searchsorted(t, edge)] == pytest.approx(VDD * value)
        assert d[np.searchsorted(t, edge + bench.PERIOD / 2)] == pytest.approx(VDD * (1 - value))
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
    for found in ([early, late], [late, early]):
        cells = [c.strip() for c in bench.row(1.5e-9, [], found).split("|")[1:-1]]
        assert cells == ["1.5", "captures", "300", "800", "none"]


def test_a_missing_pulse_or_a_failed_edge_shows_in_the_row():
    cells = [c.strip() for c in bench.row(0.01e-9, [(3, "1 not captured")], [(0.2e-9, 0.5e-9), None]).split("|")[1:-1]]
    assert cells == ["0.01", "fails", "no pulse", "no pulse", "3: 1 not captured"]


def test_p_pulses_are_found_after_their_own_edges():
    t = np.arange(0.0, bench.end_time(), STEP)
    p = np.zeros_like(t)
    for k, edge in enumerate(bench.edge_times()):
        if k != 3:
            p[(t >= edge + 0.2e-9) & (t < edge + 0.5e-9 + k * 1e-11)] = VDD
    found = bench.pulses(t, p)
    assert found[3] is None
    assert found[4][1] - found[4][0] == pytest.approx(0.34e-9, abs=2 * STEP)


def test_a_missing_netlist_fails_the_run(tmp_path, capsys):
    assert bench.main(["ob_plff_1_clk_slew.py", str(tmp_path / "nokit.spice"), "tt"]) == 1
    assert "missing" in capsys.readouterr().err
