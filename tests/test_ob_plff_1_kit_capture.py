import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flop_deck  # noqa: E402

KIT_DECK = ROOT / "benches" / "ob_plff_1_kit_capture.sp"
MISMATCH_DECK = ROOT / "benches" / "ob_plff_1_kit_mismatch.sp"
SCHEMATIC = ROOT / "tests" / "cases" / "ob_plff_1.cdl"
KIT_CELLS = ("sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__inv_1")

# the kit deck's wanted Q after edges 0 to 10, and its edges' 50% points (ns)
KIT_BITS = (0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 0)
KIT_EDGES = tuple(5.025 + 10 * k for k in range(len(KIT_BITS)))

NOR_FLOP = "xdut_nor CLK dnor VGND VNB VPB VPWR qnor ob_plff_1"
BUF_FLOP = "xdut_buf CLK dbuf VGND VNB VPB VPWR qbuf ob_plff_1"
MISMATCH_FLOP = "xdut CLK D VGND VNB VPB VPWR Q ob_plff_1"
KICK = "vkick kick 0 PWL("


class MeasureError(RuntimeError):
    pass


def subckts(text, names):
    """the .subckt blocks of names, in order; a name without a block raises LookupError"""
    blocks = {}
    for found in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.M | re.S | re.I):
        blocks.setdefault(found.group(1), found.group(0))
    missing = [name for name in names if name not in blocks]
    if missing:
        raise LookupError(f"no .subckt for {', '.join(missing)}")
    return "\n".join(blocks[name] for name in names) + "\n"


