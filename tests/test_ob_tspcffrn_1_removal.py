import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ob_tspcffrn_1_removal as bench  # noqa: E402

COMMITTED = ROOT / "lib" / "obrine__tt_025C_1v80.lib"
SCHEMATIC = ROOT / "cdl" / "ob_tspcffrn_1.cdl"

# one entry at the first index point, with the removal given
ONE_ENTRY = """library ("nokit") {
    time_unit : "1ns";
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    lu_table_template ("vio_1_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01");
        index_2("0.01");
    }
    cell ("ob_tspcffrn_1") {
        pin ("RESET_B") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("vio_1_1") {
                    index_1("0.01");
                    index_2("0.01");
                    values("REMOVAL");
                }
            }
        }
    }
}
"""


def one_entry(tmp_path, removal, text=ONE_ENTRY):
    path = tmp_path / "one.lib"
    path.write_text(text.replace("REMOVAL", removal))
    return path


# the Liberty table

def test_the_committed_table_is_read_by_clk_slew_then_reset_slew():
    clk, reset, rows, swing = bench.removal_table(COMMITTED)
    assert len(clk) == len(reset) == 3 and [len(row) for row in rows] == [3, 3, 3]
    assert clk[0] == reset[0] == 0.01 and swing == pytest.approx(0.6)


def test_a_transposed_template_is_refused(tmp_path):
    text = ONE_ENTRY.replace('variable_1 : "related_pin_transition";\n        variable_2 : "constrained_pin_transition";',
                             'variable_1 : "constrained_pin_transition";\n        variable_2 : "related_pin_transition";')
    assert text != ONE_ENTRY
    with pytest.raises(bench.BenchError, match="variables"):
        bench.removal_table(one_entry(tmp_path, "0.1", text))


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.removal_table(tmp_path / "none.lib")


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="other than numbers"):
        bench.removal_table(one_entry(tmp_path, "0.1x"))


def test_a_cell_without_the_removal_arc_fails(tmp_path):
    text = ONE_ENTRY.replace('"removal_rising"', '"recovery_rising"')
    with pytest.raises(bench.BenchError, match="0 removal_rising arcs"):
        bench.removal_table(one_entry(tmp_path, "0.1", text))


def test_a_removal_related_to_another_pin_fails(tmp_path):
    text = ONE_ENTRY.replace('related_pin : "CLK"', 'related_pin : "D"')
    with pytest.raises(bench.BenchError, match="related"):
        bench.removal_table(one_entry(tmp_path, "0.1", text))


def test_a_short_table_fails(tmp_path):
    text = ONE_ENTRY.replace('index_2("0.01");\n                    values', 'index_2("0.01, 0.5");\n                    values')
    assert text != ONE_ENTRY
    with pytest.raises(bench.BenchError, match="1 values for 1 by 2"):
        bench.removal_table(one_entry(tmp_path, "0.1", text))


# the timeline

@pytest.mark.parametrize("removal", [-0.3, 0.0, 0.2])
@pytest.mark.parametrize("clk_ramp, reset_ramp", [(0.0167, 8.33), (8.33, 0.0167), (0.0167, 0.0167)])
def test_both_ramps_start_after_d_has_risen_under_the_reset(removal, clk_ramp, reset_ramp):
    edge, release, stop = bench.timeline(clk_ramp, reset_ramp, removal)
    after = bench.D_UP + bench.HELD_RAMP / 2 + bench.GAP
    assert min(edge - clk_ramp / 2, release - reset_ramp / 2) == pytest.approx(after)
    assert release == pytest.approx(edge + removal)
    assert stop == pytest.approx(max(edge + clk_ramp / 2, release + reset_ramp / 2) + bench.SETTLE)


# judging a point, and the worst over points

def test_a_peak_just_over_half_vdd_is_an_error_and_one_just_under_is_not():
    assert bench.judge((1, 1), 1.79, 0.01, 0.899, 1.8)
    assert not bench.judge((1, 1), 1.79, 0.01, 0.901, 1.8)


@pytest.mark.parametrize("history, q_stored", [((1, 1), 0.2), ((0, 1), 1.6)])
def test_a_history_that_did_not_store_its_value_is_undecided(history, q_stored):
    with pytest.raises(bench.BenchError, match="was not stored"):
        bench.judge(history, q_stored, 0.01, 0.01, 1.8)


def test_a_reset_that_left_q_high_before_the_edge_is_undecided():
    with pytest.raises(bench.BenchError, match="under the reset"):
        bench.judge((0, 0), 0.0, 0.95, 0.95, 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_the_greatest_peak_and_the_errors_in_either_order(order):
    peaks = dict(list({"a": 0.2, "b": 1.7, "c": 0.91, "d": 0.89}.items())[::order])
    assert bench.summary(peaks, 1.8) == (2, 1.7, "b")


def test_no_point_is_an_error():
    with pytest.raises(bench.BenchError, match="no point"):
        bench.summary({}, 1.8)


def test_main_without_the_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["ob_tspcffrn_1_removal.py"]) == 2


def test_main_with_a_garbled_vdd_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8V")
    assert bench.main(["ob_tspcffrn_1_removal.py"]) == 2


# the schematic, at tt: a release long after the edge keeps Q at 0 in every history, and one 1.5 ns before
# the edge lets it capture D's 1

@pytest.mark.parametrize("removal, errors", [("1.0", 0), ("-1.5", 4)])
def test_the_schematic_against_a_late_and_an_early_release(header, tmp_path, removal, errors):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = []
    peaks, short = bench.run(header, SCHEMATIC, one_entry(tmp_path, removal), 1.8, tmp_path / "runs", lines.append)
    assert len(peaks) == len(short) == 4 and len(lines) == 8
    # the release short of the table is as late or as early, by under 1 ps
    assert bench.summary(peaks, 1.8)[0] == bench.summary(short, 1.8)[0] == errors


@pytest.mark.parametrize("slews, entry", [([0.01, 0.5, 1.5], (1, 0)), ([0.01], (0, 0))])
def test_the_short_release_is_tried_at_the_centre_clk_slew_and_the_first_reset_slew(slews, entry):
    assert bench.short_entry(slews) == entry


def test_an_even_clk_index_has_no_centre():
    with pytest.raises(bench.BenchError, match="no centre"):
        bench.short_entry([0.01, 0.5])
