import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ob_plff_1_pulse as bench  # noqa: E402

SCHEMATIC = ROOT / "tests" / "cases" / "ob_plff_1.cdl"

# extracted style: lower-case inner nets, devices renumbered, drain and source either way round
EXTRACTED = """* ob_plff_1, a few devices of it
.subckt ob_plff_1 CLK D VGND VNB VPB VPWR Q
X0 pb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
x1 VGND pb p VNB sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0954 ps=1.25 w=0.36 l=0.15
X2 p pb VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37
+ w=0.42 l=0.15
X3 m p D VNB sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0954 ps=1.25 w=0.36 l=0.15
X4 D pb m VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X5 Q m VGND VNB sky130_fd_pr__nfet_01v8 ad=0.14575 pd=1.63 as=0.14575 ps=1.63 w=0.55 l=0.15
X6 Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
Cw0 p VGND 1.5e-16
Cw1 pb m 2.1e-17
cw2 CLK D 1.07e-16
.ends ob_plff_1
"""


def written(tmp_path, text, name="ob_plff_1.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def copy_of(path):
    return bench.latch_copy(*bench.read_netlist(path))


# latch copy

def test_the_copy_drops_the_enable_drivers_and_keeps_every_capacitor(tmp_path):
    name, text, removed = copy_of(written(tmp_path, EXTRACTED))
    assert name == "ob_plff_1_latch"
    assert removed == ["X0", "x1", "X2"]
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", name, *bench.PORTS, "p", "pb"]
    assert lines[-1] == f".ends {name}"
    heads = [line.split()[0] for line in lines[1:-1]]
    assert heads == ["X3", "X4", "X5", "X6", "Cw0", "Cw1", "cw2"]


def test_the_copy_of_the_schematic_drops_the_five_drivers():
    name, text, removed = copy_of(SCHEMATIC)
    assert sorted(removed) == ["XMN11", "XMN18", "XMP10", "XMP17", "XMP9"]
    assert text.splitlines()[0].split()[-2:] == ["P", "PB"]
    assert len(text.splitlines()) == 2 + 30 - 5


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_netlist(tmp_path / "none.spice")
    cases = {
        "unread line": EXTRACTED.replace("Cw1 pb m", "Rw1 pb m"),
        "not a device line": EXTRACTED.replace("X5 Q m VGND VNB sky130_fd_pr__nfet_01v8", "X5 Q m VGND VNB"),
        "no .ends": EXTRACTED.replace(".ends ob_plff_1\n", ""),
        "no .subckt": "* nothing\n",
        "outside the subcircuit": "X0 a b c d sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n" + EXTRACTED,
        "a second .subckt": EXTRACTED + EXTRACTED,
        "not CLK D": EXTRACTED.replace("D VGND VNB VPB VPWR Q\n", "VGND D VNB VPB VPWR Q\n"),
        "holds no device": ".subckt ob_plff_1 CLK D VGND VNB VPB VPWR Q\nC0 CLK D 1f\n.ends\n",
        "not a capacitor line": EXTRACTED.replace("Cw0 p VGND 1.5e-16", "Cw0 p VGND"),
    }
    for words, text in cases.items():
        with pytest.raises(bench.BenchError, match=words):
            bench.read_netlist(written(tmp_path, text))


def test_a_netlist_without_p_or_its_gates_fails(tmp_path):
    no_p = EXTRACTED.replace(" p ", " n1 ").replace("Cw0 p ", "Cw0 n1 ")
    with pytest.raises(bench.BenchError, match="no net P$"):
        copy_of(written(tmp_path, no_p))
    no_pb = EXTRACTED.replace(" pb ", " n2 ")
    with pytest.raises(bench.BenchError, match="no net PB"):
        copy_of(written(tmp_path, no_pb))
    # P driven but reaching no gate: the copy would hold no latch enable
    no_gate = EXTRACTED.replace("X3 m p D", "X3 m CLK D")
    with pytest.raises(bench.BenchError, match="no gate .* P$"):
        copy_of(written(tmp_path, no_gate))


def test_the_command_fails_and_prints_nothing_without_a_netlist(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    command = [sys.executable, str(ROOT / "benches" / "ob_plff_1_pulse.py")]
    r = subprocess.run(command, env=env, capture_output=True, text=True)
    assert r.returncode == 2 and "SIGNOFF_HEADER" in r.stderr
    header = written(tmp_path, "* header\n", "header.spice")
    env.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    env.update(SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="1.8")
    r = subprocess.run(command, env=env, capture_output=True, text=True)
    assert r.returncode == 1 and "missing" in r.stderr and r.stdout == ""


# ideal pulse

def crossings(points):
    """50% times of a rising then falling PWL pulse"""
    (t0, x0), *rest = points
    times = []
    for t1, x1 in rest:
        if (x0 - 0.5) * (x1 - 0.5) < 0:
            times.append(t0 + (0.5 - x0) / (x1 - x0) * (t1 - t0))
        t0, x0 = t1, x1
    return times


@pytest.mark.parametrize("width", [0.0, 1e-12, 49.9e-12, 50.1e-12, 200e-12])
def test_the_ideal_pulse_is_width_apart_at_50_percent(width):
    # edges of 40 and 60 ps: a flat top from a 50 ps width
    points = bench.ideal_pulse(1e-9, width, 40e-12, 60e-12)
    assert len(points) == (4 if width >= 50e-12 else 3)
    assert max(x for _, x in points) <= 1
    if width > 0:
        start, end = crossings(points)
        assert end - start == pytest.approx(width, abs=1e-18)
    assert points[1][0] - points[0][0] <= 40e-12 + 1e-18
    with pytest.raises(bench.BenchError, match="negative"):
        bench.ideal_pulse(1e-9, -1e-12, 40e-12, 60e-12)


# bisection and the worst of two values

@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    """the bench on a synthetic netlist, with P's pulse given and the write run replaced by a threshold per value"""
    threshold = {}
    monkeypatch.setattr(bench.Latch, "writes", lambda self, value, width, rise, fall, run: width >= threshold[value])
    pulses = {
        1: {"width": 150e-12, "rise": 40e-12, "fall": 25e-12},
        0: {"width": 140e-12, "rise": 60e-12, "fall": 25e-12},
    }
    monkeypatch.setattr(bench, "cell_pulse", lambda header, netlist, cell, value, vdd, folder: pulses[value])
    header = written(tmp_path, "* header\n", "header.spice")
    netlist = written(tmp_path, EXTRACTED)
    reported = {}

    def run():
        reported.clear()
        return bench.run(header, netlist, 1.8, tmp_path / "run", reported.__setitem__)[0]

    return threshold, pulses, reported, run


def test_the_search_lands_within_one_step_above_the_threshold(fake_bench):
    threshold, _, _, run = fake_bench
    lo, hi = bench.BRACKET_PS
    step = (hi - lo) / 2 ** bench.STEPS
    for edge in (lo + 0.1, 61.3, 89.45, hi - 0.1):
        threshold.update({1: edge * 1e-12, 0: 10e-12})
        got = run()["min_write_pulse_1_ps"]
        assert edge <= got < edge + step + 1e-9, (edge, got)


def test_a_bracket_that_does_not_hold_the_threshold_fails(fake_bench):
    threshold, _, _, run = fake_bench
    lo, hi = (w * 1e-12 for w in bench.BRACKET_PS)
    threshold.update({1: lo, 0: 50e-12})
    with pytest.raises(bench.SearchError, match="low end"):
        run()
    threshold.update({1: 50e-12, 0: hi + 1e-12})
    with pytest.raises(bench.SearchError, match="high end"):
        run()


@pytest.mark.parametrize("writes", [{1: 60e-12, 0: 80e-12}, {1: 80e-12, 0: 60e-12}])
def test_the_minimum_write_pulse_is_the_greater_of_both_values(fake_bench, writes):
    threshold, _, _, run = fake_bench
    threshold.update(writes)
    figures = run()
    assert 80 <= figures["min_write_pulse_ps"] < 80.5
    assert figures["pulse_width_ps"] == pytest.approx(140)
    assert figures["pulse_margin"] == pytest.approx(140 / figures["min_write_pulse_ps"])


def test_an_undecided_slew_reports_the_widths_and_stops_before_the_search(fake_bench):
    threshold, pulses, reported, run = fake_bench
    threshold.update({1: 60e-12, 0: 80e-12})
    del pulses[0]["fall"]
    with pytest.raises(bench.BenchError, match="undecided: P's fall writing 0$"):
        run()
    assert reported["pulse_width_ps"] == pytest.approx(140)
    assert "p_fall_10_50_0_ps" not in reported and "p_rise_10_50_0_ps" in reported
    assert not [name for name in reported if name.startswith("min_write") or name == "pulse_margin"]


def test_the_summary_takes_the_lesser_pulse_and_the_greater_write_in_both_orders():
    one = bench.summary({1: 150.0, 0: 140.0}, {1: 60.0, 0: 80.0})
    two = bench.summary({0: 150.0, 1: 140.0}, {0: 60.0, 1: 80.0})
    assert one == two == {"pulse_width_ps": 140.0, "min_write_pulse_ps": 80.0, "pulse_margin": 1.75}
    with pytest.raises(bench.BenchError, match="both values"):
        bench.summary({1: 150.0}, {1: 60.0, 0: 80.0})
    with pytest.raises(bench.BenchError, match="write pulse of 0"):
        bench.summary({1: 150.0, 0: 140.0}, {1: 0.0, 0: 0.0})


# one corner against a direct sweep, about 15 s

def test_min_write_pulse_against_a_direct_sweep_at_tt(header, tmp_path):
    figures, pulses, latch = bench.run(header, SCHEMATIC, 1.8, tmp_path)
    widths = [20e-12 * k for k in range(11)]
    jobs = [(value, width) for value in (1, 0) for width in widths]

    def point(job):
        value, width = job
        _, rise, fall = pulses[value]
        return latch.writes(value, width, rise, fall, f"sweep{value}_{width * 1e12:.0f}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        passes = dict(zip(jobs, pool.map(point, jobs)))
    for value in (1, 0):
        row = [passes[(value, w)] for w in widths]
        first = row.index(True)
        assert first > 0 and all(row[first:]), (value, row)
        got = figures[f"min_write_pulse_{value}_ps"] * 1e-12
        assert widths[first - 1] < got <= widths[first], (value, got, row)
    assert figures["min_write_pulse_ps"] == max(figures["min_write_pulse_1_ps"], figures["min_write_pulse_0_ps"])
