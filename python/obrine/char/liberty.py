"""Liberty libraries written from the cell descriptions and the characterisation results."""
import argparse
import copy
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .kit import CORNERS, REFERENCE, Attribute, Group, LibertyError, read_kit

ROOT = Path(__file__).resolve().parents[3]
RESULTS = Path("build/char")
DESCRIBED = Path("build/cells")
OUT = Path("lib")

ARC_TABLES = {
    "rising_edge": ("cell_rise", "rise_transition", "cell_fall", "fall_transition"),
    "clear": ("cell_fall", "fall_transition"),
}
CONSTRAINT_TABLES = {
    "setup_rising": ("rise_constraint", "fall_constraint"),
    "hold_rising": ("rise_constraint", "fall_constraint"),
    "recovery_rising": ("rise_constraint",),
    "removal_rising": ("rise_constraint",),
}
POWER_TABLES = ("rise_power", "fall_power")
PULSE_TABLES = {"high": "rise_constraint", "low": "fall_constraint"}
TIMING_ORDER = ("rising_edge", "clear", "setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")

# our own templates take the place of the kit's, whose indices are only placeholders
REPLACED_TEMPLATES = ("power_inputs_1", "power_outputs_1", "constraint_3_0_1", "del_1_7_7", "vio_3_3_1")
DELAY_TEMPLATE, CONSTRAINT_TEMPLATE, PULSE_TEMPLATE = "del_1_7_7", "vio_3_3_1", "constraint_3_0_1"
# rows by the related pin's slew, as the template's index_1
CONSTRAINT_ORIENTATION = {"index_1": "constraint_clk_slew", "index_2": "constraint_d_slew"}
OUTPUT_POWER_TEMPLATE, INPUT_POWER_TEMPLATE = "power_outputs_1", "power_inputs_1"

UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW", "capacitive_load_unit": "1.0000000000 pf"}
GRID_TOLERANCE = 1e-4
DIGITS, INDEX_DIGITS = 7, 10


class ViewError(Exception):
    pass


def number(value, digits=DIGITS):
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def quoted(text):
    return f'"{text}"'


def row(values, digits=DIGITS):
    return quoted(", ".join(number(value, digits) for value in values))


def simple(name, text):
    return Attribute(name, text)


def text_attribute(name, value):
    return Attribute(name, quoted(value))


def complex_attribute(name, words):
    return Attribute(name, list(words), complex=True)


# writing

def lines(group, depth=0):
    pad, inner = "    " * depth, "    " * (depth + 1)
    found = [f"{pad}{group.kind} ({', '.join(quoted(name) for name in group.names)}) {{"]
    for entry in group.entries:
        if isinstance(entry, Group):
            found += lines(entry, depth + 1)
        elif entry.complex:
            joiner = f", \\\n{inner}    " if entry.name == "values" and len(entry.raw) > 1 else ", "
            found.append(f"{inner}{entry.name}({joiner.join(entry.raw)});")
        else:
            found.append(f"{inner}{entry.name} : {entry.raw};")
    found.append(f"{pad}}}")
    return found


def write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


# reading the results

def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ViewError(f"{where} is not a number: {value!r}")
    return float(value)


def vector(value, length, where):
    if not isinstance(value, list) or len(value) != length:
        raise ViewError(f"{where} is not a list of {length} numbers")
    return [finite(item, f"{where}[{at}]") for at, item in enumerate(value)]


def matrix(value, rows, columns, where):
    if not isinstance(value, list) or len(value) != rows:
        raise ViewError(f"{where} is not {rows} rows of {columns}")
    return [vector(item, columns, f"{where}[{at}]") for at, item in enumerate(value)]


def names_in(expression, pins, where):
    names = set(re.findall(r"[A-Za-z_][\w\[\]]*", expression))
    if not expression.strip() or re.search(r"[^\w\s!&|^()*+'\[\]]", expression) or names - set(pins):
        raise ViewError(f"{where}: {expression!r} is not a condition on the pins {', '.join(pins)}")
    return names


def load_results(path, cell, corner):
    if not path.is_file():
        raise ViewError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ViewError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or data.get("cell") != cell or data.get("corner") != corner:
        raise ViewError(f"{path} is not the result of {cell} at {corner}")
    conditions = CORNERS[corner]
    for key, wanted in (("vdd", conditions.vdd), ("temp", conditions.temp)):
        if abs(finite(data.get(key), f"{path}: {key}") - wanted) > 1e-6:
            raise ViewError(f"{path}: {key} is {data.get(key)}, and {corner} has {wanted}")
    if data.get("process") != conditions.process:
        raise ViewError(f"{path}: process is {data.get('process')!r}, and {corner} has {conditions.process}")
    return data


