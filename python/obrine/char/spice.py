"""One ngspice session per cell-corner, fed point by point, and the reader of its log."""
import os
import re
import subprocess
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
MARK = "@@point"

# what ngspice prints besides the measures; any other line voids the run
CHATTER = [
    r"",
    r"\*+",
    r"\*\* ngspice-\d+ : Circuit level simulation program",
    r"\*\* Compiled with KLU Direct Linear Solver",
    r"Note: Compatibility modes selected: hs a",
    r"Circuit: .*",
    r"Reset re-loads circuit .*",
    r"option SCALE: Scale is set to 1e-06 for instance and model parameters",
    r"Doing analysis at TEMP = [-0-9.]+ and TNOM = [-0-9.]+",
    r"Using (SPARSE 1\.3|KLU) as Direct Linear Solver",
    r"Reference value : +\S+",
    r"No\. of Data Rows : \d+",
]
CHATTER_RE = re.compile("|".join(f"(?:{c})" for c in CHATTER))
PROMPT_RE = re.compile(r"(?:ngspice \d+ -> )?(.*)")
MEASURE_RE = re.compile(r"(\w+)\s+=\s+(\S+)(?:\s+(?:from|targ)=\s*\S+\s+(?:to|trig)=\s*\S+)?")
FAILED_RE = re.compile(r"Error: measure\s+(\w+)\s+\S+ : .*")
FAILED_TAIL_RE = re.compile(r"meas \w+ (\w+) .* failed!")
STEP_RE = re.compile(r"doAnalyses: TRAN:  Timestep too small; .*")


class SpiceError(RuntimeError):
    pass


class StepError(SpiceError):
    """ngspice gave up a transient on too small a step"""


def read_log(path, start, commands, names, allowed=()):
    """{name: value} of one point's measures in the log from byte start to its mark; an allowed
    measure that failed reads None, and every other failure, garbled or unknown line is an error"""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} is missing")
    with path.open("rb") as log:
        log.seek(start)
        text = log.read().decode(errors="replace")
    lines = text.splitlines()
    ends = [i for i, line in enumerate(lines) if PROMPT_RE.fullmatch(line.strip()).group(1) == MARK]
    if not ends:
        raise SpiceError(f"{path} ends before the point's mark")
    values, failed = {}, set()
    for line in lines[: ends[0]]:
        line = line.strip()
        command = PROMPT_RE.fullmatch(line).group(1)
        if CHATTER_RE.fullmatch(line) or command in commands or command == f"echo {MARK}":
            continue
        m = MEASURE_RE.fullmatch(line)
        if m and m.group(1) in names:
            try:
                values[m.group(1)] = float(m.group(2))
            except ValueError:
                raise SpiceError(f"{path}: unparsed measure: {line}")
            continue
        if STEP_RE.fullmatch(line):
            raise StepError(f"{path}: {line}")
        m = FAILED_RE.fullmatch(line) or FAILED_TAIL_RE.fullmatch(line)
        if m and m.group(1) in names:
            failed.add(m.group(1))
            continue
        raise SpiceError(f"{path}: unparsed line: {line}")
    for name in failed:
        if name not in allowed:
            raise SpiceError(f"{path}: measure {name} failed")
        if name in values:
            raise SpiceError(f"{path}: measure {name} both failed and printed")
        values[name] = None
    missing = [n for n in names if n not in values]
    if missing:
        raise SpiceError(f"{path}: no value for {', '.join(missing)}")
    return values


class Session:
    """ngspice in pipe mode on one deck; every command goes to control.sp and every line it prints
    to ngspice.log, and a point's measures are read back from the log"""

    def __init__(self, folder, deck, budget):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / "top.sp").write_text(deck)
        self.control = (self.folder / "control.sp").open("w")
        self.log_path = self.folder / "ngspice.log"
        self.log = self.log_path.open("wb")
        self.budget = budget
        self.transients = 0
        # ngspice's line editor wraps the echo of a long command with cursor moves at the terminal width
        environment = dict(os.environ, COLUMNS="1000000")
        self.process = subprocess.Popen(
            ["ngspice", "-p", "top.sp"], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=environment,
        )
        self.control.write(".control\n")
        self.point([], {})

    def send(self, line):
        self.control.write(line + "\n")
        self.process.stdin.write((line + "\n").encode())

    def point(self, commands, measures, allowed=()):
        """run commands, then each measure (name: text after 'meas tran name'); {name: value}"""
        transients = sum(1 for c in commands if c.split()[:1] == ["tran"])
        if self.transients + transients > self.budget:
            raise SpiceError(f"the budget of {self.budget} transients is spent")
        self.transients += transients
        sent = list(commands) + [f"meas tran {name} {text}" for name, text in measures.items()]
        start = self.log.tell()
        try:
            for line in sent:
                self.send(line)
            self.send(f"echo {MARK}")
            self.control.flush()
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"ngspice ended early, see {self.log_path}")
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise SpiceError(f"ngspice ended before the point's mark, see {self.log_path}")
            self.log.write(line)
            if line.strip().endswith(MARK.encode()) and not line.strip().endswith(f"echo {MARK}".encode()):
                break
        self.log.flush()
        return read_log(self.log_path, start, set(sent), set(measures), set(allowed))

    def close(self):
        """quit and hold ngspice to a zero exit"""
        try:
            self.send("quit")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.control.write(".endc\n")
        self.control.close()
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        code = self.process.wait()
        if code != 0:
            raise SpiceError(f"ngspice exited with {code}, see {self.log_path}")

    def abandon(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.control.close()
        self.log.close()
