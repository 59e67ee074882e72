"""OpenROAD's pin access on one cell placed between two kit tap cells."""
import os
import re
import shutil
import subprocess
from pathlib import Path

# the sky130hd platform's tracks, so access points land where the router looks for them
TRACKS = """make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
"""

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
SITE = 0.46
HEIGHT = 2.72


class PinAccessError(Exception):
    pass


def kit_files():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PinAccessError("PDK_ROOT is not set")
    kit = Path(root, "sky130A", "libs.ref", "sky130_fd_sc_hd")
    files = (kit / "techlef" / "sky130_fd_sc_hd__nom.tlef", kit / "lef" / "sky130_fd_sc_hd.lef")
    for f in files:
        if not f.is_file():
            raise PinAccessError(f"{f} is missing")
    return files


def read_macro(lef):
    """name, width in um and signal pins of the one macro of a cell LEF"""
    path = Path(lef)
    if not path.is_file():
        raise PinAccessError(f"{lef} is missing")
    text = path.read_text()
    macros = re.findall(r"^MACRO\s+(\S+)", text, re.M)
    if len(macros) != 1:
        raise PinAccessError(f"{lef}: {len(macros)} macros, one expected")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not size:
        raise PinAccessError(f"{lef}: no SIZE")
    pins = []
    for name, body in re.findall(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", text, re.M | re.S):
        use = re.search(r"USE\s+(\S+)\s*;", body)
        if use is None:
            raise PinAccessError(f"{lef}: pin {name} has no USE")
        if use.group(1) == "SIGNAL":
            pins.append(name)
    if not pins:
        raise PinAccessError(f"{lef}: no signal pin")
    return macros[0], float(size.group(1)), pins


def script(cell, width, pins, tech, kit_lef, lef):
    sites = round(width / SITE)
    core = (sites + 2 * 1 + 12) * SITE
    nets = ", ".join(f".{p}(n_{p})" for p in pins)
    wires = ", ".join(f"n_{p}" for p in pins)
    verilog = (
        "module row ();\n"
        f"  wire {wires};\n"
        f"  {TAP} tap0 ();\n"
        f"  {cell} dut ({nets});\n"
        f"  {TAP} tap1 ();\n"
        "endmodule\n"
    )
    tcl = f"""read_lef {tech}
read_lef {kit_lef}
read_lef {lef}
read_verilog row.v
link_design row
initialize_floorplan -site unithd -die_area {{0 0 {core + 2 * 2.76:.2f} {3 * HEIGHT:.2f}}} -core_area {{2.76 {HEIGHT:.2f} {core + 2.76:.2f} {2 * HEIGHT:.2f}}}
{TRACKS}set block [ord::get_db_block]
set x [expr {{int(2.76 * 1000 + 6 * {SITE} * 1000)}}]
foreach name {{tap0 dut tap1}} {{
  set inst [$block findInst $name]
  $inst setLocation $x {int(HEIGHT * 1000)}
  $inst setPlacementStatus PLACED
  set x [expr {{$x + [[$inst getMaster] getWidth]}}]
}}
set_routing_layers -signal met1-met5
pin_access
foreach it [[$block findInst dut] getITerms] {{
  set m [$it getMTerm]
  if {{[$m getSigType] ne "SIGNAL"}} continue
  puts "ACCESS [$m getName] [llength [$it getPrefAccessPoints]]"
}}
puts "PIN ACCESS DONE"
"""
    return verilog, tcl


def parse(output, pins):
    """access points per signal pin; a pin that OpenROAD names as having none gets 0"""
    counts = {}
    for m in re.finditer(r"^ACCESS (\S+) (\S+)$", output, re.M):
        try:
            counts[m.group(1)] = int(m.group(2))
        except ValueError:
            raise PinAccessError(f"unparsed access line: {m.group(0)}")
    for m in re.finditer(r"DRT-0073\] No access point for dut/(\S+)", output):
        counts[m.group(1)] = 0
    if "PIN ACCESS DONE" not in output and not any(v == 0 for v in counts.values()):
        raise PinAccessError("OpenROAD ended before its report:\n" + output[-1500:])
    missing = [p for p in pins if p not in counts and "PIN ACCESS DONE" in output]
    if missing:
        raise PinAccessError(f"no access line for {missing}")
    return counts


def run(lef, folder, openroad="openroad"):
    binary = shutil.which(openroad)
    if binary is None:
        raise PinAccessError(f"{openroad} is not on PATH")
    tech, kit_lef = kit_files()
    cell, width, pins = read_macro(lef)
    verilog, tcl = script(cell, width, pins, tech, kit_lef, Path(lef).resolve())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "row.v").write_text(verilog)
    (folder / "access.tcl").write_text(tcl)
    result = subprocess.run(
        [binary, "-no_init", "-no_splash", "-threads", "1", "-exit", "access.tcl"],
        cwd=folder, capture_output=True, text=True, timeout=600,
    )
    output = result.stdout + result.stderr
    (folder / "access.log").write_text(output)
    counts = parse(output, pins)
    if result.returncode != 0 and not any(v == 0 for v in counts.values()):
        raise PinAccessError(f"openroad exit {result.returncode}:\n{output[-1500:]}")
    return pins, counts