def load_description(path):
    if not path.is_file():
        raise ViewError(f"{path} is missing; run make cells")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ViewError(f"{path} is not JSON: {error}") from None
    for key in ("cell", "area_um2", "pins", "functions", "ff", "clock"):
        if not data.get(key):
            raise ViewError(f"{path} has no {key}; the Liberty writer handles flip-flops only")
    return data


def check_grid(results, grid, where):
    """the results' index must be the kit's dfxtp_1 grid, so that every cell shares one template"""
    index = results.get("index")
    if not isinstance(index, dict):
        raise ViewError(f"{where} has no index")
    orientation = results.get("constraint_template", CONSTRAINT_ORIENTATION)
    if orientation != CONSTRAINT_ORIENTATION:
        raise ViewError(f"{where}: constraint tables are {orientation}, and {CONSTRAINT_TEMPLATE} is {CONSTRAINT_ORIENTATION}")
    for key, wanted in (("slew", grid.slew), ("load", grid.load),
                        ("constraint_clk_slew", grid.constraint_related), ("constraint_d_slew", grid.constraint_constrained)):
        found = vector(index.get(key), len(wanted), f"{where}: index {key}")
        if any(abs(a - b) > GRID_TOLERANCE * abs(b) for a, b in zip(found, wanted)):
            raise ViewError(f"{where}: index {key} {found} is not {REFERENCE}'s {wanted}")


# groups

def table(kind, template, indices, rows, digits=DIGITS):
    group = Group(kind, [template])
    for at, index in enumerate(indices, 1):
        group.add(complex_attribute(f"index_{at}", [row(index, INDEX_DIGITS)]))
    group.add(complex_attribute("values", [row(values, digits) for values in rows]))
    return group


def templates(grid):
    found = []
    for kind, name, variables, indices in (
        ("power_lut_template", INPUT_POWER_TEMPLATE, ("input_transition_time",), (grid.slew,)),
        ("power_lut_template", OUTPUT_POWER_TEMPLATE, ("input_transition_time", "total_output_net_capacitance"), (grid.slew, grid.load)),
        ("lu_table_template", DELAY_TEMPLATE, ("input_net_transition", "total_output_net_capacitance"), (grid.slew, grid.load)),
        ("lu_table_template", CONSTRAINT_TEMPLATE, ("related_pin_transition", "constrained_pin_transition"),
         (grid.constraint_related, grid.constraint_constrained)),
        ("lu_table_template", PULSE_TEMPLATE, ("related_pin_transition",), (grid.constraint_related,)),
    ):
        group = Group(kind, [name])
        for at, variable in enumerate(variables, 1):
            group.add(text_attribute(f"variable_{at}", variable))
        for at, index in enumerate(indices, 1):
            group.add(complex_attribute(f"index_{at}", [row(index, INDEX_DIGITS)]))
        found.append(group)
    return found


def header(kit, corner, grid):
    """the kit's header at this corner, with our templates"""
    library = Group("library", [f"obrine__{corner.name}"])
    placed = False
    for entry in kit.header.entries:
        if isinstance(entry, Group) and entry.kind.endswith("_template") and entry.name in REPLACED_TEMPLATES:
            if not placed:
                library.entries += templates(grid)
                placed = True
            continue
        library.add(copy.deepcopy(entry))
    if not placed:
        raise ViewError(f"{kit.path} has none of the templates {', '.join(REPLACED_TEMPLATES)}")
    # the results are written as they come, in ns, pF, nW and pJ, so the header must state those units
    units = {name: library.get(name) for name in ("time_unit", "voltage_unit", "leakage_power_unit")}
    units["capacitive_load_unit"] = " ".join(library.get("capacitive_load_unit") or [])
    if units != UNITS:
        raise ViewError(f"{kit.path} states the units {units}, and the results are in {UNITS}")
    if kit.corner.kit != corner.name:
        restate(library, corner)
    conditions = library.group("operating_conditions", library.require("default_operating_conditions"))
    for key, wanted in (("voltage", corner.vdd), ("temperature", corner.temp)):
        for group, name in ((library, f"nom_{key}"), (conditions, key)):
            if abs(group.number(name) - wanted) > 1e-9:
                raise ViewError(f"the header from {kit.path.name} states {name} {group.number(name)}, and {corner.name} has {wanted}")
    return library


