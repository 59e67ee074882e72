import os
import shutil
import subprocess
from pathlib import Path

import pytest

import rowcheck

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfxtp_1"]
OUR_CELL = "ob_tspcff_1"
LAYERS = ["nwell", "li1", "mcon", "met1", "nsdm", "psdm", "hvtp", "areaid.standardc", "prBoundary"]


def pdk_file(*parts):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(pdk_root, "sky130A", *parts)
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


@pytest.fixture(scope="session")
def rules(obrine):
    result = subprocess.run([obrine, "rules"], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"obrine rules failed: {result.stderr}"
    return rowcheck.parse_rules(result.stdout)


@pytest.fixture(scope="session")
def kit_gds():
    return pdk_file("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")


@pytest.fixture(scope="session")
def built(obrine, tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    result = subprocess.run([obrine, "build", OUR_CELL, "--out", out], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"obrine build failed: {result.stderr}"
    return out


@pytest.fixture(scope="session")
def obrine_gds(built):
    path = built / "gds" / f"{OUR_CELL}.gds"
    assert path.is_file(), f"{path} was not written"
    return path


@pytest.fixture(scope="session")
def magic_gds(built, tmp_path_factory):
    magic = shutil.which("magic")
    if magic is None:
        pytest.fail("magic is not on PATH")
    magicrc = pdk_file("libs.tech", "magic", "sky130A.magicrc")
    mag = (built / "mag" / f"{OUR_CELL}.mag").resolve()
    assert mag.is_file(), f"{mag} was not written"

    folder = tmp_path_factory.mktemp("magic")
    out = folder / f"{OUR_CELL}.gds"
    script = folder / "write.tcl"
    script.write_text(f"load {mag}\ngds write {out}\nquit -noprompt\n")
    result = subprocess.run(
        [magic, "-dnull", "-noconsole", "-rcfile", magicrc, script],
        cwd=folder, capture_output=True, text=True, timeout=300,
    )
    if result.returncode != 0 or not out.is_file():
        pytest.fail(f"magic exit {result.returncode}, {out} written: {out.is_file()}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return out


def check(path, cell_name, rules):
    values, layers = rules
    measured = rowcheck.measure(path, cell_name, layers)
    table = rowcheck.expected(values, measured[("outline", "width")])
    mismatches = rowcheck.compare(cell_name, measured, table)
    assert not mismatches, "\n".join(mismatches)


def test_rules_parse(rules):
    values, layers = rules
    row = ["height", "site", "rail_met1_half", "rail_li_half", "rail_mcon_pitch", "nwell_side"]
    row += [f"{name}_{end}" for name in ("nwell", "nsdm", "psdm", "hvtp") for end in ("y0", "y1")]
    missing = [f"row.{name}" for name in row if f"row.{name}" not in values]
    missing += [f"layer.{name}" for name in LAYERS if name not in layers]
    assert not missing, f"obrine rules lacks {missing}"


@pytest.mark.parametrize("cell_name", KIT_CELLS)
def test_kit_cell(kit_gds, cell_name, rules):
    check(kit_gds, cell_name, rules)


@pytest.mark.parametrize("source", ["obrine_gds", "magic_gds"])
def test_our_cell(request, source, rules):
    check(request.getfixturevalue(source), OUR_CELL, rules)


# missing or garbled input

@pytest.mark.parametrize("line", [
    "row.height 2720 row template",
    "row.height\t2720",
    "row.height\t27x0\trow template",
    "row.height\t\trow template",
    "layer.nwell\t64-20\tGDS layer",
])
def test_garbled_rules_line(line):
    with pytest.raises(ValueError, match="rules line 2"):
        rowcheck.parse_rules(f"row.site\t460\trow template\n{line}\n")


def test_cell_missing(kit_gds, rules):
    with pytest.raises(LookupError, match="nokit"):
        rowcheck.measure(kit_gds, "nokit", rules[1])


def test_just_past_limit(kit_gds, rules):
    values, layers = rules
    measured = rowcheck.measure(kit_gds, "sky130_fd_sc_hd__inv_1", layers)
    measured[("nwell", "bands")] = [(values["row.nwell_y0"] + 5, values["row.nwell_y1"])]

    table = rowcheck.expected(values, measured[("outline", "width")])
    mismatches = rowcheck.compare("sky130_fd_sc_hd__inv_1", measured, table)
    assert len(mismatches) == 1
    assert "sky130_fd_sc_hd__inv_1 nwell bands" in mismatches[0]
    assert "1310" in mismatches[0]
