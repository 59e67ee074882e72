#!/usr/bin/env python3
"""Every device of an extracted PCell sweep array conducts with its gate on.

The schematic names each port's role, since the extracted netlist keeps its port order. A size that the
kit's models refuse stops ngspice, and the bench then exits non-zero with ngspice's message.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# a path with no device carries only gmin's picoamperes; the weakest swept device carries microamperes
FLOOR_A = 1e-9


class BenchError(Exception):
    pass


def read_schematic(path):
    """(ports, devices) of the one subcircuit; a device is (name, model, d, g, s, b)"""
    text = Path(path).read_text()
    ports, devices, name = None, [], None
    for no, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            if ports is not None:
                raise BenchError(f"{path} line {no}: a second .SUBCKT")
            name, ports = words[1], words[2:]
        elif head == ".ENDS":
            continue
        elif head.startswith("X") and ports is not None:
            if len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
                raise BenchError(f"{path} line {no}: not a device line: {line}")
            devices.append((words[0], words[5], *words[1:5]))
        else:
            raise BenchError(f"{path} line {no}: unread line: {line}")
    if ports is None:
        raise BenchError(f"{path}: no .SUBCKT")
    if not devices:
        raise BenchError(f"{path}: {name} holds no device")
    return name, ports, devices


def is_p(model):
    return "pfet" in model


def roles(ports, devices):
    """the bias of each port: gate, body, source, drain, or free (a net with no device terminal)"""
    role = {}
    drains = {d[2] for d in devices}
    sources = {d[4] for d in devices}
    for _, model, d, g, s, b in devices:
        p = is_p(model)
        role[g] = "gate_p" if p else "gate_n"
        role[b] = "rail_high" if p else "rail_low"
        if s not in drains:
            role[s] = "rail_high" if p else "rail_low"
        if d not in sources:
            role[d] = "drain"
    for net in drains & sources:
        role.setdefault(net, "internal")
    for net in ports:
        role.setdefault(net, "free")
    return role


def deck(cell, ports, role, header, netlist):
    lines = [f"conduct bench of {cell}", f".include {header}", f".include {netlist}"]
    nodes = []
    for net in ports:
        node = f"n_{net}"
        nodes.append(node)
        r = role[net]
        if r in ("gate_n", "rail_high"):
            lines.append(f"v_{net} {node} 0 {{vdd}}")
        elif r in ("gate_p", "rail_low"):
            lines.append(f"v_{net} {node} 0 0")
        elif r == "drain":
            lines.append(f"v_{net} {node} 0 {{vdd/2}}")
        elif r == "free":
            lines.append(f"r_{net} {node} 0 1meg")
    lines.append(f"xdut {' '.join(nodes)} {cell}")
    drains = [net for net in ports if role[net] == "drain"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(v_{net})" for net in drains]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), drains


def currents(output, drains):
    found = {}
    for line in output.splitlines():
        m = re.match(r"\s*i\(v_(\S+)\)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                found[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise BenchError(f"unparsed current: {line}")
    missing = [net for net in drains if net.lower() not in found]
    if missing:
        raise BenchError(f"ngspice printed no current for {len(missing)} drain(s), first {missing[0]}")
    return {net: found[net.lower()] for net in drains}


def figures(current):
    if not current:
        raise BenchError("no drain to measure")
    values = [abs(v) for v in current.values()]
    if any(math.isnan(v) for v in values):
        raise BenchError("a drain current is not a number")
    return {
        "paths": len(values),
        "dead_paths": sum(1 for v in values if v < FLOOR_A),
        "least_on_ua": min(values) * 1e6,
    }


def run(schematic, header, netlist, folder):
    for path in (schematic, header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")
    cell, ports, devices = read_schematic(schematic)
    role = roles(ports, devices)
    text, drains = deck(cell, ports, role, header, netlist)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "conduct.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "conduct.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (folder / "conduct.out").write_text(output)
    errors = [l.strip() for l in output.splitlines() if re.search(r"error|fatal|could not find|valid model", l, re.I)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice exit {result.returncode}: {'; '.join(errors[:4]) or output[-400:]}")
    return figures(currents(output, drains))


def main(argv):
    if len(argv) != 2:
        print("usage: pcell_conduct.py SCHEMATIC.cdl", file=sys.stderr)
        return 2
    env = os.environ
    try:
        need = [env[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    except KeyError as e:
        print(f"pcell_conduct: {e.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        result = run(argv[1], *need)
    except (BenchError, subprocess.TimeoutExpired, OSError) as e:
        print(f"pcell_conduct: {e}", file=sys.stderr)
        return 1
    for k, v in result.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