def restate(library, corner):
    """the header of another kit corner, at this corner's voltage and temperature"""
    old = library.require("default_operating_conditions")
    for entry in library.attributes():
        if entry.name == "default_operating_conditions":
            entry.raw = quoted(corner.name)
        elif entry.name == "nom_voltage":
            entry.raw = number(corner.vdd, INDEX_DIGITS)
        elif entry.name == "nom_temperature":
            entry.raw = number(corner.temp, INDEX_DIGITS)
        elif entry.name == "voltage_map" and float(entry.value[1]) != 0:
            entry.raw = [entry.raw[0], number(corner.vdd, INDEX_DIGITS)]
    conditions = library.group("operating_conditions", old)
    conditions.names = [corner.name]
    for entry in conditions.attributes():
        if entry.name == "voltage":
            entry.raw = number(corner.vdd, INDEX_DIGITS)
        elif entry.name == "temperature":
            entry.raw = number(corner.temp, INDEX_DIGITS)


class CellView:
    """one cell's Liberty group, and the parts that the results lack"""

    def __init__(self, description, results, kit, grid, where):
        self.description, self.results, self.kit, self.grid, self.where = description, results, kit, grid, where
        self.name = description["cell"]
        self.absent = []
        signal = [pin for pin in description["pins"] if pin.get("use") == "signal"]
        self.inputs = sorted(pin["name"] for pin in signal if pin["direction"] == "input")
        self.outputs = sorted(pin["name"] for pin in signal if pin["direction"] == "output")
        self.supplies = sorted(pin["name"] for pin in description["pins"] if pin.get("use") in ("power", "ground"))
        self.pins = sorted(self.inputs + self.outputs)
        ff = description["ff"]
        self.clock = description["clock"]
        self.reset = description.get("reset")
        self.data = sorted(names_in(ff["next_state"], self.inputs, f"{self.name} next_state"))
        if ff["clocked_on"].strip() != self.clock:
            raise ViewError(f"{self.name}: the writer handles a rising-edge flop on {self.clock}, and clocked_on is {ff['clocked_on']!r}")
        if bool(ff.get("clear")) != bool(self.reset):
            raise ViewError(f"{self.name}: the reset pin and the ff clear do not agree")
        self.clear_sense = None
        if self.reset:
            clear = ff["clear"].replace(" ", "")
            if clear not in (f"!{self.reset}", self.reset):
                raise ViewError(f"{self.name}: the writer handles a clear of one pin, and it is {ff['clear']!r}")
            self.clear_sense = "positive_unate" if clear.startswith("!") else "negative_unate"

    def optional(self, pin):
        return pin == self.reset

    def miss(self, what, pin=None):
        if pin is not None and not self.optional(pin):
            raise ViewError(f"{self.where}: {what} is missing")
        self.absent.append(what)

    # parts

    def group(self):
        cell = Group("cell", [self.name])
        cell.add(simple("area", number(finite(self.description["area_um2"], f"{self.name} area"))))
        if "cell_leakage_power" in self.results:
            cell.add(simple("cell_leakage_power", number(finite(self.results["cell_leakage_power"], f"{self.where}: cell_leakage_power"))))
        else:
            self.miss("cell_leakage_power")
        cell.add(self.ff())
        cell.entries += self.leakage()
        cell.entries += self.pg_pins()
        timing, power = self.timing(), self.power()
        for pin in self.pins:
            cell.add(self.pin(pin, timing.get(pin, []), power.get(pin, [])))
        return cell

    def ff(self):
        ff = self.description["ff"]
        group = Group("ff", [ff["state"], ff["state_n"]])
        for key in ("clear", "clocked_on", "next_state"):
            if ff.get(key):
                group.add(text_attribute(key, ff[key]))
        return group

    def leakage(self):
        if "leakage" not in self.results:
            self.miss("leakage")
            return []
        entries = self.results["leakage"]
        if not isinstance(entries, list) or not entries:
            raise ViewError(f"{self.where}: leakage is not a list of states")
        found, seen = [], set()
        for at, entry in enumerate(entries):
            where = f"{self.where}: leakage[{at}]"
            when = entry.get("when") if isinstance(entry, dict) else None
            if not isinstance(when, str) or when in seen:
                raise ViewError(f"{where} has no when, or repeats one")
            names_in(when, self.pins, where)
            seen.add(when)
            group = Group("leakage_power", [])
            group.add(simple("value", number(finite(entry.get("value"), f"{where} value"))))
            group.add(text_attribute("when", when))
            found.append(group)
        return found

    def pg_pins(self):
        kit_pins = {group.name: group for group in self.kit.reference.groups("pg_pin")}
        if set(kit_pins) != set(self.supplies):
            raise ViewError(f"{self.name} has the supply pins {', '.join(self.supplies)}, and {REFERENCE} has {', '.join(sorted(kit_pins))}")
        return [copy.deepcopy(kit_pins[name]) for name in self.supplies]

    def supply(self, kind):
        names = [group.name for group in self.kit.reference.groups("pg_pin") if group.get("pg_type") == kind]
        if len(names) != 1:
            raise ViewError(f"{REFERENCE} has {len(names)} pg_pin of type {kind}")
        return names[0]

    def pin(self, name, timing, power):
        group = Group("pin", [name])
        if name in self.inputs:
            capacitance = self.results.get("pins", {}).get(name)
            if capacitance is None:
                self.miss(f"capacitance of {name}", name)
            else:
                for key in ("capacitance", "fall_capacitance", "rise_capacitance"):
                    value = finite(capacitance.get(key) if isinstance(capacitance, dict) else None, f"{self.where}: pins {name} {key}")
                    group.add(simple(key, number(value)))
            group.add(text_attribute("clock", "true" if name == self.clock else "false"))
            group.add(text_attribute("direction", "input"))
        else:
            function = [entry["function"] for entry in self.description["functions"] if entry["pin"] == name]
            if len(function) != 1:
                raise ViewError(f"{self.name}: {name} has {len(function)} functions")
            group.add(text_attribute("direction", "output"))
            group.add(text_attribute("function", function[0]))
            supply, ground = self.supply("primary_power"), self.supply("primary_ground")
            group.add(text_attribute("power_down_function", f"(!{supply} + {ground})"))
        group.add(text_attribute("related_ground_pin", self.supply("primary_ground")))
        group.add(text_attribute("related_power_pin", self.supply("primary_power")))
        group.entries += power
        group.entries += sorted(timing, key=lambda entry: (TIMING_ORDER.index(entry.get("timing_type")), entry.get("related_pin")))
        return group

    def timing(self):
        """{pin: timing groups}"""
        found, seen = {}, set()
        delays = self.results.get("delays")
        constraints = self.results.get("constraints")
        if not isinstance(delays, list) or not isinstance(constraints, list):
            raise ViewError(f"{self.where}: delays or constraints are missing")
        grid = self.grid
        for at, entry in enumerate(delays):
            where = f"{self.where}: delays[{at}]"
            kind, related, pin = self.entry_keys(entry, where, ARC_TABLES, self.inputs, self.outputs, seen)
            group = Group("timing", [])
            group.add(text_attribute("related_pin", related))
            sense = "non_unate" if kind == "rising_edge" else self.clear_sense
            if related != (self.clock if kind == "rising_edge" else self.reset):
                raise ViewError(f"{where}: {kind} from {related} does not fit the ff group")
            if entry.get("timing_sense", sense) != sense:
                raise ViewError(f"{where}: timing_sense {entry['timing_sense']} does not fit the ff group, which gives {sense}")
            group.add(text_attribute("timing_sense", sense))
            group.add(text_attribute("timing_type", kind))
            for name in ARC_TABLES[kind]:
                rows = matrix(entry.get(name), len(grid.slew), len(grid.load), f"{where} {name}")
                group.add(table(name, DELAY_TEMPLATE, (grid.slew, grid.load), rows))
            found.setdefault(pin, []).append(group)
        for at, entry in enumerate(constraints):
            where = f"{self.where}: constraints[{at}]"
            kind, related, pin = self.entry_keys(entry, where, CONSTRAINT_TABLES, [self.clock], self.inputs, seen)
            if not (pin in self.data if kind in ("setup_rising", "hold_rising") else pin == self.reset):
                raise ViewError(f"{where}: {kind} on {pin} does not fit the ff group")
            group = Group("timing", [])
            group.add(text_attribute("related_pin", related))
            group.add(text_attribute("timing_type", kind))
            for name in CONSTRAINT_TABLES[kind]:
                rows = matrix(entry.get(name), len(grid.constraint_related), len(grid.constraint_constrained), f"{where} {name}")
                group.add(table(name, CONSTRAINT_TEMPLATE, (grid.constraint_related, grid.constraint_constrained), rows))
            found.setdefault(pin, []).append(group)
        wanted = [("rising_edge", self.clock, pin) for pin in self.outputs]
        wanted += [(kind, self.clock, pin) for pin in self.data for kind in ("setup_rising", "hold_rising")]
        if self.reset:
            wanted += [("clear", self.reset, pin) for pin in self.outputs]
            wanted += [(kind, self.clock, self.reset) for kind in ("recovery_rising", "removal_rising")]
        for kind, related, pin in wanted:
            if (kind, related, pin) not in seen:
                self.miss(f"{kind} of {pin} related to {related}", related if kind == "clear" else pin)
        for pin, group in self.pulse_widths():
            found.setdefault(pin, []).append(group)
        return found

    def entry_keys(self, entry, where, kinds, related_pins, pins, seen):
        if not isinstance(entry, dict):
            raise ViewError(f"{where} is not an entry")
        kind, related, pin = entry.get("timing_type"), entry.get("related_pin"), entry.get("pin")
        if kind not in kinds or related not in related_pins or pin not in pins:
            raise ViewError(f"{where}: {kind} from {related} to {pin} is not an arc that this writer knows for {self.name}")
        extra = sorted(set(entry) - {"timing_type", "related_pin", "pin", "timing_sense", *kinds[kind]})
        if extra:
            raise ViewError(f"{where}: {kind} holds {', '.join(extra)}, which it cannot have")
        if (kind, related, pin) in seen:
            raise ViewError(f"{where}: {kind} from {related} to {pin} comes twice")
        seen.add((kind, related, pin))
        return kind, related, pin

    def pulse_widths(self):
        wanted = {self.clock: ("high", "low")}
        if self.reset:
            wanted[self.reset] = ("low",) if self.clear_sense == "positive_unate" else ("high",)
        widths = self.results.get("min_pulse_width")
        if widths is None:
            self.miss("min_pulse_width")
            return []
        if not isinstance(widths, dict) or set(widths) - set(wanted):
            raise ViewError(f"{self.where}: min_pulse_width is not a table of the pins {', '.join(wanted)}")
        found = []
        for pin, levels in wanted.items():
            given = widths.get(pin)
            if given is None:
                self.miss(f"min_pulse_width of {pin}", pin)
                continue
            if not isinstance(given, dict) or set(given) != set(levels):
                raise ViewError(f"{self.where}: min_pulse_width of {pin} must give {' and '.join(levels)}")
            # by the pin's own slew, on the index of CLK in the constraint tables
            group = Group("timing", [])
            group.add(text_attribute("related_pin", pin))
            group.add(text_attribute("timing_type", "min_pulse_width"))
            related = self.grid.constraint_related
            for level in ("high", "low"):
                if level in levels:
                    values = vector(given[level], len(related), f"{self.where}: min_pulse_width {pin} {level}")
                    group.add(table(PULSE_TABLES[level], PULSE_TEMPLATE, (related,), [values]))
            found.append((pin, group))
        return found

    def power(self):
        """{pin: internal_power groups}"""
        entries = self.results.get("internal_power")
        if entries is None:
            self.miss("internal_power")
            return {}
        if not isinstance(entries, list):
            raise ViewError(f"{self.where}: internal_power is not a list")
        grid, found, seen = self.grid, {}, set()
        for at, entry in enumerate(entries):
            where = f"{self.where}: internal_power[{at}]"
            if not isinstance(entry, dict) or entry.get("pin") not in self.pins:
                raise ViewError(f"{where} names no pin of {self.name}")
            pin, related, when = entry["pin"], entry.get("related_pin"), entry.get("when")
            extra = sorted(set(entry) - {"pin", "related_pin", "when", *POWER_TABLES})
            if extra:
                raise ViewError(f"{where} holds {', '.join(extra)}, which it cannot have")
            if pin in self.outputs and related not in self.inputs:
                raise ViewError(f"{where}: {pin} is an output, and its related_pin {related!r} is no input")
            if pin in self.inputs and related is not None:
                raise ViewError(f"{where}: {pin} is an input and takes no related_pin")
            key = (pin, related, when)
            if key in seen:
                raise ViewError(f"{where} repeats {pin} related to {related} when {when}")
            seen.add(key)
            group = Group("internal_power", [])
            if related:
                group.add(text_attribute("related_pin", related))
            if when is not None:
                if not isinstance(when, str):
                    raise ViewError(f"{where}: when is not text")
                names_in(when, self.pins, where)
                group.add(text_attribute("when", when))
            tables = [name for name in POWER_TABLES if name in entry]
            if not tables:
                raise ViewError(f"{where} has neither rise_power nor fall_power")
            for name in tables:
                if pin in self.outputs:
                    rows = matrix(entry[name], len(grid.slew), len(grid.load), f"{where} {name}")
                    group.add(table(name, OUTPUT_POWER_TEMPLATE, (grid.slew, grid.load), rows))
                else:
                    values = vector(entry[name], len(grid.slew), f"{where} {name}")
                    group.add(table(name, INPUT_POWER_TEMPLATE, (grid.slew,), [values]))
            found.setdefault(pin, []).append(group)
        for pin in self.inputs:
            if not any(key[0] == pin for key in seen):
                self.miss(f"internal_power of {pin}")
        for pin in self.outputs:
            for related in sorted({self.clock, *([self.reset] if self.reset else [])}):
                if not any(key[:2] == (pin, related) for key in seen):
                    self.miss(f"internal_power of {pin} related to {related}")
        for pin, groups in found.items():
            groups.sort(key=lambda group: (group.get("related_pin", ""), group.get("when", "")))
        return found


