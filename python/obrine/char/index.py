"""The index values and thresholds of sky130_fd_sc_hd__dfxtp_1 in the kit's Liberty."""
import os
import re
from pathlib import Path

REFERENCE = "sky130_fd_sc_hd__dfxtp_1"
# the kit has no ss Liberty at 1.8 V, so ss takes the grid of its 1.6 V file
SOURCES = {
    "tt_025C_1v80": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ss_100C_1v80": "sky130_fd_sc_hd__ss_100C_1v60.lib",
}
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
}
TOKEN_RE = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


class LibertyError(ValueError):
    pass


class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attributes, self.complex, self.groups = {}, {}, []

    def find(self, kind, **attributes):
        return [g for g in self.groups if g.kind == kind and all(g.attributes.get(k) == v for k, v in attributes.items())]

    def one(self, kind, **attributes):
        found = self.find(kind, **attributes)
        if len(found) != 1:
            described = " ".join(f"{k}={v}" for k, v in attributes.items())
            raise LibertyError(f"{len(found)} groups {kind} {described} in {self.kind} {' '.join(self.args)}")
        return found[0]


def tokens(text):
    position = 0
    while position < len(text):
        m = TOKEN_RE.match(text, position)
        if not m or m.end() == position:
            if text[position:].strip() == "":
                return
            raise LibertyError(f"unread Liberty text at {text[position:position + 40]!r}")
        position = m.end()
        comment, string, punctuation, _, word = m.groups()
        if string is not None:
            yield string[1:-1]
        elif punctuation is not None:
            yield punctuation
        elif word is not None:
            yield word


def parse(text):
    """the one top group of a Liberty text"""
    stream = list(tokens(text))
    position = 0

    def expect(token):
        nonlocal position
        if stream[position] != token:
            raise LibertyError(f"expected {token!r}, found {stream[position]!r}")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        found = []
        while stream[position] != ")":
            if stream[position] != ",":
                found.append(stream[position])
            position += 1
        position += 1
        return found

    def group(kind, args):
        nonlocal position
        g = Group(kind, args)
        expect("{")
        while stream[position] != "}":
            name = stream[position]
            position += 1
            if stream[position] == ":":
                position += 1
                g.attributes[name] = stream[position]
                position += 1
                expect(";")
            elif stream[position] == "(":
                args = arguments()
                if stream[position] == "{":
                    g.groups.append(group(name, args))
                else:
                    g.complex[name] = args
                    if stream[position] == ";":
                        position += 1
            else:
                raise LibertyError(f"unread Liberty statement at {name!r}")
        position += 1
        return g

    kind = stream[position]
    position += 1
    return group(kind, arguments())


def section(text, head):
    """the text of the group that starts with head, to its closing brace"""
    start = text.find(head)
    if start < 0:
        raise LibertyError(f"no {head}")
    depth, position = 0, text.index("{", start)
    while True:
        brace = re.compile(r"[{}]").search(text, position)
        if brace is None:
            raise LibertyError(f"{head} is not closed")
        depth += 1 if brace.group() == "{" else -1
        position = brace.end()
        if depth == 0:
            return text[start:position]


def numbers(values):
    return [float(v) for v in ",".join(values).split(",")]


def read(corner, pdk_root=None):
    """{slew, load, constraint_clk_slew, constraint_d_slew, ...} in ns and pF, with the file it came from"""
    if corner not in SOURCES:
        raise LibertyError(f"no index source for corner {corner}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LibertyError("PDK_ROOT is not set")
    path = Path(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", SOURCES[corner])
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    text = path.read_text()
    head = text[: text.find("cell (")]
    for name, value in THRESHOLDS.items():
        m = re.search(rf"^\s*{name}\s*:\s*([-0-9.]+)\s*;", head, re.M)
        if not m or float(m.group(1)) != value:
            raise LibertyError(f"{path}: {name} is not {value}")
    cell = parse(section(text, f'cell ("{REFERENCE}")'))

    q = cell.one("pin", direction="output")
    arc = q.one("timing", related_pin="CLK", timing_type="rising_edge")
    delay = arc.one("cell_rise")
    d = cell.one("pin", direction="input", clock="false")
    setup = d.one("timing", related_pin="CLK", timing_type="setup_rising")
    constraint = setup.one("rise_constraint")

    variables = {}
    for table in (delay, constraint):
        template = parse(section(text, f'lu_table_template ("{table.args[0]}")'))
        variables[table.args[0]] = (template.attributes["variable_1"], template.attributes["variable_2"])
    if variables[delay.args[0]] != ("input_net_transition", "total_output_net_capacitance"):
        raise LibertyError(f"{path}: {delay.args[0]} has variables {variables[delay.args[0]]}")
    if variables[constraint.args[0]] != ("related_pin_transition", "constrained_pin_transition"):
        raise LibertyError(f"{path}: {constraint.args[0]} has variables {variables[constraint.args[0]]}")

    index = {
        "slew": numbers(delay.complex["index_1"]),
        "load": numbers(delay.complex["index_2"]),
        "constraint_clk_slew": numbers(constraint.complex["index_1"]),
        "constraint_d_slew": numbers(constraint.complex["index_2"]),
    }
    for name, size in (("slew", 7), ("load", 7), ("constraint_clk_slew", 3), ("constraint_d_slew", 3)):
        if len(index[name]) != size:
            raise LibertyError(f"{path}: {name} has {len(index[name])} values, not {size}")
    source = f"{REFERENCE} in {SOURCES[corner]}"
    if not SOURCES[corner].endswith(f"{corner}.lib"):
        source += f", as the kit has no {corner} Liberty"
    return index, source
