import concurrent.futures
import os
import re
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
X7 x CLK pb VNB sky130_fd_pr__nfet_01v8 ad=0.11688 pd=0.975 as=0.14575 ps=1.63 w=0.55 l=0.15
Cw0 p VGND 1.5e-16
Cw1 pb m 2.1e-17
cw2 CLK D 1.07e-16
.ends ob_plff_1
"""

# a redesign with an inverter from P to pn, which opens the transmission gate
INVERTED = EXTRACTED.replace("X3 m p D", "X3 m pn D").replace(
    "Cw0 p VGND",
    "X8 pn p VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    "X9 pn p VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
    "Cw0 p VGND",
)

PULSES = {
    1: {"width": 150e-12, "rise": 40e-12, "fall": 25e-12, "pb_width": 180e-12, "pb_fall": 90e-12, "pb_rise": 310e-12},
    0: {"width": 140e-12, "rise": 60e-12, "fall": 25e-12, "pb_width": 170e-12, "pb_fall": 70e-12, "pb_rise": 260e-12},
}


def written(tmp_path, text, name="ob_plff_1.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def copy_of(path):
    return bench.latch_copy(*bench.read_netlist(path))


# latch copy

def test_the_copy_drops_the_drivers_of_pb_and_keeps_every_other_element(tmp_path):
    name, text, removed = copy_of(written(tmp_path, EXTRACTED))
    assert name == "ob_plff_1_latch"
    assert removed == ["X0", "X7"]
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", name, *bench.PORTS, "pb"]
    assert lines[-1] == f".ends {name}"
    heads = [line.split()[0] for line in lines[1:-1]]
    assert heads == ["x1", "X2", "X3", "X4", "X5", "X6", "Cw0", "Cw1", "cw2"]


def test_the_copy_of_the_schematic_keeps_the_enable_driver():
    name, text, removed = copy_of(SCHEMATIC)
    assert sorted(removed) == ["XMN11", "XMP10", "XMP9"]
    lines = text.splitlines()
    assert lines[0].split()[2:] == [*bench.PORTS, "PB"]
    assert {"XMP17", "XMN18"} <= {line.split()[0] for line in lines}
    assert len(lines) == 2 + 30 - 3


def test_the_copy_does_not_depend_on_the_gates_on_p(tmp_path):
    _, text, removed = copy_of(written(tmp_path, INVERTED))
    assert removed == ["X0", "X7"]
    assert {"X3", "X8", "X9"} <= {line.split()[0] for line in text.splitlines()}
    no_gate_on_p = EXTRACTED.replace("X3 m p D", "X3 m CLK D")
    assert copy_of(written(tmp_path, no_gate_on_p))[2] == ["X0", "X7"]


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


def test_a_netlist_without_p_pb_or_a_gate_on_pb_fails(tmp_path):
    no_p = EXTRACTED.replace(" p ", " n3 ").replace("Cw0 p ", "Cw0 n3 ")
    with pytest.raises(bench.BenchError, match="no net P$"):
        copy_of(written(tmp_path, no_p))
    no_pb = EXTRACTED.replace(" pb ", " n2 ")
    with pytest.raises(bench.BenchError, match="no net PB$"):
        copy_of(written(tmp_path, no_pb))
    # PB driven but reaching no gate: the copy would have nothing for the source to drive
    no_gate = EXTRACTED.replace("VGND pb p", "VGND CLK p").replace("p pb VPWR", "p CLK VPWR")
    no_gate = no_gate.replace("D pb m", "D CLK m")
    with pytest.raises(bench.BenchError, match="no gate .* PB$"):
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


# ideal pulse and the PB source

def crossings(points, level):
    """(time, direction) of every crossing of level by a PWL"""
    (t0, x0), *rest = points
    found = []
    for t1, x1 in rest:
        if (x0 - level) * (x1 - level) < 0:
            found.append((t0 + (level - x0) / (x1 - x0) * (t1 - t0), "rise" if x1 > x0 else "fall"))
        t0, x0 = t1, x1
    return found


@pytest.mark.parametrize("lead, trail", [(40e-12, 60e-12), (60e-12, 40e-12)])
@pytest.mark.parametrize("width", [0.0, 1e-12, 49.9e-12, 50.1e-12, 200e-12])
def test_the_ideal_pulse_is_width_apart_at_50_percent_with_its_own_edges(width, lead, trail):
    points = bench.ideal_pulse(1e-9, width, lead, trail)
    assert len(points) == (4 if width >= 50e-12 else 3)
    assert max(x for _, x in points) <= 1
    if width > 0:
        (start, _), (end, _) = crossings(points, 0.5)
        assert end - start == pytest.approx(width, abs=1e-18)
    (t0, x0), (t1, x1) = points[:2]
    (t2, x2), (t3, x3) = points[-2:]
    assert (x1 - x0) / (t1 - t0) == pytest.approx(1 / lead)
    assert (x2 - x3) / (t3 - t2) == pytest.approx(1 / trail)
    with pytest.raises(bench.BenchError, match="negative"):
        bench.ideal_pulse(1e-9, -1e-12, lead, trail)


def pwl(deck, source):
    line = next(line for line in deck.splitlines() if line.split()[:1] == [source])
    numbers = [float(word) for word in re.search(r"PWL\((.*)\)", line).group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


@pytest.mark.parametrize("fall, rise", [(90e-12, 310e-12), (310e-12, 90e-12)])
@pytest.mark.parametrize("width", [60e-12, 400e-12])
def test_the_pb_source_has_pb_edges_and_the_width_under_test(tmp_path, width, fall, rise):
    vdd = 1.8
    deck, start, end = bench.write_deck(tmp_path / "h", tmp_path / "l", "ob_plff_1_latch", 1, width, fall, rise, vdd)
    pb, d = pwl(deck, "venable_bar"), pwl(deck, "vd")
    assert pb[0] == (0.0, vdd) and pb[-1][1] == vdd and pb[-1][0] < end

    # the deck prints times to 7 digits
    preset = [(t, v) for t, v in pb if t < start - 1e-15]
    under_test = [(t, v) for t, v in pb if t >= start - 1e-15]
    assert [c[1] for c in crossings(preset, vdd / 2)] == ["fall", "rise"]
    d_moves = [t for (t, v), (_, w) in zip(d, d[1:]) if v != w]
    assert len(d_moves) == 1 and preset[-1][0] < d_moves[0] and d[-1][0] < start
    assert under_test[0] == (pytest.approx(start), vdd)

    (down, _), (up, _) = crossings(under_test, vdd / 2)
    assert up - down == pytest.approx(width, abs=1e-15)
    if width > (fall + rise) / 1.2:
        (f80, _), (r80, _) = crossings(under_test, 0.8 * vdd)
        (f20, _), (r20, _) = crossings(under_test, 0.2 * vdd)
        assert f20 - f80 == pytest.approx(fall, abs=1e-15)
        assert r80 - r20 == pytest.approx(rise, abs=1e-15)
    assert re.search(rf"meas tran p_width trig v\(xlatch\.p\) val=0\.9 td={start:.6e} rise=1 ", deck)


def test_the_cell_deck_measures_p_at_10_and_50_and_pb_at_20_and_80_percent():
    deck = bench.cell_deck("h", "n", "ob_plff_1", 1, 1.8)
    found = {}
    pattern = r"^meas tran (\w+) trig v\(xdut\.(\w+)\) val=(\S+) td=\S+ (\w+)=1 targ v\(xdut\.(\w+)\) val=(\S+) td=\S+ (\w+)=1$"
    for m in re.finditer(pattern, deck, re.M):
        found[m.group(1)] = (m.group(2), float(m.group(3)), m.group(4), m.group(5), float(m.group(6)), m.group(7))
    assert found == {
        "width": ("p", 0.9, "rise", "p", 0.9, "fall"),
        "rise": ("p", 0.18, "rise", "p", 0.9, "rise"),
        "fall": ("p", 0.9, "fall", "p", 0.18, "fall"),
        "pb_width": ("pb", 0.9, "fall", "pb", 0.9, "rise"),
        "pb_fall": ("pb", 1.44, "fall", "pb", 0.36, "fall"),
        "pb_rise": ("pb", 0.36, "rise", "pb", 1.44, "rise"),
    }


# ngspice output read back

def cell_output(**lines):
    """measure lines of every quantity, each 100 ps long from 5.2 ns; a keyword replaces one, None drops it"""
    text = {q: f"{q:<20}=  1.000000e-10 targ=  5.300000e-09 trig=  5.200000e-09" for q in bench.CELL_MEASURES}
    text.update(lines)
    return "\n".join(line for line in text.values() if line is not None) + "\n"


def test_the_cell_run_reads_every_measure_and_drops_only_undecided_ones(tmp_path, monkeypatch):
    output = {}
    monkeypatch.setattr(bench.flop_deck, "simulate", lambda folder, text, allowed=(): output["text"])
    output["text"] = cell_output()
    assert bench.cell_pulse("h", "n", "ob_plff_1", 1, 1.8, tmp_path) == {q: 1e-10 for q in bench.CELL_MEASURES}
    output["text"] = cell_output(pb_rise=None)
    assert set(bench.cell_pulse("h", "n", "ob_plff_1", 1, 1.8, tmp_path)) == set(bench.CELL_MEASURES) - {"pb_rise"}
    cases = {
        "unparsed pb_fall": cell_output(pb_fall="pb_fall = 1.0e-10x targ= 5.3e-09 trig= 5.2e-09"),
        "unparsed width": cell_output(width="width = nan targ= 5.3e-09 trig= 5.2e-09"),
        "pb_width has no targ and trig": cell_output(pb_width="pb_width = 1.0e-10"),
        "PB's rise writing 1 runs .* not after the edge": cell_output(pb_rise="pb_rise = 1e-10 targ= 5.0e-09 trig= 4.9e-09"),
        "P's fall writing 1 runs .* not after the edge": cell_output(fall="fall = 1e-10 targ= 7.1e-09 trig= 7.0e-09"),
    }
    for words, text in cases.items():
        output["text"] = text
        with pytest.raises(bench.BenchError, match=words):
            bench.cell_pulse("h", "n", "ob_plff_1", 1, 1.8, tmp_path)


def test_the_write_run_reads_q_and_p(tmp_path, monkeypatch):
    latch = bench.Latch(tmp_path / "h", written(tmp_path, EXTRACTED), 1.8, tmp_path / "latch")
    _, start, _ = bench.write_deck(latch.header, latch.path, latch.name, 1, 200e-12, 90e-12, 310e-12, 1.8)
    p_width = f"p_width = 1.5e-10 targ= {start + 250e-12:.6e} trig= {start + 100e-12:.6e}"
    output = {}
    monkeypatch.setattr(bench.flop_deck, "simulate", lambda folder, text, allowed=(): output["text"])

    def writes(value, *lines):
        output["text"] = "\n".join(lines) + "\n"
        return latch.writes(value, 200e-12, 90e-12, 310e-12, "w")

    assert writes(1, "q_end = 1.79", p_width) == (True, 1.5e-10)
    assert writes(0, "q_end = 1.79", p_width) == (False, 1.5e-10)
    assert writes(0, "q_end = 0.01") == (True, None)
    with pytest.raises(bench.BenchError, match="no q_end"):
        writes(1, p_width)
    with pytest.raises(bench.BenchError, match="unparsed q_end"):
        writes(1, "q_end = 1.79e", p_width)
    with pytest.raises(bench.BenchError, match="not after the pulse"):
        writes(1, "q_end = 1.79", f"p_width = 1.5e-10 targ= {start - 10e-12:.6e} trig= {start - 160e-12:.6e}")


# bisection and the worst of two values

@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    """the bench on a synthetic netlist, with the in-cell figures given and the write run replaced by a
    threshold on PB's width and a P width per value"""
    threshold = {}
    p_width = {1: lambda w: w - 20e-12, 0: lambda w: w - 20e-12}
    calls = []

    def writes(self, value, width, fall, rise, run):
        calls.append((value, fall, rise))
        return width >= threshold[value], p_width[value](width)

    monkeypatch.setattr(bench.Latch, "writes", writes)
    pulses = {v: dict(p) for v, p in PULSES.items()}
    monkeypatch.setattr(bench, "cell_pulse", lambda header, netlist, cell, value, vdd, folder: pulses[value])
    header = written(tmp_path, "* header\n", "header.spice")
    netlist = written(tmp_path, EXTRACTED)
    reported = {}

    def run():
        reported.clear()
        calls.clear()
        return bench.run(header, netlist, 1.8, tmp_path / "run", reported.__setitem__)[0]

    return threshold, p_width, pulses, reported, calls, run


