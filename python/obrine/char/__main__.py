"""python -m obrine.char CELL CORNER: build/char/CELL/CORNER/char.json from one ngspice session."""
import subprocess
import sys

from . import index, judge, measure, spice


def main(argv):
    if len(argv) != 3 or argv[2] not in measure.CORNERS:
        print(f"usage: python -m obrine.char CELL {'|'.join(measure.CORNERS)}", file=sys.stderr)
        return 2
    cell, corner = argv[1], argv[2]
    try:
        result = measure.characterise(cell, corner)
    except (measure.CharError, spice.SpiceError, judge.SearchError, index.LibertyError,
            OSError, KeyError, ValueError, subprocess.SubprocessError) as e:
        print(f"obrine.char {cell} {corner}: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print(f"transients = {result['transients']}")
    print(f"seconds = {result['seconds']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
