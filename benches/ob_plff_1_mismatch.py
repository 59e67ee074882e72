#!/usr/bin/env python3
"""Scratch spread of ob_plff_1's pulse margin under local mismatch.

usage: ob_plff_1_mismatch.py HEADER NETLIST COUNT

HEADER is a corner header as signoff writes it for the pulse bench (build/signoff/obrine-gds/spec/
ob_plff_1_pulse/CORNER/header.spice). Each sample turns the kit's mismatch switch on and runs the pulse
bench with seed 1 to COUNT; the cell and the latch copy draw their mismatch apart.
"""
import concurrent.futures
import os
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

BENCH = Path(__file__).resolve().parent / "ob_plff_1_pulse.py"
FIGURES = ("pulse_width_ps", "min_write_pulse_ps", "pulse_margin")


class MismatchError(RuntimeError):
    pass


def sample_header(text, seed):
    if not re.search(r"^\.param MC_MM_SWITCH=0$", text, re.M) or not re.search(r"^\.option seed=\d+\s*$", text, re.M):
        raise MismatchError("the header has no mismatch switch or seed line")
    text = re.sub(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    return re.sub(r"^\.option seed=\d+\s*$", f".option seed={seed}", text, flags=re.M)


def run(header_text, netlist, seed, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(sample_header(header_text, seed))
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    r = subprocess.run([sys.executable, str(BENCH)], env=env, capture_output=True, text=True, timeout=1800)
    if r.returncode != 0:
        raise MismatchError(f"seed {seed}: {r.stderr.strip()[-300:]}")
    found = dict(re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M))
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise MismatchError(f"seed {seed}: no {', '.join(missing)}")
    return {f: float(found[f]) for f in FIGURES}


def main(argv):
    if len(argv) != 4:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    header_text = Path(argv[1]).read_text()
    netlist, count = Path(argv[2]).resolve(), int(argv[3])
    with tempfile.TemporaryDirectory() as d, concurrent.futures.ThreadPoolExecutor(max_workers=max(1, (os.cpu_count() or 2) // 2)) as pool:
        jobs = [pool.submit(run, header_text, netlist, seed, Path(d) / f"s{seed}") for seed in range(1, count + 1)]
        samples = [job.result() for job in jobs]
    print("| figure | samples | mean | sigma | least | greatest |")
    print("|---|---|---|---|---|---|")
    for f in FIGURES:
        values = [s[f] for s in samples]
        print(f"| {f} | {len(values)} | {statistics.mean(values):.3f} | {statistics.stdev(values):.3f} | {min(values):.3f} | {max(values):.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
