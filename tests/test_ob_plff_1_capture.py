import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flop_deck  # noqa: E402

DECK = ROOT / "benches" / "ob_plff_1_capture.sp"
SCHEMATIC = ROOT / "tests" / "cases" / "ob_plff_1.cdl"
PULSE_HIGH = "+ {15.0n + hold_ps*1p + 100p} 0 {15.1n + hold_ps*1p + 100p} {vdd} {15.3n + hold_ps*1p + 100p} {vdd} {15.4n + hold_ps*1p + 100p} 0"


def capture_errors(header, folder, *edits):
    """capture_errors of the deck on the schematic at tt, after each (old, new) text edit"""
    body = DECK.read_text().split("\n", 1)[1]
    for old, new in edits:
        assert old in body, old
        body = body.replace(old, new)
    text = f"ob_plff_1 capture at tt\n.include {header}\n.include {SCHEMATIC}\n{body}"
    out = flop_deck.simulate(folder, text)
    found = re.search(r"^capture_errors\s*=\s*(\S+)", out, re.M)
    assert found, out[-1500:]
    return float(found.group(1))


def test_the_schematic_captures_every_case(header, tmp_path):
    assert capture_errors(header, tmp_path) == 0


@pytest.mark.parametrize("edit", [
    # D moves well inside the pulse at both firing hold edges: Q races to the new D or never settles
    (".param hold_ps = 750", ".param hold_ps = 150"),
    # the 0-1-0 pulse on D just after the edge, while the pulse is open
    (PULSE_HIGH, "+ 15.15n 0 15.25n {vdd} 15.45n {vdd} 15.55n 0"),
])
def test_a_race_through_the_open_latch_is_counted(header, tmp_path, edit):
    assert capture_errors(header, tmp_path, edit) >= 1