def build_library(corner_name, cells, results_root=RESULTS, described_root=DESCRIBED, kit_path=None):
    """(the library group, the kit, {cell: parts that the results lack})"""
    corner = CORNERS[corner_name]
    kit = read_kit(corner_name, kit_path)
    grid = kit.grid()
    library = header(kit, corner, grid)
    absent = {}
    for name in sorted(cells):
        where = Path(results_root) / name / corner_name / "char.json"
        results = load_results(where, name, corner_name)
        check_grid(results, grid, where)
        view = CellView(load_description(Path(described_root) / f"{name}.json"), results, kit, grid, where)
        library.add(view.group())
        absent[name] = view.absent
    return library, kit, absent


def comment(corner):
    source = f"sky130_fd_sc_hd__{corner.kit}.lib"
    if corner.kit == corner.name:
        text = f"header of {source}"
    else:
        text = (f"header of {source} restated at {corner.vdd:g} V and {corner.temp:g} C as {corner.name}, "
                "since the kit ships no Liberty of that corner")
    return f"/* {text}; tables on the index of {REFERENCE} in {source} */"


def write_library(corner_name, cells, out=OUT, results_root=RESULTS, described_root=DESCRIBED, kit_path=None):
    """out/obrine__CORNER.lib; returns (its path, {cell: parts that the results lack})"""
    library, _, absent = build_library(corner_name, cells, results_root, described_root, kit_path)
    path = Path(out) / f"obrine__{corner_name}.lib"
    first = f"/* generated by make liberty (PYTHONPATH=python python3 -m obrine.char.liberty {corner_name}); do not edit */"
    write_atomic(path, "\n".join([first, comment(CORNERS[corner_name]), *lines(library)]) + "\n")
    return path, absent


def library_cells(root=ROOT):
    """the cells of src, as the obrine binary lists them, else as build/cells holds them"""
    binary = Path(root) / "target/release/obrine"
    if binary.is_file():
        run = subprocess.run([str(binary), "cells"], capture_output=True, text=True)
        if run.returncode != 0:
            raise ViewError(f"{binary} cells failed: {run.stderr.strip()}")
        names = run.stdout.split()
    else:
        names = [path.stem for path in (Path(root) / DESCRIBED).glob("*.json")]
    if not names:
        raise ViewError("no cell is listed; run make cells")
    return sorted(names)


def report_absent(corner, absent, stream=None):
    for name, parts in sorted(absent.items()):
        if parts:
            print(f"{name} {corner}: absent from the results, so not written: {'; '.join(parts)}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obrine.char.liberty", description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--cells", nargs="+", help="default: every cell of src")
    parser.add_argument("--results", type=Path, default=RESULTS)
    parser.add_argument("--described", type=Path, default=DESCRIBED)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        path, absent = write_library(args.corner, args.cells or library_cells(), args.out, args.results, args.described)
    except (ViewError, LibertyError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    report_absent(args.corner, absent)
    print(f"written {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