@pytest.fixture(scope="module")
def kit_cells(tmp_path_factory):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    library = Path(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not library.is_file():
        pytest.fail(f"{library} is missing")
    try:
        text = subckts(library.read_text(), KIT_CELLS)
    except LookupError as error:
        pytest.fail(f"{library}: {error}")
    path = tmp_path_factory.mktemp("kit") / "kit_cells.spice"
    path.write_text(text)
    return path


def figures(body, out):
    """every measure of the body as printed; a missing or failed one raises MeasureError"""
    values = {}
    for name in re.findall(r"^\.measure\s+tran\s+(\w+)", body, re.M | re.I):
        found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s", out, re.M)
        if not found:
            raise MeasureError(f"{name} was not measured:\n{out[-1500:]}")
        values[name] = float(found.group(1))
    return values


def run(header, folder, deck, edits=(), cells=None):
    """figures of the deck on the schematic at tt, after each (old, new) text edit"""
    body = deck.read_text().split("\n", 1)[1]
    for old, new in edits:
        assert old in body, old
        body = body.replace(old, new)
    text = f"{deck.stem} at tt\n.include {header}\n.include {cells}\n.include {SCHEMATIC}\n{body}"
    return figures(body, flop_deck.simulate(folder, text))


def ideal_q(bits, edges, delay_ns, extra=()):
    """PWL points of a Q that follows bits, crossing vdd/2 delay_ns after each edge, with 50 ps ramps;
    extra adds (start_ns, stop_ns) pulses to the opposite value"""
    level = {0: "0", 1: "{vdd}"}
    steps = [(edges[k] + delay_ns, bits[k]) for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    for start, stop in extra:
        held = bits[max(k for k in range(len(bits)) if edges[k] + delay_ns < start)]
        steps += [(start, 1 - held), (stop, held)]
    points, value = [f"0 {level[bits[0]]}"], bits[0]
    for time, new in sorted(steps):
        points.append(f"{time - 0.025:.3f}n {level[value]} {time + 0.025:.3f}n {level[new]}")
        value = new
    return " ".join(points)


def shift_data(deck, shift_ns):
    """the edit that moves every data change of the deck by shift_ns"""
    text = deck.read_text()
    start = text.index("vdata data 0 PWL(")
    source = text[start:text.index(")", start) + 1]
    moved = re.sub(r"(\d+(?:\.\d+)?)n", lambda m: f"{float(m.group(1)) + shift_ns:g}n", source)
    return (source, moved)


def flop_into(flop, net, source):
    """the edit that leaves the flop's Q open and drives its net from source"""
    return (flop, f"{flop.replace(f' {net} ', f' {net}_open ')}\nvforced_{net} {net} 0 {source}")


# deck and edits of each case, run in parallel because one run takes 10 to 15 s
VARIANTS = {
    "kit": (KIT_DECK, ()),
    "kit_stuck": (KIT_DECK, (flop_into(NOR_FLOP, "qnor", "0"), flop_into(BUF_FLOP, "qbuf", "{vdd}"))),
    "kit_late_data": (KIT_DECK, (shift_data(KIT_DECK, 5),)),
    "kit_within_bound": (KIT_DECK, (flop_into(BUF_FLOP, "qbuf", f"PWL({ideal_q(KIT_BITS, KIT_EDGES, 1.45)})"),)),
    "kit_past_bound": (KIT_DECK, (flop_into(BUF_FLOP, "qbuf", f"PWL({ideal_q(KIT_BITS, KIT_EDGES, 1.55)})"),)),
    # Q dips to 0 just before edge 3 after the new 1 of edge 2, and during held edge 5's cycle
    "kit_extra_crossings": (KIT_DECK, (flop_into(BUF_FLOP, "qbuf", "PWL(" + ideal_q(
        KIT_BITS, KIT_EDGES, 0.5, extra=((34.85, 34.95), (58.0, 58.1))) + ")"),)),
    "kit_no_kick": (KIT_DECK, (flop_into(NOR_FLOP, "qnor", "0"), (KICK, "vkick kick 0 0\nvunused unused 0 PWL("))),
    "mismatch": (MISMATCH_DECK, ()),
    "mismatch_stuck": (MISMATCH_DECK, (flop_into(MISMATCH_FLOP, "Q", "0"),)),
    "mismatch_late_data": (MISMATCH_DECK, (shift_data(MISMATCH_DECK, 4),)),
}


@pytest.fixture(scope="module")
def results(header, kit_cells, tmp_path_factory):
    folders = {name: tmp_path_factory.mktemp(name) for name in VARIANTS}

    def attempt(name):
        deck, edits = VARIANTS[name]
        try:
            return run(header, folders[name], deck, edits, kit_cells)
        except (flop_deck.SimulationError, MeasureError) as error:
            return error

    with ThreadPoolExecutor(max_workers=min(len(VARIANTS), os.cpu_count() or 1)) as pool:
        return dict(zip(VARIANTS, pool.map(attempt, VARIANTS)))


def result(results, name):
    value = results[name]
    if isinstance(value, Exception):
        raise value
    return value


def test_the_schematic_captures_every_kit_driven_edge(results):
    values = result(results, "kit")
    assert (values["nor_errors"], values["buf_errors"], values["capture_errors"]) == (0, 0, 0)


def test_the_schematic_captures_the_pseudo_random_pattern(results):
    assert result(results, "mismatch")["capture_errors"] == 0


def test_a_flop_that_never_captures_misses_every_new_value(results):
    values = result(results, "kit_stuck")
    assert (values["nor_errors"], values["buf_errors"], values["capture_errors"]) == (6, 6, 12)
    assert result(results, "mismatch_stuck")["capture_errors"] == 12


def test_d_set_after_the_edge_is_counted(results):
    values = result(results, "kit_late_data")
    assert values["nor_errors"] >= 1 and values["buf_errors"] >= 1
    assert result(results, "mismatch_late_data")["capture_errors"] >= 1


def test_a_capture_just_past_the_bound_is_counted(results):
    assert result(results, "kit_within_bound")["buf_errors"] == 0
    assert result(results, "kit_past_bound")["buf_errors"] == 6


def test_a_second_crossing_and_a_crossing_on_a_held_value_are_counted(results):
    assert result(results, "kit_extra_crossings")["buf_errors"] == 2


def test_a_crossing_measure_that_finds_nothing_fails_the_run(results):
    with pytest.raises((flop_deck.SimulationError, MeasureError)):
        result(results, "kit_no_kick")


def test_a_missing_kit_cell_fails_the_run(header, kit_cells, tmp_path):
    cells = tmp_path / "kit_cells.spice"
    cells.write_text(subckts(kit_cells.read_text(), [c for c in KIT_CELLS if c != "sky130_fd_sc_hd__nor2_1"]))
    with pytest.raises((flop_deck.SimulationError, MeasureError)):
        run(header, tmp_path, KIT_DECK, (), cells)


def test_a_library_without_the_cell_is_refused():
    with pytest.raises(LookupError):
        subckts(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n", KIT_CELLS)
