import os
import subprocess
from pathlib import Path

import pytest

import pinaccess

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "ob_tspcff_1_clk_obs.lef"


def library_cells():
    binary = Path(os.environ.get("OBRINE", ROOT / "target/release/obrine"))
    if not binary.is_file():
        return ["obrine binary missing"]
    out = subprocess.run([binary, "cells"], capture_output=True, text=True, timeout=60)
    return out.stdout.split() or ["no cell listed"]


@pytest.fixture(scope="module")
def built_lef(obrine, tmp_path_factory):
    out = tmp_path_factory.mktemp("lef")
    r = subprocess.run([obrine, "build", "--out", out], capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    return out / "lef"


@pytest.mark.parametrize("cell", library_cells())
def test_every_signal_pin_has_an_access_point(built_lef, cell, tmp_path):
    lef = built_lef / f"{cell}.lef"
    pins, counts = pinaccess.run(lef, tmp_path)
    unreached = [p for p in pins if counts.get(p, 0) < 1]
    assert not unreached, f"{cell}: no access point for {unreached}"


def test_the_clk_strap_as_obstruction_hides_clk(tmp_path):
    pins, counts = pinaccess.run(CASE, tmp_path)
    assert counts.get("CLK") == 0, counts


def test_missing_openroad_lef_and_kit_fail(tmp_path, monkeypatch):
    with pytest.raises(pinaccess.PinAccessError, match="not on PATH"):
        pinaccess.run(CASE, tmp_path, openroad="nokit-openroad")
    with pytest.raises(pinaccess.PinAccessError, match="missing"):
        pinaccess.run(tmp_path / "nokit.lef", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pinaccess.PinAccessError, match="missing"):
        pinaccess.run(CASE, tmp_path)


def test_garbled_reports_and_lefs_fail(tmp_path):
    with pytest.raises(pinaccess.PinAccessError, match="before its report"):
        pinaccess.parse("[INFO DRT-0165] Start pin access.\n", ["CLK"])
    with pytest.raises(pinaccess.PinAccessError, match="unparsed"):
        pinaccess.parse("ACCESS CLK one\nPIN ACCESS DONE\n", ["CLK"])
    with pytest.raises(pinaccess.PinAccessError, match="no access line"):
        pinaccess.parse("ACCESS CLK 1\nPIN ACCESS DONE\n", ["CLK", "D"])
    assert pinaccess.parse("ACCESS CLK 2\nACCESS D 1\nPIN ACCESS DONE\n", ["CLK", "D"]) == {"CLK": 2, "D": 1}
    assert pinaccess.parse("[ERROR DRT-0073] No access point for dut/D (x).\n", ["CLK", "D"]) == {"D": 0}
    two = tmp_path / "two.lef"
    two.write_text("MACRO a\n  SIZE 1 BY 2.72 ;\nEND a\nMACRO b\nEND b\n")
    with pytest.raises(pinaccess.PinAccessError, match="2 macros"):
        pinaccess.read_macro(two)
    no_use = tmp_path / "nouse.lef"
    no_use.write_text("MACRO a\n  SIZE 1 BY 2.72 ;\n  PIN A\n    DIRECTION INPUT ;\n  END A\nEND a\n")
    with pytest.raises(pinaccess.PinAccessError, match="no USE"):
        pinaccess.read_macro(no_use)
