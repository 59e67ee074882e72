import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import energy_scratch  # noqa: E402
import ob_plff_1_clk_high  # noqa: E402
import setup_scratch  # noqa: E402

# setup search

def edge_at(t_edge):
    return lambda offset: offset >= t_edge


def test_bisection_lands_within_its_resolution_above_the_edge():
    lo, hi = setup_scratch.BRACKET
    step = (hi - lo) / 2 ** setup_scratch.STEPS
    for edge in (0.0, 123e-12, 390e-12, 0.79e-9):
        got = setup_scratch.bisect(edge_at(edge), lo, hi, setup_scratch.STEPS)
        assert edge <= got < edge + step + 1e-18, (edge, got)


def test_a_bracket_that_does_not_hold_the_edge_is_an_error():
    lo, hi = setup_scratch.BRACKET
    with pytest.raises(setup_scratch.SearchError, match="low end"):
        setup_scratch.bisect(edge_at(lo - 1e-12), lo, hi, 8)
    with pytest.raises(setup_scratch.SearchError, match="high end"):
        setup_scratch.bisect(edge_at(hi + 1e-12), lo, hi, 8)
    with pytest.raises(setup_scratch.SearchError, match="step"):
        setup_scratch.bisect(edge_at(0.0), lo, hi, 0)


def test_a_capture_just_past_110_percent_fails():
    settled = 200e-12
    high, low = (1.7, 1.8), (0.0, 0.1)
    assert setup_scratch.judge(settled, (220e-12, high), rising=True)
    assert not setup_scratch.judge(settled, (220.1e-12, high), rising=True)
    assert setup_scratch.judge(settled, (150e-12, low), rising=False)
    # Q back across VDD/2 before the next edge, or on the wrong side for the edge's sense
    assert not setup_scratch.judge(settled, (150e-12, (0.8, 1.8)), rising=True)
    assert not setup_scratch.judge(settled, (150e-12, high), rising=False)
    assert not setup_scratch.judge(settled, (None, high), rising=True)


# shortest CLK high of ob_plff_1

def test_a_write_needs_one_crossing_within_110_percent():
    edge, settled = ob_plff_1_clk_high.EDGE, 300e-12
    writes = ob_plff_1_clk_high.writes
    assert writes(settled, [edge + 330e-12])
    assert not writes(settled, [edge + 330.1e-12])
    # back across VDD/2 before the next edge, or no crossing at all
    assert not writes(settled, [edge + 200e-12, edge + 900e-12])
    assert not writes(settled, [])


# energy

def test_patterns_have_their_named_activity():
    for name, bits in energy_scratch.PATTERNS.items():
        want = 0.0 if name.startswith("0 ") else float(name)
        assert energy_scratch.activity(bits) == pytest.approx(want), name
        assert len(bits) == 20


def test_d_moves_mid_low_phase_and_the_pattern_wraps():
    points = energy_scratch.pwl_d("0110")
    times = [float(p) for p in points.split()[0::2]]
    values = [float(p) for p in points.split()[1::2]]
    edges = [t for t, v0, v1 in zip(times[1:], values, values[1:]) if v0 != v1]
    period = energy_scratch.PERIOD
    # each change starts 2 ns into its cycle, in the CLK low phase
    assert all(abs((t - energy_scratch.RAMP) % period - 2e-9) < 1e-15 for t in edges)
    # warm-up cycles hold the first bit, and the bit after the pattern repeats the first
    warm = energy_scratch.WARM
    assert [round(t / period - 0.2 - 0.01) for t in edges] == [warm + 1, warm + 3]


@pytest.fixture(scope="module")
def capacitor_cell(tmp_path_factory):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    path = tmp_path_factory.mktemp("cap") / "cap.spice"
    path.write_text(".subckt capcell CLK D VGND VNB VPB VPWR Q\nc1 CLK VGND 10f\nc2 D VGND 10f\nr1 Q VGND 1meg\n.ends\n")
    return path


def test_a_capacitor_takes_c_v_squared_per_rising_edge(capacitor_cell, tmp_path):
    # 10 fF on CLK rises once a clock; on D it rises once every two toggles
    cv2 = 10e-15 * energy_scratch.VDD ** 2 * 1e15
    got = energy_scratch.energy(capacitor_cell, "capcell", "tt", energy_scratch.PATTERNS["1"], tmp_path)
    assert got["clk_fj"] == pytest.approx(cv2, rel=0.02)
    assert got["d_fj"] == pytest.approx(cv2 / 2, rel=0.02)
    assert abs(got["vpwr_fj"]) < 0.01 * cv2


def test_energy_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        energy_scratch.energy(tmp_path / "nokit.spice", "capcell", "tt", "01" * 10, tmp_path)
