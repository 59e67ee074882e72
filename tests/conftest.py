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


@pytest.fixture(scope="session")
def header(tmp_path_factory):
    """the models at tt, 25 C and vdd 1.8 V"""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    combined = Path(pdk, "sky130A", "libs.tech", "combined")
    lib = combined / "sky130.lib.spice"
    if not lib.is_file():
        pytest.fail(f"{lib} is missing")
    # the tt section written out, as signoff's header has it: ngspice takes 5 s a deck to find it by .lib
    section, inside = [], False
    for line in lib.read_text().splitlines():
        words = line.split()
        if words[:2] in ([".lib", "tt"], [".endl", "tt"]):
            inside = words[0] == ".lib"
        elif inside:
            section.append(f".include {combined / words[1]}" if words[:1] == [".include"] else line)
    if not section:
        pytest.fail(f"{lib} has no tt section")
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text("* tt\n" + "\n".join(section) + "\n.temp 25\n.param vdd=1.8\n")
    return path