def test_the_search_lands_within_one_step_above_the_threshold(fake_bench):
    threshold, _, _, _, _, run = fake_bench
    lo, hi = bench.BRACKET_PS
    step = (hi - lo) / 2 ** bench.STEPS
    for edge in (lo + 0.1, 61.3, 389.45, hi - 0.1):
        threshold.update({1: edge * 1e-12, 0: 100e-12})
        figures = run()
        got = figures["min_write_pb_1_ps"]
        assert edge <= got < edge + step + 1e-9, (edge, got)
        assert figures["min_write_pulse_1_ps"] == pytest.approx(got - 20)


def test_every_write_run_has_pb_edges_of_its_own_value(fake_bench):
    threshold, _, _, _, calls, run = fake_bench
    threshold.update({1: 100e-12, 0: 100e-12})
    run()
    assert {v for v, _, _ in calls} == {0, 1}
    for value, fall, rise in calls:
        assert (fall, rise) == (PULSES[value]["pb_fall"], PULSES[value]["pb_rise"])


def test_a_bracket_that_does_not_hold_the_threshold_fails(fake_bench):
    threshold, _, _, _, _, run = fake_bench
    lo, hi = (w * 1e-12 for w in bench.BRACKET_PS)
    threshold.update({1: lo, 0: 50e-12})
    with pytest.raises(bench.SearchError, match="low end"):
        run()
    threshold.update({1: 50e-12, 0: hi + 1e-12})
    with pytest.raises(bench.SearchError, match="high end"):
        run()


