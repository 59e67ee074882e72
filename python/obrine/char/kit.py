"""Liberty groups, and the kit's header and dfxtp_1 grid at each Liberty corner."""
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_LIB = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
REFERENCE = "sky130_fd_sc_hd__dfxtp_1"

THRESHOLDS = tuple(
    f"{kind}_threshold_pct_{edge}"
    for kind in ("input", "output", "slew_lower", "slew_upper")
    for edge in ("rise", "fall")
)
UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    kit: str
    process: str
    vdd: float
    temp: float


# the kit ships no ss_100C_1v80, so its header and grid come from ss_100C_1v60 at 1.8 V
CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt_025C_1v80", "tt_025C_1v80", "tt", 1.8, 25.0),
        Corner("ss_100C_1v80", "ss_100C_1v60", "ss", 1.8, 100.0),
    )
}


@dataclass
class Attribute:
    """name : value; or name(values); values keep their quotes, as read"""

    name: str
    raw: object
    complex: bool = False

    @property
    def value(self):
        if self.complex:
            return [unquote(word) for word in self.raw]
        return unquote(self.raw)


@dataclass
class Group:
    kind: str
    names: list
    entries: list = field(default_factory=list)
    line: int = 0

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def add(self, entry):
        self.entries.append(entry)
        return entry

    def attributes(self):
        return [entry for entry in self.entries if isinstance(entry, Attribute)]

    def groups(self, *kinds):
        return [entry for entry in self.entries if isinstance(entry, Group) and (not kinds or entry.kind in kinds)]

    def group(self, kind, name=None):
        found = [group for group in self.groups(kind) if name is None or group.name == name]
        if len(found) != 1:
            where = f"{self.kind} ({self.name})"
            raise LibertyError(f"{where} has {len(found)} {kind} groups" + (f" named {name}" if name else ""))
        return found[0]

    def get(self, name, default=None):
        found = [entry for entry in self.attributes() if entry.name == name]
        return found[-1].value if found else default

    def require(self, name):
        value = self.get(name)
        if value is None:
            raise LibertyError(f"{self.kind} ({self.name}) has no {name}")
        return value

    def number(self, name):
        value = self.require(name)
        try:
            return float(value)
        except (TypeError, ValueError):
            raise LibertyError(f"{self.kind} ({self.name}): {name} is not a number: {value!r}") from None

    def numbers(self, name):
        """the numbers of a complex attribute such as index_1 or values, row after row"""
        value = self.require(name)
        words = [word for row in (value if isinstance(value, list) else [value]) for word in row.split(",")]
        try:
            return [float(word) for word in words]
        except ValueError:
            raise LibertyError(f"{self.kind} ({self.name}): {name} holds something other than numbers") from None

    def table(self):
        """(index_1, index_2, rows); a one-dimensional table is one row, and index_2 is empty"""
        first = self.numbers("index_1") if self.get("index_1") is not None else []
        second = self.numbers("index_2") if self.get("index_2") is not None else []
        values = self.numbers("values")
        if not first:
            if len(values) != 1:
                raise LibertyError(f"{self.kind} ({self.name}): {len(values)} values and no index")
            return [], [], [values]
        if len(values) != len(first) * (len(second) or 1):
            raise LibertyError(f"{self.kind} ({self.name}): {len(values)} values for {len(first)} by {len(second) or 1}")
        if not second:
            return first, second, [values]
        return first, second, [values[row * len(second):(row + 1) * len(second)] for row in range(len(first))]


def unquote(word):
    return word[1:-1] if len(word) >= 2 and word[0] == word[-1] == '"' else word


TOKEN = re.compile(
    r"""(?P<space>[ \t\r\f]+|\\[ \t\r]*\n)
      | (?P<newline>\n)
      | (?P<comment>/\*.*?\*/)
      | (?P<string>"(?:[^"\\\n]|\\(?:.|\n))*")
      | (?P<punct>[(){}:;,])
      | (?P<word>(?:\[\d+:\d+\]|/(?!\*)|[^\s(){}:;,"\\/])+)""",
    re.S | re.X,
)


def tokens(text, start=0):
    """(kind, text, line) from start on; comments and whitespace dropped, line ends kept"""
    line = text.count("\n", 0, start) + 1
    at = start
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            snippet = text[at:at + 20].split("\n")[0]
            raise LibertyError(f"line {line}: cannot read {snippet!r}")
        kind, word = match.lastgroup, match.group()
        if kind in ("newline", "string", "word", "punct"):
            yield kind, word, line
        line += word.count("\n")
        at = match.end()


def parse(text, source="Liberty text"):
    """the library group of a whole file"""
    try:
        top = Group("file", [])
        _statements(_Stream(list(tokens(text))), top)
    except LibertyError as error:
        raise LibertyError(f"{source}: {error}") from None
    groups = top.groups()
    if len(groups) != 1 or groups[0].kind != "library" or top.attributes():
        raise LibertyError(f"{source}: holds {len(groups)} groups and {len(top.attributes())} attributes, "
                           "not exactly one library group")
    return groups[0]


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    return parse(path.read_text(), str(path))


class _Stream:
    def __init__(self, items):
        self.items, self.at = items, 0

    def peek(self, skip_lines=True):
        while skip_lines and self.at < len(self.items) and self.items[self.at][0] == "newline":
            self.at += 1
        return self.items[self.at] if self.at < len(self.items) else ("end", "", self.items[-1][2] if self.items else 1)

    def take(self, skip_lines=True):
        item = self.peek(skip_lines)
        self.at += 1
        return item


