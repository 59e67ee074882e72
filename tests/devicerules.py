import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

LENGTH_NM = 150

# model: (least W, W it must stay under), in nm
# pfet_01v8 is left out because no cell names a clock-path device that needs it
WIDTHS_NM = {
    "sky130_fd_pr__nfet_01v8": (420, None),
    "sky130_fd_pr__special_nfet_01v8": (360, 420),
    "sky130_fd_pr__pfet_01v8_hvt": (420, None),
}

LENGTH_KEYS = {"w", "l"}
NUMBER_KEYS = {"ad", "as", "pd", "ps"}
COUNT_KEYS = {"m"}
MICRONS = re.compile(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(?:um|u)?", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w_nm: int
    l_nm: int

    def __str__(self):
        return f"{self.name} {self.model} W {self.w_nm / 1000:g} um L {self.l_nm / 1000:g} um"


def nanometres(text, where):
    match = MICRONS.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: unreadable length {text!r}")
    value = Decimal(match[1]) * 1000
    if value != value.to_integral_value():
        raise NetlistError(f"{where}: {text!r} is not a whole number of nanometres")
    return int(value)


def device(words, where):
    if len(words) < 6 or any("=" in word for word in words[:6]):
        raise NetlistError(f"{where}: expected name, four nets and a model before the parameters")
    name, model = words[0], words[5].lower()

    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or not value:
            raise NetlistError(f"{where}: {word!r} is not key=value")
        if key in params:
            raise NetlistError(f"{where}: {key}= given twice")
        if key in LENGTH_KEYS:
            params[key] = nanometres(value, where)
        elif key in NUMBER_KEYS:
            if not NUMBER.fullmatch(value):
                raise NetlistError(f"{where}: unreadable {key}={value!r}")
            params[key] = value
        elif key in COUNT_KEYS:
            if not value.isdigit() or int(value) < 1:
                raise NetlistError(f"{where}: unreadable {key}={value!r}")
            params[key] = int(value)
        else:
            raise NetlistError(f"{where}: unknown parameter {word!r}")

    missing = sorted(LENGTH_KEYS - params.keys())
    if missing:
        raise NetlistError(f"{where}: {name} has no {' or '.join(k + '=' for k in missing)}")
    return Device(name, model, params["w"], params["l"])


def capacitor(words, where):
    if len(words) != 4 or not NUMBER.fullmatch(words[3]):
        raise NetlistError(f"{where}: expected a capacitor as name, two nets and a value")


def logical_lines(text):
    # continuation lines are folded into the line they continue, which keeps its number
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:]}")
        else:
            lines.append((number, stripped))
    return lines


def parse(text, cell, source="netlist"):
    devices = []
    state = "before"
    for number, line in logical_lines(text):
        where = f"{source} line {number}"
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()

        if state == "before":
            if head == ".subckt" and len(words) > 1 and words[1] == cell:
                state = "inside"
            else:
                raise NetlistError(f"{where}: not parsed outside .subckt {cell}: {line!r}")
        elif state == "inside":
            if head == ".ends":
                state = "after"
            elif head.startswith("x"):
                devices.append(device(words, where))
            elif head.startswith("c"):
                capacitor(words, where)
            else:
                raise NetlistError(f"{where}: neither a device nor a capacitor: {line!r}")
        else:
            raise NetlistError(f"{where}: not parsed after .ends: {line!r}")

    if state == "before":
        raise NetlistError(f"{source}: no .subckt {cell}")
    if state == "inside":
        raise NetlistError(f"{source}: .subckt {cell} has no .ends")
    if not devices:
        raise NetlistError(f"{source}: .subckt {cell} has no devices")
    return devices


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    return parse(path.read_text(), cell, str(path))


def breach(device):
    """why the device breaks the rule, or None"""
    if device.model not in WIDTHS_NM:
        return f"{device}: model not allowed"
    if device.l_nm != LENGTH_NM:
        return f"{device}: L must be {LENGTH_NM / 1000:g} um"
    least, under = WIDTHS_NM[device.model]
    if device.w_nm < least:
        return f"{device}: W under {least / 1000:g} um"
    if under is not None and device.w_nm >= under:
        return f"{device}: W must stay under {under / 1000:g} um"
    return None
