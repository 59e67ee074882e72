import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))


def listed_misses():
    """tests:FILE::CASE rows of signoff/pending, with their reasons"""
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.startswith("tests:"):
            key, _, reason = line.partition(" ")
            rows[key[len("tests:"):]] = reason.strip()
    return rows


def pytest_collection_modifyitems(config, items):
    # a listed miss still runs; strict, so a case that starts to pass fails until its row goes
    misses = listed_misses()
    for item in items:
        case = f"{Path(item.fspath).name}::{item.name}"
        if case in misses:
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"listed miss: {misses[case]}"))
    unknown = set(misses) - {f"{Path(i.fspath).name}::{i.name}" for i in items}
    if unknown and not config.getoption("-k") and not config.args[1:]:
        raise pytest.UsageError(f"signoff/pending lists test cases that do not exist: {sorted(unknown)}")


@pytest.fixture(scope="session")
def obrine():
    binary = Path(os.environ.get("OBRINE", ROOT / "target/release/obrine"))
    if not binary.is_file():
        pytest.fail(f"{binary} is missing; run cargo build --release first")
    return binary

