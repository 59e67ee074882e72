import tomllib
from pathlib import Path

import pytest

import devicerules
from devicerules import NetlistError

ROOT = Path(__file__).resolve().parent.parent
VIEWS = {
    "cdl": "cdl/{cell}.cdl",
    "built": "build/cdl/{cell}.cdl",
    "extracted": "build/extracted/{cell}.spice",
}


def library_cells():
    config = tomllib.loads((ROOT / "signoff" / "obrine.toml").read_text())
    cells = config.get("library", {}).get("cells")
    if not cells:
        raise ValueError("signoff/obrine.toml lists no [library] cells")
    return cells


def netlist(*lines, cell="arr"):
    return "\n".join(["* inline", f".subckt {cell} a b c VNB VPB", *lines, f".ends {cell}", ""])


def one_device(model, w, l):
    return devicerules.parse(netlist(f"X0 a b c VNB {model} w={w} l={l}"), "arr")[0]


# every cell in every view

@pytest.mark.parametrize("cell, view", [
    pytest.param(cell, view, id=f"{cell}-{view}") for cell in library_cells() for view in VIEWS
])
def test_devices(cell, view):
    devices = devicerules.read(ROOT / VIEWS[view].format(cell=cell), cell)
    breaches = [reason for reason in map(devicerules.breach, devices) if reason]
    assert not breaches, f"{cell} {view}: " + "; ".join(breaches)


# each limit and just past it

@pytest.mark.parametrize("model, w, l", [
    ("sky130_fd_pr__nfet_01v8", "0.42", "0.15"),
    ("sky130_fd_pr__nfet_01v8", "5", "0.15"),
    ("sky130_fd_pr__special_nfet_01v8", "0.36", "0.15"),
    ("sky130_fd_pr__special_nfet_01v8", "0.415", "0.15"),
    ("sky130_fd_pr__pfet_01v8_hvt", "0.42", "0.15"),
    ("sky130_fd_pr__pfet_01v8_hvt", "0.42u", "0.15um"),
])
def test_within_the_rule(model, w, l):
    device = one_device(model, w, l)
    assert device.l_nm == 150
    assert devicerules.breach(device) is None


@pytest.mark.parametrize("model, w, l, reason", [
    ("sky130_fd_pr__nfet_01v8", "0.42", "0.155", "L must be 0.15 um"),
    ("sky130_fd_pr__nfet_01v8", "0.42", "0.145", "L must be 0.15 um"),
    ("sky130_fd_pr__nfet_01v8", "0.42", "1", "L must be 0.15 um"),
    ("sky130_fd_pr__nfet_01v8", "0.415", "0.15", "W under 0.42 um"),
    ("sky130_fd_pr__special_nfet_01v8", "0.355", "0.15", "W under 0.36 um"),
    ("sky130_fd_pr__special_nfet_01v8", "0.42", "0.15", "W must stay under 0.42 um"),
    ("sky130_fd_pr__pfet_01v8_hvt", "0.415", "0.15", "W under 0.42 um"),
    ("sky130_fd_pr__pfet_01v8", "0.42", "0.15", "model not allowed"),
    ("sky130_fd_pr__nfet_01v8_lvt", "0.42", "0.15", "model not allowed"),
])
def test_past_the_rule(model, w, l, reason):
    got = devicerules.breach(one_device(model, w, l))
    assert got is not None and got.endswith(reason), got
    assert got.startswith(f"X0 {model} W ")


# both netlist forms

def test_the_extracted_form_with_continuations_and_capacitors():
    text = netlist(
        "X0 a b c VNB sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63",
        "+ as=0.0588 ps=0.7 w=0.42",
        "+ l=1",
        "Cw0 a b 3.586e-17",
    )
    assert devicerules.parse(text, "arr") == [devicerules.Device("X0", "sky130_fd_pr__nfet_01v8", 420, 1000)]


def test_the_committed_form():
    text = netlist("*.PININFO a:I b:I c:O", "XMN4 a b c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=2")
    assert devicerules.parse(text, "arr") == [devicerules.Device("XMN4", "sky130_fd_pr__nfet_01v8", 420, 1000)]


# missing and garbled input

def test_a_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        devicerules.read(tmp_path / "arr.spice", "arr")


def test_a_file_without_the_cell_fails(tmp_path):
    path = tmp_path / "arr.spice"
    path.write_text(netlist("X0 a b c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", cell="other"))
    with pytest.raises(NetlistError, match="not parsed outside"):
        devicerules.read(path, "arr")


@pytest.mark.parametrize("line, message", [
    ("X0 a b c VNB sky130_fd_pr__nfet_01v8 ad=0.1 l=0.15", "has no w="),
    ("X0 a b c VNB sky130_fd_pr__nfet_01v8 w=0.42", "has no l="),
    ("X0 a b c VNB sky130_fd_pr__nfet_01v8 w=0.4x2 l=0.15", "unreadable length"),
    ("X0 a b c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=", "not key=value"),
    ("X0 a b c VNB sky130_fd_pr__nfet_01v8 w=0.42n l=0.15", "unreadable length"),
    ("X0 a b c VNB sky130_fd_pr__nfet_01v8 w=0.4205 l=0.15", "whole number of nanometres"),
    ("X0 a b c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=2", "unknown parameter"),
    ("X0 a b c VNB sky130_fd_pr__nfet_01v8 w=0.42 w=0.36 l=0.15", "given twice"),
    ("X0 a b c sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "before the parameters"),
    ("M0 a b c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "neither a device nor a capacitor"),
    ("R0 a b 12.5", "neither a device nor a capacitor"),
    ("Cw0 a b 1.2x", "expected a capacitor"),
], ids=[
    "no-w", "no-l", "unreadable-w", "empty-l", "nanometre-suffix", "sub-nanometre",
    "unknown-parameter", "repeated-w", "three-nets", "m-line", "resistor", "unreadable-capacitor",
])
def test_a_garbled_line_fails(line, message):
    with pytest.raises(NetlistError, match=message):
        devicerules.parse(netlist("X1 a b c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", line), "arr")


def test_an_unended_subcircuit_fails():
    text = ".subckt arr a b c VNB\nX0 a b c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    with pytest.raises(NetlistError, match="no .ends"):
        devicerules.parse(text, "arr")


def test_an_empty_subcircuit_fails():
    with pytest.raises(NetlistError, match="no devices"):
        devicerules.parse(netlist("Cw0 a b 1e-17"), "arr")
