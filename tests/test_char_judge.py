import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from obrine.char import judge  # noqa: E402

SETTLED = 0.200

# capture


def test_a_capture_at_109_percent_passes_and_at_111_percent_fails():
    assert judge.capture(SETTLED, 1.09 * SETTLED, None)
    assert not judge.capture(SETTLED, 1.11 * SETTLED, None)


def test_a_capture_that_crosses_again_before_the_next_edge_fails():
    assert not judge.capture(SETTLED, 0.9 * SETTLED, 1.5)


def test_no_crossing_is_no_capture():
    assert not judge.capture(SETTLED, None, None)


def test_an_undecided_settled_delay_is_an_error():
    for settled in (None, 0.0, -0.1):
        with pytest.raises((judge.SearchError, TypeError)):
            judge.capture(settled, 0.1, None)


def test_a_removal_that_lets_q_leave_the_reset_value_fails():
    assert judge.removal(None)
    assert not judge.removal(1.234)


# bisection

def edge_at(limit, calls=None):
    def passes(value):
        if calls is not None:
            calls.append(value)
        return value >= limit
    return passes


def test_the_bisection_lands_within_one_step_above_the_edge():
    fail, succeed, steps = -2.0, 2.0, 10
    step = (succeed - fail) / 2 ** steps
    for limit in (-1.999, -0.3, 0.0, 0.123, 1.99):
        found = judge.bisect(edge_at(limit), fail, succeed, steps)
        assert limit <= found < limit + step, (limit, found)


def test_the_bracket_is_run_first_and_then_each_step_once():
    calls = []
    judge.bisect(edge_at(0.3, calls), -1.0, 1.0, 10)
    assert calls[:2] == [1.0, -1.0]
    assert len(calls) == 12


def test_a_bracket_that_does_not_hold_the_edge_is_an_error():
    with pytest.raises(judge.SearchError, match="passing end"):
        judge.bisect(edge_at(5.0), -1.0, 1.0, 10)
    with pytest.raises(judge.SearchError, match="failing end"):
        judge.bisect(edge_at(-5.0), -1.0, 1.0, 10)


def test_an_edge_one_step_past_either_end_of_the_bracket():
    fail, succeed, steps = 0.0, 1.0, 10
    step = (succeed - fail) / 2 ** steps
    assert judge.bisect(edge_at(succeed - step / 2), fail, succeed, steps) == succeed
    with pytest.raises(judge.SearchError, match="passing end"):
        judge.bisect(edge_at(succeed + step), fail, succeed, steps)
    assert judge.bisect(edge_at(fail + step / 2), fail, succeed, steps) == fail + step
    with pytest.raises(judge.SearchError, match="failing end"):
        judge.bisect(edge_at(fail - step), fail, succeed, steps)


def test_a_bisection_without_steps_or_bracket_is_an_error():
    with pytest.raises(judge.SearchError, match="step"):
        judge.bisect(edge_at(0.0), -1.0, 1.0, 0)
    with pytest.raises(judge.SearchError, match="empty"):
        judge.bisect(edge_at(0.0), 1.0, -1.0, 10)


# the greatest of several

@pytest.mark.parametrize("values", [{"low": 0.172, "high": 0.199}, {"high": 0.199, "low": 0.172}])
def test_the_greatest_is_picked_in_either_order(values):
    assert judge.greatest(values) == ("high", 0.199)


@pytest.mark.parametrize("values", [{"low": 0.199, "high": 0.172}, {"high": 0.172, "low": 0.199}])
def test_the_greatest_follows_the_values_not_the_names(values):
    assert judge.greatest(values) == ("low", 0.199)


def test_an_undecided_value_is_never_picked_past():
    with pytest.raises(judge.SearchError, match="undecided"):
        judge.greatest({"low": None, "high": 0.2})
    with pytest.raises(judge.SearchError, match="nothing"):
        judge.greatest({})
