"""Whole-front-end runs for the command benches: one flat deck per run, one ngspice thread each."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lortherm import pwm

ROOT = Path(__file__).resolve().parent.parent
KIT_FILES = re.compile(r"/libs\.tech/|/libs\.ref/")
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|unknown subckt|could not find", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def flat(path):
    """The deck's lines with the project's own includes read in and $ROOT filled in."""
    path = Path(path)
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not KIT_FILES.search(match[1]):
            lines += flat(path.parent / match[1]).split("\n")
        else:
            lines.append(line)
    return "\n".join(lines)


def body(path):
    """A bench deck less its title line and .end, ready to follow a header."""
    lines = flat(path).split("\n")
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def header():
    """The corner's models and parameters, and the cells, as the sign-off command hands them over."""
    try:
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None


def run(deck, folder, name, minutes=30):
    """Run one deck in its own folder and return its 'name = number' lines as floats."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failures = [line.strip() for line in log.split("\n") if FAILURE.search(line)]
    if done.returncode or failures:
        raise SimulationError(f"{name}: ngspice failed ({failures[:2] or done.returncode}); see {folder / name}.log")
    values = {}
    for key, number in VALUE.findall(log):
        values[key.lower()] = float(number)
    return values


def run_length(stop_us, step_ns=200):
    """Replacements that end benches/typ.sp's run at stop_us, steps of at most step_ns: its
    transient line, the reads 1 us before its end and the end of its PWM current window."""
    return {".tran 20n 800u 0 200n": f".tran 20n {stop_us}u 0 {step_ns}n",
            "at=799u": f"at={stop_us - 1}u", "to=800u": f"to={stop_us}u"}


# Calibration ends at 326 us and the longest period is about 42 us, so 450 us holds two
# periods after done at every corner. D varies by about 0.001 pp from one period to the next,
# so two serve a run that only gives D.
SHORT_RUN = run_length(450)
SHORT_PERIODS = 2


def whole_front_end(temp, folder, extra="", replace=None):
    """The typ bench at one temperature in its own folder, with lines changed or added."""
    text = body(ROOT / "benches/typ.sp")
    for old, new in (replace or {}).items():
        if old not in text:
            raise ValueError(f"benches/typ.sp no longer has the line '{old}'")
        text = text.replace(old, new)
    deck = f"* whole front end at {temp:g} C\n{header()}{text}\n.temp {temp:g}\n{extra}"
    return run(deck, folder, "typ")


def side_by_side(work, cases, jobs=None):
    """work(case) for every case, one ngspice thread each, at most LORTHERM_JOBS (or jobs) at once."""
    cases = list(cases)
    jobs = int(os.environ.get("LORTHERM_JOBS", jobs or len(cases)))
    with ThreadPoolExecutor(max(1, min(jobs, len(cases)))) as pool:
        return list(pool.map(work, cases))


def duty(folder, count=8):
    """D and the periods of a whole-front-end run, from the pwm.dat that the typ bench writes."""
    data = pwm.read_wrdata(Path(folder) / "pwm.dat", ["pwm", "done", "vddd"])
    return pwm.measure(data["time"], data["pwm"], data["vddd"], data["done"], count)


def command(main, name):
    """Run a command bench's main; a failed simulation or measurement exits non-zero."""
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