def test_p_not_crossing_at_the_least_pb_width_fails(fake_bench):
    threshold, p_width, _, reported, _, run = fake_bench
    threshold.update({1: 100e-12, 0: 100e-12})
    p_width[0] = lambda w: w - 20e-12 if w > 110e-12 else None
    with pytest.raises(bench.BenchError, match="P does not cross 50% at 100.[0-9]+ ps on PB, the least that writes 0"):
        run()
    assert "min_write_pulse_ps" not in reported and "pulse_margin" not in reported


@pytest.mark.parametrize("greater", [1, 0])
def test_the_minimum_write_pulse_is_the_greater_p_width_of_both_values(fake_bench, greater):
    threshold, p_width, _, _, _, run = fake_bench
    # the value with the lesser PB width has the greater P width
    lesser = 1 - greater
    threshold.update({greater: 60e-12, lesser: 80e-12})
    p_width[greater] = lambda w: w + 40e-12
    p_width[lesser] = lambda w: w
    figures = run()
    assert figures[f"min_write_pb_{greater}_ps"] < figures[f"min_write_pb_{lesser}_ps"]
    assert figures["min_write_pulse_ps"] == figures[f"min_write_pulse_{greater}_ps"]
    assert 100 <= figures["min_write_pulse_ps"] < 101
    assert figures["pulse_width_ps"] == pytest.approx(140)
    assert figures["pulse_margin"] == pytest.approx(140 / figures["min_write_pulse_ps"])


