"""Pass and fail of one point, and the bisection over a bracket that holds the pass-fail edge."""

LATE = 1.1


class SearchError(Exception):
    pass


def capture(settled, delay, recross):
    """Q crossed VDD/2 to the expected value within 110% of the settled delay (delay None: never)
    and did not cross again before the next active edge (recross None: it did not)"""
    if not settled > 0:
        raise SearchError(f"a settled delay of {settled!r}")
    return delay is not None and delay <= LATE * settled and recross is None


def removal(crossing):
    """Q stayed on the reset side of VDD/2 until the next edge (crossing None: it never left)"""
    return crossing is None


def bisect(passes, fail, succeed, steps):
    """least passing value to within (succeed - fail) / 2**steps; the bracket's ends are run first,
    and must fail and pass"""
    if steps < 1:
        raise SearchError("at least one step")
    if not succeed > fail:
        raise SearchError(f"an empty bracket from {fail:.4g} to {succeed:.4g}")
    if not passes(succeed):
        raise SearchError(f"the bracket's passing end {succeed:.4g} fails, so it does not hold the edge")
    if passes(fail):
        raise SearchError(f"the bracket's failing end {fail:.4g} passes, so it does not hold the edge")
    for _ in range(steps):
        middle = (fail + succeed) / 2
        if passes(middle):
            succeed = middle
        else:
            fail = middle
    return succeed


def greatest(values):
    """the greatest of named values, as (name, value); undecided values are an error"""
    values = dict(values)
    if not values:
        raise SearchError("nothing to pick from")
    undecided = [name for name, value in values.items() if value is None]
    if undecided:
        raise SearchError(f"undecided: {', '.join(map(str, undecided))}")
    name = max(values, key=lambda n: values[n])
    return name, values[name]
