"""Verilog models of the flip-flops, with specify delays and limits read from a Liberty file."""
import argparse
import re
import sys
from pathlib import Path

from .kit import LibertyError, read_liberty
from .liberty import ViewError, write_atomic

LIBERTY = Path("lib/obrine__tt_025C_1v80.lib")
OUT = Path("verilog")
DIGITS = 3


def ns(value):
    text = f"{value:.{DIGITS}f}"
    return text.lstrip("-") if float(text) == 0 else text


def expression(text, names, where):
    """a Liberty function as a Verilog expression"""
    words = re.findall(r"[A-Za-z_]\w*|[!&|^*+()]|\S", text)
    found = []
    for word in words:
        if re.fullmatch(r"[A-Za-z_]\w*", word):
            if word not in names:
                raise ViewError(f"{where}: {text!r} names {word}, which is no pin or state")
            found.append(word)
        elif word in "!&|^*+()":
            found.append({"!": "~", "*": "&", "+": "|"}.get(word, word))
        else:
            raise ViewError(f"{where}: cannot read {text!r}")
    if not found:
        raise ViewError(f"{where}: empty expression")
    return " ".join(found).replace("~ ", "~").replace("( ", "(").replace(" )", ")")


def centre(group, where):
    """(value, index_1 position, index_2 position, index_1 value, index_2 value) at the middle of a table"""
    first, second, rows = group.table()
    if not first:
        return rows[0][0], None, None, None, None
    if len(first) % 2 == 0 or second and len(second) % 2 == 0:
        raise ViewError(f"{where}: a table of {len(first)} by {len(second)} has no centre entry")
    if not second:
        return rows[0][len(first) // 2], len(first) // 2, None, first[len(first) // 2], None
    row, column = len(first) // 2, len(second) // 2
    return rows[row][column], row, column, first[row], second[column]


class CellModel:
    def __init__(self, cell):
        self.cell, self.name = cell, cell.name
        self.pins = {pin.name: pin for pin in cell.groups("pin")}
        self.inputs = [name for name, pin in self.pins.items() if pin.get("direction") == "input"]
        self.outputs = [name for name, pin in self.pins.items() if pin.get("direction") == "output"]
        self.supplies = [group.name for group in cell.groups("pg_pin")]
        flops = cell.groups("ff")
        if len(flops) != 1 or cell.groups("latch", "statetable", "ff_bank"):
            raise ViewError(f"{self.name}: the model writer handles one ff group and nothing else")
        self.ff = flops[0]
        self.state, self.state_n = (self.ff.names + ["", ""])[:2]
        if not self.state or not self.state_n:
            raise ViewError(f"{self.name}: ff has no state names")
        self.clock = self.ff.require("clocked_on").strip()
        if self.clock not in self.inputs:
            raise ViewError(f"{self.name}: the model writer handles a rising-edge flop, and clocked_on is {self.clock!r}")
        self.clear = None
        if self.ff.get("clear") is not None:
            match = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", self.ff.get("clear"))
            if not match or match[2] not in self.inputs:
                raise ViewError(f"{self.name}: the model writer handles a clear of one pin, and it is {self.ff.get('clear')!r}")
            self.clear = (match[2], bool(match[1]))
        if self.ff.get("preset") is not None:
            raise ViewError(f"{self.name}: the model writer handles no preset")

    def timing(self, pin, kind):
        return [group for group in self.pins[pin].groups("timing") if group.get("timing_type") == kind]

    def ports(self):
        found = ["`ifdef USE_POWER_PINS"]
        found += [f"    inout {name}," for name in self.supplies]
        found += ["`endif"]
        ports = [f"output {name}" for name in self.outputs] + [f"input {name}" for name in self.inputs]
        found += [f"    {port}," for port in ports[:-1]] + [f"    {ports[-1]}"]
        return found

    def behaviour(self):
        names = set(self.inputs) | {self.state, self.state_n}
        data = expression(self.ff.require("next_state"), self.inputs, f"{self.name} next_state")
        found = [f"    reg {self.state};", ""]
        if self.clear:
            pin, low = self.clear
            found += [f"    always @(posedge {self.clock} or {'negedge' if low else 'posedge'} {pin})",
                      f"        if ({'!' if low else ''}{pin})",
                      f"            {self.state} <= 1'b0;",
                      "        else",
                      f"            {self.state} <= {data};"]
        else:
            found += [f"    always @(posedge {self.clock})", f"        {self.state} <= {data};"]
        found.append("")
        functions = {name: self.pins[name].require("function") for name in self.outputs}
        if any(self.state_n in re.findall(r"\w+", text) for text in functions.values()):
            found.insert(1, f"    wire {self.state_n} = ~{self.state};")
        for name in self.outputs:
            found.append(f"    assign {name} = {expression(functions[name], names, f'{self.name} {name}')};")
        return found

    def specify(self):
        found = ["    specify"]
        data = self.ff.require("next_state").strip()
        if data not in self.inputs:
            raise ViewError(f"{self.name}: the model writer handles a next_state of one pin, and it is {data!r}")
        for output in self.outputs:
            for arc in self.timing(output, "rising_edge"):
                if arc.require("related_pin") != self.clock:
                    raise ViewError(f"{self.name}: rising_edge of {output} from {arc.get('related_pin')}, not {self.clock}")
                rise = centre(arc.group("cell_rise"), f"{self.name} {output} cell_rise")
                fall = centre(arc.group("cell_fall"), f"{self.name} {output} cell_fall")
                found += [f"        // cell_rise and cell_fall of {self.clock} to {output}, each its table's centre entry, {self.place(rise, 7)}",
                          f"        (posedge {self.clock} => ({output} +: {data})) = ({ns(rise[0])}, {ns(fall[0])});"]
            for arc in self.timing(output, "clear"):
                pin, low = self.clear or (None, None)
                if arc.require("related_pin") != pin:
                    raise ViewError(f"{self.name}: a clear arc of {output} from {arc.get('related_pin')}, and ff clears on {pin}")
                fall = centre(arc.group("cell_fall"), f"{self.name} {output} clear cell_fall")
                found += [f"        // cell_fall of {pin} to {output}, the table's centre entry, {self.place(fall, 7)}",
                          f"        ({'negedge' if low else 'posedge'} {pin} => ({output} +: {pin})) = {ns(fall[0])};"]
        # negative limits are legal in $setuphold and $recrem only, and hold and removal may be negative
        for pin in self.inputs:
            setup, hold = (self.single(pin, kind) for kind in ("setup_rising", "hold_rising"))
            if setup and hold:
                for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                    before = centre(setup.group(table), f"{self.name} {pin} setup {table}")
                    after = centre(hold.group(table), f"{self.name} {pin} hold {table}")
                    found += [f"        // setup and hold of {pin} {'rising' if edge == 'posedge' else 'falling'}: {table} "
                              f"of each, its table's centre entry, {self.place(before, 3, pin)}",
                              f"        $setuphold(posedge {self.clock}, {edge} {pin}, {ns(before[0])}, {ns(after[0])});"]
            elif setup or hold:
                raise ViewError(f"{self.name}: {pin} has a setup or a hold arc without the other")
            recovery, removal = (self.single(pin, kind) for kind in ("recovery_rising", "removal_rising"))
            if recovery and removal:
                edge = "posedge" if self.clear and self.clear[1] else "negedge"
                before = centre(recovery.group("rise_constraint"), f"{self.name} {pin} recovery")
                after = centre(removal.group("rise_constraint"), f"{self.name} {pin} removal")
                found += [f"        // recovery and removal of {pin}: rise_constraint of each, its table's centre entry, {self.place(before, 3, pin)}",
                          f"        $recrem({edge} {pin}, posedge {self.clock}, {ns(before[0])}, {ns(after[0])});"]
            elif recovery or removal:
                raise ViewError(f"{self.name}: {pin} has a recovery or a removal arc without the other")
            pulse = self.single(pin, "min_pulse_width")
            if pulse:
                for edge, table, level in (("posedge", "rise_constraint", "high"), ("negedge", "fall_constraint", "low")):
                    if pulse.groups(table):
                        width = centre(pulse.group(table), f"{self.name} {pin} min_pulse_width")
                        found += [f"        // least {level} pulse of {pin}: min_pulse_width {table}, its table's centre entry, "
                                  f"{self.place(width, 3, pin)}",
                                  f"        $width({edge} {pin}, {ns(width[0])});"]
        found.append("    endspecify")
        return found if len(found) > 2 else []

    def single(self, pin, kind):
        found = self.timing(pin, kind)
        if len(found) > 1:
            raise ViewError(f"{self.name}: {pin} has {len(found)} {kind} arcs")
        return found[0] if found else None

    def place(self, entry, size, pin=None):
        _, row, column, first, second = entry
        if row is None:
            return "a single value"
        if column is None:
            return f"index {row + 1} of {size} ({pin} slew {first:g} ns)"
        if size == 7:
            return f"index {row + 1} of 7 by {column + 1} of 7 (slew {first:g} ns, load {second:g} pF)"
        return f"index {row + 1} of 3 by {column + 1} of 3 ({self.clock} slew {first:g} ns, {pin} slew {second:g} ns)"

    def text(self, source):
        specify = self.specify()
        return "\n".join([
            f"// generated by make verilog (python -m obrine.char.verilog) from {Path(source).name}; do not edit",
            "`timescale 1ns / 1ps",
            "",
            "`celldefine",
            f"module {self.name} (",
            *self.ports(),
            ");",
            *self.behaviour(),
            *([""] + specify if specify else []),
            "endmodule",
            "`endcelldefine",
            "",
        ])


def write_models(liberty=LIBERTY, out=OUT, cells=None):
    """out/CELL.v for each cell of the Liberty file; returns the paths"""
    library = read_liberty(liberty)
    found = {cell.name: cell for cell in library.groups("cell")}
    names = sorted(cells or found)
    if missing := [name for name in names if name not in found]:
        raise ViewError(f"{liberty} has no cell {', '.join(missing)}")
    paths = []
    for name in names:
        text = CellModel(found[name]).text(liberty)
        path = Path(out) / f"{name}.v"
        write_atomic(path, text)
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obrine.char.verilog", description=__doc__)
    parser.add_argument("liberty", type=Path, nargs="?", default=LIBERTY)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--cells", nargs="+", help="default: every cell of the Liberty file")
    args = parser.parse_args(argv)
    try:
        paths = write_models(args.liberty, args.out, args.cells)
    except (ViewError, LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"written {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