@pytest.mark.parametrize("quantity, label", [("fall", "P's fall"), ("pb_rise", "PB's rise")])
def test_an_undecided_edge_reports_the_widths_and_stops_before_the_search(fake_bench, quantity, label):
    threshold, _, pulses, reported, calls, run = fake_bench
    threshold.update({1: 60e-12, 0: 80e-12})
    del pulses[0][quantity]
    with pytest.raises(bench.BenchError, match=f"undecided: {label} writing 0$"):
        run()
    assert reported["pulse_width_ps"] == pytest.approx(140)
    assert reported["pb_fall_20_80_1_ps"] == pytest.approx(90)
    assert bench.CELL_MEASURES[quantity][1].format(0) not in reported
    assert not calls
    assert not [name for name in reported if name.startswith("min_write") or name == "pulse_margin"]


def test_the_summary_takes_the_lesser_pulse_and_the_greater_write_in_both_orders():
    one = bench.summary({1: 150.0, 0: 140.0}, {1: 60.0, 0: 80.0})
    two = bench.summary({0: 150.0, 1: 140.0}, {0: 60.0, 1: 80.0})
    assert one == two == {"pulse_width_ps": 140.0, "min_write_pulse_ps": 80.0, "pulse_margin": 1.75}
    with pytest.raises(bench.BenchError, match="both values"):
        bench.summary({1: 150.0}, {1: 60.0, 0: 80.0})
    with pytest.raises(bench.BenchError, match="write pulse of 0"):
        bench.summary({1: 150.0, 0: 140.0}, {1: 0.0, 0: 0.0})


