"""A flop's netlist in a deck of its own with Q's 5 fF, one ngspice run, and the searches' bisection."""
import os
import re
import subprocess
from pathlib import Path

VDD = 1.8
TEMP = {"tt": 25, "ss": 100, "ff": 125}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    pass


# inputs that a flop bench holds inactive
HELD = {"RESET_B": "VPWR", "SET_B": "VPWR"}


class NetlistError(ValueError):
    pass


def ports(netlist, cell):
    """the cell's ports in the order of its .subckt line"""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise NetlistError(f"{netlist} has no .subckt {cell}")


def instance(netlist, cell):
    """xdut with CLK, D, Q and the supplies on their nets and every other input held inactive"""
    known = {"CLK", "D", "Q", "VGND", "VNB", "VPB", "VPWR"}
    nets = []
    for p in ports(netlist, cell):
        if p in known:
            nets.append(p)
        elif p in HELD:
            nets.append(HELD[p])
        else:
            raise NetlistError(f"{cell} port {p} has no net in a flop bench")
    missing = known - set(nets)
    if missing:
        raise NetlistError(f"{cell} lacks {', '.join(sorted(missing))}")
    return f"xdut {' '.join(nets)} {cell}"


class SearchError(Exception):
    pass


class SettingError(ValueError):
    pass


def signoff_settings(*names):
    """the values of signoff's variables for a command bench, in the order named; SIGNOFF_VDD as a number"""
    values = []
    for name in names:
        if name not in os.environ:
            raise SettingError(f"{name} is not set")
        value = os.environ[name]
        if name == "SIGNOFF_VDD":
            try:
                value = float(value)
            except ValueError:
                raise SettingError(f"SIGNOFF_VDD is {value!r}") from None
        values.append(value)
    return values


def bisect(passes, lo, hi, steps):
    """least passing value to within (hi - lo) / 2**steps; lo must fail and hi pass"""
    if steps < 1:
        raise SearchError("at least one step")
    if passes(lo):
        raise SearchError(f"the bracket's low end {lo:.4g} passes, so it does not hold the edge")
    if not passes(hi):
        raise SearchError(f"the bracket's high end {hi:.4g} fails, so it does not hold the edge")
    for _ in range(steps):
        mid = (lo + hi) / 2
        if passes(mid):
            hi = mid
        else:
            lo = mid
    return hi


def deck(title, netlist, cell, corner, sources, control):
    """sources drive CLK and D; control is the body of the .control block"""
    return f"""{title}
.lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.temp {TEMP[corner]}
.include {Path(netlist).resolve()}
vpwr VPWR 0 {VDD}
vpb VPB 0 {VDD}
vgnd VGND 0 0
vnb VNB 0 0
{sources}
{instance(netlist, cell)}
cload Q 0 5f
.control
set num_threads=1
{control}
quit
.endc
.end
"""


def simulate(folder, text, allowed=()):
    """ngspice's output; an error line that names none of the allowed words voids the run"""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "top.sp").write_text(text)
    r = subprocess.run(["ngspice", "-b", "top.sp"], cwd=folder, capture_output=True, text=True, timeout=900)
    out = r.stdout + r.stderr
    errors = [
        line
        for line in out.splitlines()
        if re.search(r"^error|fatal|singular|timestep too small", line, re.I) and not any(a in line for a in allowed)
    ]
    if r.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {folder}:\n{out[-1500:]}")
    return out