def _statements(stream, group):
    while True:
        kind, word, line = stream.take()
        if kind == "end":
            if group.kind != "file":
                raise LibertyError(f"{group.kind} ({group.name}) opened at line {group.line} is not closed")
            return
        if word == "}" and kind == "punct":
            if group.kind == "file":
                raise LibertyError(f"line {line}: a closing brace with no group open")
            return
        if word == ";" and kind == "punct":
            continue
        if kind != "word":
            raise LibertyError(f"line {line}: expected a name, found {word!r}")
        next_kind, next_word, _ = stream.take()
        if next_word == ":":
            value_kind, value, _ = stream.take()
            if value_kind not in ("word", "string"):
                raise LibertyError(f"line {line}: {word} has no value")
            _end_of_statement(stream, word, line)
            group.add(Attribute(word, value))
        elif next_word == "(":
            values = _arguments(stream, word, line)
            if stream.peek()[1] == "{":
                stream.take()
                child = group.add(Group(word, [unquote(value) for value in values], line=line))
                _statements(stream, child)
            else:
                _end_of_statement(stream, word, line)
                group.add(Attribute(word, values, complex=True))
        else:
            raise LibertyError(f"line {line}: {word} is followed by {next_word!r}, not ':' or '('")


def _arguments(stream, name, line):
    values, expect_value = [], True
    while True:
        kind, word, _ = stream.take()
        if word == ")" and kind == "punct":
            if values and expect_value:
                raise LibertyError(f"line {line}: {name}(...) ends in a comma")
            return values
        if kind == "end":
            raise LibertyError(f"line {line}: {name}( is not closed")
        if word == "," and kind == "punct" and not expect_value:
            expect_value = True
        elif kind in ("word", "string") and expect_value:
            values.append(word)
            expect_value = False
        else:
            raise LibertyError(f"line {line}: {name}(...) holds {word!r} out of place")


def _end_of_statement(stream, name, line):
    kind, word, _ = stream.peek(skip_lines=False)
    if kind == "punct" and word == ";":
        stream.take(skip_lines=False)
    elif not (kind in ("newline", "end") or word == "}"):
        raise LibertyError(f"line {line}: {name} is followed by {word!r}")


def _group_end(text, start):
    """the offset just past the group that opens at start"""
    depth, opened = 0, False
    for match in TOKEN.finditer(text, start):
        if match.lastgroup != "punct":
            continue
        if match.group() == "{":
            depth, opened = depth + 1, True
        elif match.group() == "}":
            depth -= 1
            if opened and depth == 0:
                return match.end()
    raise LibertyError(f"the group at offset {start} is not closed")


@dataclass
class Grid:
    slew: list
    load: list
    constraint_related: list
    constraint_constrained: list


@dataclass
class Kit:
    corner: Corner
    path: Path
    header: Group
    reference: Group

    def thresholds(self):
        return {name: self.header.number(name) for name in THRESHOLDS}

    def units(self):
        found = {name: self.header.require(name) for name in UNITS}
        found["capacitive_load_unit"] = self.header.require("capacitive_load_unit")
        return found

    def conditions(self):
        """default operating conditions, with nom_voltage, nom_temperature and nom_process"""
        name = self.header.require("default_operating_conditions")
        group = self.header.group("operating_conditions", name)
        return {
            "name": name,
            "voltage": group.number("voltage"),
            "temperature": group.number("temperature"),
            "process": group.number("process"),
            **{key: self.header.number(key) for key in ("nom_voltage", "nom_temperature", "nom_process")},
        }

    def templates(self):
        return {group.name: group for group in self.header.groups("lu_table_template", "power_lut_template")}

    def grid(self):
        """the index of dfxtp_1's CLK to Q tables and of its setup tables"""
        output = self.reference.group("pin", "Q")
        arc = next((group for group in output.groups("timing") if group.get("timing_type") == "rising_edge"), None)
        if arc is None:
            raise LibertyError(f"{REFERENCE} in {self.path} has no rising_edge arc")
        indices = {tuple(map(tuple, arc.group(kind).table()[:2])) for kind in
                   ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        if len(indices) != 1:
            raise LibertyError(f"{REFERENCE} in {self.path}: its CLK to Q tables have different indices")
        slew, load = map(list, indices.pop())
        data = self.reference.group("pin", "D")
        setup = next((group for group in data.groups("timing") if group.get("timing_type") == "setup_rising"), None)
        if setup is None:
            raise LibertyError(f"{REFERENCE} in {self.path} has no setup_rising arc on D")
        related, constrained, _ = setup.group("rise_constraint").table()
        return Grid(slew, load, related, constrained)


def kit_path(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set")
    path = Path(root) / KIT_LIB / f"sky130_fd_sc_hd__{CORNERS[corner].kit}.lib"
    if not path.is_file():
        raise LibertyError(f"the kit's Liberty {path} is missing")
    return path


def read_kit(corner, path=None):
    """the kit's header and dfxtp_1 at a Liberty corner"""
    if corner not in CORNERS:
        raise LibertyError(f"{corner} is not a Liberty corner; the corners are {', '.join(CORNERS)}")
    path = Path(path) if path else kit_path(corner)
    text = path.read_text()
    # the file is 13 MB, so only its header and dfxtp_1 are parsed
    first = re.search(r"^[ \t]*cell[ \t]*\(", text, re.M)
    cell = re.search(rf'^[ \t]*cell[ \t]*\(\s*"?{REFERENCE}"?\s*\)', text, re.M)
    if not first or not cell:
        raise LibertyError(f"{path} holds no cell {REFERENCE}")
    header = parse(text[:first.start()] + "\n}\n", f"{path} (header)")
    reference = parse(f"library (part) {{\n{text[cell.start():_group_end(text, cell.start())]}\n}}\n",
                      f"{path} ({REFERENCE})").group("cell", REFERENCE)
    return Kit(CORNERS[corner], path, header, reference)