# one corner against a direct sweep, about 20 s

def sweep_deck(header, latch, name, value, width, fall, rise, vdd=1.8):
    """PB low from 0.2 to 1.2 ns presets the other value, D moves at 1.8 ns, and PB falls from 2.4 ns on
    ramps of 20-80% times fall and rise, width apart at 50%"""
    down, up = fall / 0.6, rise / 0.6
    t0 = 2.4e-9
    t1 = t0 + down / 2 + width - up / 2
    if t1 >= t0 + down:
        shape = [(t0, vdd), (t0 + down, 0.0), (t1, 0.0), (t1 + up, vdd)]
    else:
        meet = (up * down + up * t0 + down * t1) / (up + down)
        shape = [(t0, vdd), (meet, vdd * (meet - t1) / up), (t1 + up, vdd)]
    points = [(0, vdd), (0.2e-9, vdd), (0.25e-9, 0), (1.2e-9, 0), (1.25e-9, vdd), *shape]
    end = shape[-1][0] + 2e-9
    before, after = (0, vdd) if value else (vdd, 0)
    return f"""sweep
.include {header}
.include {latch}
{bench.supplies(vdd)}
vclk CLK 0 0
vd D 0 PWL(0 {before} 1.8n {before} 1.85n {after})
vbar PB 0 PWL({' '.join(f'{t:.6e} {v:.6g}' for t, v in points)})
xlatch CLK D VGND VNB VPB VPWR Q PB {name}
cload Q 0 5f
.control
set num_threads=1
tran 1p {end:.6e} 0 5p
meas tran q_end find v(Q) at={end - 1e-12:.6e}
meas tran p_width trig v(xlatch.p) val={vdd / 2} td={t0:.6e} rise=1 targ v(xlatch.p) val={vdd / 2} td={t0:.6e} fall=1
quit
.endc
.end
"""


def test_min_write_pulse_against_a_direct_sweep_at_tt(header, tmp_path):
    figures, pulses, latch = bench.run(header, SCHEMATIC, 1.8, tmp_path)

    def point(job):
        value, width = job
        folder = tmp_path / f"sweep{value}_{width * 1e12:.0f}"
        folder.mkdir(exist_ok=True)
        deck = sweep_deck(header, latch.path, latch.name, value, width, pulses[value]["pb_fall"], pulses[value]["pb_rise"])
        output = bench.flop_deck.simulate(folder, deck, ("measure  p_width ",))
        q = float(re.search(r"^q_end\s*=\s*(\S+)", output, re.M).group(1))
        p = re.search(r"^p_width\s*=\s*(\S+)", output, re.M)
        return (q > 0.9) == bool(value), float(p.group(1)) if p else None

    def sweep(jobs):
        with concurrent.futures.ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
            return dict(zip(jobs, pool.map(point, jobs)))

    def first_pass(row):
        first = [passed for passed, _ in row].index(True)
        assert first > 0 and all(passed for passed, _ in row[first:]), row
        return first

    # 20 ps over the bracket's lower half, then 1 ps across the step that holds the edge
    coarse = [20e-12 * k for k in range(21)]
    results = sweep([(v, w) for v in (1, 0) for w in coarse])
    fine = {}
    for value in (1, 0):
        first = first_pass([results[(value, w)] for w in coarse])
        fine[value] = [coarse[first - 1] + 1e-12 * k for k in range(21)]
    results = sweep([(v, w) for v in (1, 0) for w in fine[v]])

    step = (bench.BRACKET_PS[1] - bench.BRACKET_PS[0]) / 2 ** bench.STEPS
    for value in (1, 0):
        row = [results[(value, w)] for w in fine[value]]
        first = first_pass(row)
        pb = figures[f"min_write_pb_{value}_ps"]
        # the sweep's deck presets the latch on times of its own, so 0.3 ps either side is allowed
        assert fine[value][first - 1] * 1e12 - 0.3 < pb <= fine[value][first] * 1e12 + step + 0.3, (value, pb, row)
        p = row[first][1]
        assert p is not None and abs(figures[f"min_write_pulse_{value}_ps"] - p * 1e12) < 2, (value, figures, row)
    assert figures["min_write_pulse_ps"] == max(figures["min_write_pulse_1_ps"], figures["min_write_pulse_0_ps"])
