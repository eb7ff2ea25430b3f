import os
import re
import resource
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"unable to open|could not find|undefined parameter|too (few|many) parameters", re.I)
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+).*failed!|^\s*error: measure\s+(\w+)", re.I)
PLACEHOLDER = re.compile(r"\{(\w+)\}")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class SimulationError(RuntimeError):
    pass


class Corner:
    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environment.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.name = environment["SIGNOFF_CORNER"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.temp = float(environment["SIGNOFF_TEMP"])
        self.process = environment.get("SIGNOFF_PROCESS", "")
        self.seed = environment.get("SIGNOFF_SEED", "")

    def preamble(self):
        return f".include {self.header}\n.include {self.netlist}\n"


def run(deck, folder, name, minutes=30):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line) and not FAILED_MEASURE.match(line)]
    failed = [next(filter(None, match.groups())) for line in text.splitlines() if (match := FAILED_MEASURE.match(line))]
    if done.returncode or errors:
        raise SimulationError(f"{path}: {errors[0] if errors else f'ngspice exit {done.returncode}'}; see {log}")
    if failed:
        raise SimulationError(f"{path}: measure {', '.join(failed)} failed; see {log}")
    return text


def values(text):
    found = {}
    for line in text.splitlines():
        if match := VALUE.match(line):
            found[match[1].lower()] = float(match[2])
    return found


def fill(template, values):
    # only the named placeholders are filled, so that ngspice's own {expressions} stay as written
    unused = set(values)

    def value(match):
        if match[1] not in values:
            return match[0]
        unused.discard(match[1])
        return str(values[match[1]])

    text = PLACEHOLDER.sub(value, template)
    if unused:
        raise SimulationError(f"deck has no placeholder for {', '.join(sorted(unused))}")
    return text


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def python_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime
