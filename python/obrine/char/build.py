"""make liberty: every cell characterised at both Liberty corners, then one library a corner."""
import argparse
import concurrent.futures
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from .kit import CORNERS, LibertyError
from .liberty import DESCRIBED, OUT, RESULTS, ROOT, ViewError, library_cells, report_absent, write_library

ENGINE = (sys.executable, "-m", "obrine.char")


def workers():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def characterise(cell, corner, engine, results):
    """(cell, corner, exit code, seconds, log); the engine's own char.json must be newer than the start"""
    log = Path(results) / cell / f"{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.time()
    with open(log, "w") as stream:
        code = subprocess.run([*engine, cell, corner], stdout=stream, stderr=subprocess.STDOUT, cwd=ROOT,
                              env={**os.environ, "PYTHONPATH": str(ROOT / "python")}).returncode
    written = Path(results) / cell / corner / "char.json"
    if code == 0 and (not written.is_file() or written.stat().st_mtime < start):
        with open(log, "a") as stream:
            stream.write(f"build: the engine exited 0 and wrote no {written}\n")
        code = 1
    return cell, corner, code, time.time() - start, log


def transients(results, cell, corner):
    """the engine's own count from its char.json"""
    return json.loads((Path(results) / cell / corner / "char.json").read_text())["transients"]


def tail(path, count=8):
    return path.read_text(errors="replace").splitlines()[-count:] if path.is_file() else []


def run(cells, corners, jobs, engine=ENGINE, results=RESULTS, described=DESCRIBED, out=OUT):
    """0 if every cell-corner was characterised and every library written, else 1"""
    failed = []
    pairs = [(cell, corner) for corner in corners for cell in cells]
    print(f"characterising {len(cells)} cells at {', '.join(corners)}: {len(pairs)} runs, {jobs} at once", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(characterise, cell, corner, engine, results) for cell, corner in pairs]
        for done in concurrent.futures.as_completed(runs):
            cell, corner, code, seconds, log = done.result()
            count = transients(results, cell, corner) if code == 0 else "?"
            print(f"{cell} {corner}: {'done' if code == 0 else f'failed, exit {code}'}, {count} transients "
                  f"in {seconds:.0f} s ({log})", flush=True)
            if code != 0:
                failed.append((cell, corner))
                for line in tail(log):
                    print(f"    {line}")
    for corner in corners:
        if any(failed_corner == corner for _, failed_corner in failed):
            print(f"obrine__{corner}.lib is not written, since a cell failed there; the earlier file stands")
            continue
        try:
            path, absent = write_library(corner, cells, out, results, described)
        except (ViewError, LibertyError) as error:
            print(f"obrine__{corner}.lib: {error}", file=sys.stderr)
            failed.append(("library", corner))
            continue
        report_absent(corner, absent)
        print(f"written {path}")
    if failed:
        print(f"failed: {', '.join(f'{cell} {corner}' for cell, corner in sorted(failed))}", file=sys.stderr)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m obrine.char.build", description=__doc__)
    parser.add_argument("--cells", nargs="+", help="default: every cell of src")
    parser.add_argument("--corners", nargs="+", choices=sorted(CORNERS), default=list(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=workers())
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        cells = args.cells or library_cells()
    except ViewError as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    return run(cells, args.corners, max(1, args.jobs), out=args.out)


if __name__ == "__main__":
    sys.exit(main())
