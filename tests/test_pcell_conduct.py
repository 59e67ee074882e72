import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pcell_conduct as bench  # noqa: E402

SCHEMATIC = """* two devices and a net with none
.SUBCKT arr VSUB a_d a_g a_s p_d p_g p_s p_b free1
Xa a_d a_g a_s VSUB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp p_d p_g p_s p_b sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 m=2
.ENDS arr
"""


def files(tmp_path, schematic, netlist):
    s = tmp_path / "arr.cdl"
    n = tmp_path / "arr.spice"
    s.write_text(schematic)
    n.write_text(netlist)
    return s, n


def test_every_device_conducts(tmp_path, header):
    s, n = files(tmp_path, SCHEMATIC, SCHEMATIC)
    got = bench.run(s, header, n, tmp_path / "run")
    assert got["paths"] == 2
    assert got["dead_paths"] == 0
    assert got["least_on_ua"] > 1


def test_least_current_against_a_direct_run(tmp_path, header):
    # the long pfet is the weaker path; a deck of its own at the same bias gives the same current
    s, n = files(tmp_path, SCHEMATIC, SCHEMATIC)
    got = bench.run(s, header, n, tmp_path / "run")
    deck = tmp_path / "direct.sp"
    deck.write_text(
        f"direct\n.include {header}\n"
        "x1 d 0 s s sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 m=2\n"
        "vs s 0 {vdd}\nvd d 0 {vdd/2}\n"
        ".control\nset num_threads=1\nop\nprint i(vd)\n.endc\n.end\n"
    )
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300).stdout
    m = re.search(r"i\(vd\)\s*=\s*(\S+)", out)
    assert m, out[-1000:]
    direct_ua = abs(float(m.group(1))) * 1e6
    assert got["least_on_ua"] == pytest.approx(direct_ua, rel=0.01)


def test_an_open_drain_is_a_dead_path(tmp_path, header):
    netlist = SCHEMATIC.replace("Xa a_d a_g", "Xa cut a_g")
    s, n = files(tmp_path, SCHEMATIC, netlist)
    got = bench.run(s, header, n, tmp_path / "run")
    assert (got["paths"], got["dead_paths"]) == (2, 1)


def test_a_size_the_models_refuse_fails_with_ngspice_words(tmp_path, header):
    netlist = SCHEMATIC.replace("w=0.42 l=0.15", "w=0.42 l=20.25")
    s, n = files(tmp_path, SCHEMATIC, netlist)
    with pytest.raises(bench.BenchError, match="valid modelname"):
        bench.run(s, header, n, tmp_path / "run")


def test_the_floor_just_past_it():
    assert bench.figures({"a": 1.01e-9, "b": 2e-6})["dead_paths"] == 0
    assert bench.figures({"a": 0.99e-9, "b": 2e-6})["dead_paths"] == 1
    assert bench.figures({"a": -0.99e-9, "b": -2e-6})["dead_paths"] == 1


def test_least_current_in_both_orders():
    one = bench.figures({"a": 3e-6, "b": -2e-6})
    two = bench.figures({"b": -2e-6, "a": 3e-6})
    assert one["least_on_ua"] == two["least_on_ua"] == pytest.approx(2.0)


def test_missing_and_garbled_inputs_fail(tmp_path, header):
    s, n = files(tmp_path, SCHEMATIC, SCHEMATIC)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.run(s, header, tmp_path / "none.spice", tmp_path / "run")
    no_device = tmp_path / "empty.cdl"
    no_device.write_text(".SUBCKT arr a\n.ENDS arr\n")
    with pytest.raises(bench.BenchError, match="no device"):
        bench.run(no_device, header, n, tmp_path / "run")
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(SCHEMATIC.replace("Xp p_d", "Rp p_d"))
    with pytest.raises(bench.BenchError, match="unread line"):
        bench.run(garbled, header, n, tmp_path / "run")
    with pytest.raises(bench.BenchError, match="no current"):
        bench.currents("i(v_a_d) = 1e-6\n", ["a_d", "p_d"])
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.currents("i(v_a_d) = 1e-6x\n", ["a_d"])
    with pytest.raises(bench.BenchError, match="no drain"):
        bench.figures({})


def test_roles_of_a_shared_pair():
    devices = [("xa", "sky130_fd_pr__nfet_01v8", "m", "ga", "s", "VSUB"), ("xb", "sky130_fd_pr__nfet_01v8", "d", "gb", "m", "VSUB")]
    role = bench.roles(["VSUB", "s", "ga", "gb", "d", "m", "via"], devices)
    assert role == {"VSUB": "rail_low", "s": "rail_low", "ga": "gate_n", "gb": "gate_n", "d": "drain", "m": "internal", "via": "free"}


def test_the_command_needs_signoff_variables(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "pcell_conduct.py"), "x.cdl"], env=env, capture_output=True, text=True)
    assert r.returncode == 2 and "SIGNOFF_HEADER" in r.stderr


@pytest.fixture(scope="module")
def sweep(obrine, tmp_path_factory):
    out = tmp_path_factory.mktemp("sweep")
    r = subprocess.run([obrine, "sweep", ROOT / "tests/cases/pcell_sweep.txt", "--out", out], capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stderr
    return out / "pcells"


# ngspice without signoff's .spiceinit keeps its model parameter check, which the sweep's schematics meet
# only where the bin cards hold positive parameters at the swept sizes
@pytest.mark.parametrize("array", ["pcells_nfet_01v8", "pcells_special_nfet_01v8", "pcells_pfet_01v8_hvt", "pcells_pfet_01v8"])
def test_plain_ngspice_runs_each_array(sweep, header, array, tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    cdl = sweep / f"{array}.cdl"
    got = bench.run(cdl, header, cdl, tmp_path)
    assert got["dead_paths"] == 0
