import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import energy_scratch  # noqa: E402
import energy_split  # noqa: E402
import flop_deck  # noqa: E402
import ob_plff_1_clk_high  # noqa: E402
import ob_plff_1_mismatch  # noqa: E402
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


def test_q_must_hold_within_10_percent_after_d_returns():
    holds, vdd = ob_plff_1_clk_high.holds, ob_plff_1_clk_high.VDD
    assert holds(1, (0.9 * vdd, vdd)) and not holds(1, (0.89 * vdd, vdd))
    assert holds(0, (0.0, 0.1 * vdd)) and not holds(0, (0.0, 0.11 * vdd))


def short_high(netlist):
    """Q's crossings, and whether Q holds, writing 1 at ss with a 500 ps high phase"""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    times, span = ob_plff_1_clk_high.run(netlist, "ob_plff_1", "ss", 1, 500e-12)
    return len(times), ob_plff_1_clk_high.holds(1, span)


def test_a_latch_left_open_in_the_low_phase_fails():
    # MP9 as a keeper on P: PB has no pull-up when CLK falls before CKD, so Q follows D's return
    assert short_high(ROOT / "tests" / "cases" / "ob_plff_1_keeper.spice") == (2, False)


def test_the_committed_schematic_holds_after_a_short_high_phase():
    assert short_high(ROOT / "cdl" / "ob_plff_1.cdl") == (1, True)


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
    with pytest.raises(FileNotFoundError, match="nokit.spice"):
        energy_scratch.energy(tmp_path / "nokit.spice", "capcell", "tt", "01" * 10, tmp_path)


def test_energy_of_a_netlist_that_ngspice_refuses_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt capcell CLK D VGND VNB VPB VPWR Q\nc1 CLK VGND\n.ends\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        energy_scratch.energy(path, "capcell", "tt", "01" * 10, tmp_path)


# the flop instance

def netlist(tmp_path, subckt):
    path = tmp_path / "cell.spice"
    path.write_text(f"* cell\n.subckt {subckt}\nX0 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    return path


def test_the_instance_keeps_the_port_order_and_holds_reset_b_high(tmp_path):
    path = netlist(tmp_path, "ob_x CLK D RESET_B VGND VNB VPB VPWR Q")
    assert flop_deck.instance(path, "ob_x") == "xdut CLK D VPWR VGND VNB VPB VPWR Q ob_x"
    path = netlist(tmp_path, "ob_y D CLK VGND VNB VPB VPWR Q")
    assert flop_deck.instance(path, "ob_y") == "xdut D CLK VGND VNB VPB VPWR Q ob_y"


def test_an_unknown_port_a_missing_pin_or_cell_is_refused(tmp_path):
    with pytest.raises(flop_deck.NetlistError, match="SCE"):
        flop_deck.instance(netlist(tmp_path, "ob_x CLK D SCE VGND VNB VPB VPWR Q"), "ob_x")
    with pytest.raises(flop_deck.NetlistError, match="Q"):
        flop_deck.instance(netlist(tmp_path, "ob_x CLK D VGND VNB VPB VPWR"), "ob_x")
    with pytest.raises(flop_deck.NetlistError, match="no .subckt"):
        flop_deck.instance(netlist(tmp_path, "ob_x CLK D VGND VNB VPB VPWR Q"), "nokit")


# the VPWR split

def test_each_pfet_on_vpwr_gets_a_sense_source_on_that_side():
    text = (".subckt ob_x CLK D VGND VNB VPB VPWR Q\n"
            "X0 q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
            "X1 VPWR d db VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
            "X2 q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
            "X3 a b f1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
            ".ends\n")
    out, sensors = energy_split.sensed(text, "ob_x")
    assert sensors == [("vsense0", "q", "m"), ("vsense1", "db", "d")]
    lines = out.splitlines()
    assert lines[1].split()[:4] == ["X0", "q", "m", "sense0"]
    assert lines[2].split()[:4] == ["X1", "sense1", "d", "db"]
    assert lines[3].split()[:4] == ["X2", "q", "m", "VGND"]
    assert lines[4].split()[:4] == ["X3", "a", "b", "f1"]
    assert "vsense0 VPWR sense0 0" in lines and "vsense1 VPWR sense1 0" in lines
    assert lines[-1] == ".ends"


def test_a_cell_without_a_pfet_on_vpwr_cannot_be_split():
    with pytest.raises(energy_split.SplitError, match="no pfet"):
        energy_split.sensed(".subckt ob_x A VGND VPWR\nX0 a b VGND VNB sky130_fd_pr__nfet_01v8\n.ends\n", "ob_x")
    with pytest.raises(energy_split.SplitError, match="no pfet"):
        energy_split.sensed(".subckt ob_y A VGND VPWR\nX0 a b VPWR VPB sky130_fd_pr__pfet_01v8_hvt\n.ends\n", "nokit")


def test_the_split_adds_up_to_the_scratch_bench_supply_energy(tmp_path):
    bits = energy_scratch.PATTERNS["0.5"]
    total, booked = energy_split.split(ROOT / "cdl" / "ob_tspcff_1.cdl", "ob_tspcff_1", "tt", bits, tmp_path / "a")
    (tmp_path / "b").mkdir()
    plain = energy_scratch.energy(ROOT / "cdl" / "ob_tspcff_1.cdl", "ob_tspcff_1", "tt", bits, tmp_path / "b")
    assert total == pytest.approx(plain["vpwr_fj"], rel=0.01)
    assert sum(e for e, _ in booked.values()) == pytest.approx(total, rel=0.01)
    assert booked["q"][1] == {"qb"}


# the mismatch spread

def test_each_sample_turns_mismatch_on_with_its_own_seed():
    text = "* ss\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1 \n.temp 100\n"
    got = ob_plff_1_mismatch.sample_header(text, 17)
    assert ".param MC_MM_SWITCH=1\n" in got and ".option seed=17\n" in got
    assert "MC_MM_SWITCH=0" not in got and "seed=1 " not in got


def test_a_header_without_switch_or_seed_is_refused():
    with pytest.raises(ob_plff_1_mismatch.MismatchError):
        ob_plff_1_mismatch.sample_header(".option seed=1\n.temp 25\n", 2)
    with pytest.raises(ob_plff_1_mismatch.MismatchError):
        ob_plff_1_mismatch.sample_header(".param MC_MM_SWITCH=0\n.temp 25\n", 2)
