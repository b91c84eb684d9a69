"""Logic bench: the RTL inside the real-number model, and the reset test, both in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .frontend import ROOT, SimulationError, command

RTL = ["rtl/clock_gate.sv", "rtl/sar_cal.sv", "rtl/phase_seq.sv", "rtl/lortherm_logic.sv"]
MODEL = "model/lortherm_pwm_model.sv"

# each bench and the figure that it must print
BENCHES = {"logic_tb": "failures", "logic_reset_tb": "unknown_outputs"}

COUNT = re.compile(r"^([a-z_]+) = (\S*)\s*$", re.M)
MISS = re.compile(r"^(FAIL|WRONG) .*$", re.M)


def figure(log, name):
    """The count a bench printed as 'name = N'. A missing, repeated or garbled line raises ValueError."""
    found = [value for key, value in COUNT.findall(log) if key == name]
    if not found:
        raise ValueError(f"no '{name} = N' in the bench's output")
    if len(found) > 1:
        raise ValueError(f"'{name}' printed {len(found)} times")
    if not found[0].isdigit():
        raise ValueError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def counts(log):
    """Every 'name = N' line of a bench whose value is a count, in order."""
    return [(key, int(value)) for key, value in COUNT.findall(log) if value.isdigit()]


def simulate(source, folder, minutes=10):
    """Compile one bench with the RTL and the model, run it in the folder and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = Path(source).stem
    for stale in (f"{name}.vvp", f"{name}.log"):
        (folder / stale).unlink(missing_ok=True)

    sources = [str(ROOT / path) for path in RTL + [MODEL]] + [str(Path(source).resolve())]
    build = subprocess.run(["iverilog", "-g2012", "-Wimplicit", "-Wportbind", "-Wselect-range",
                            "-o", f"{name}.vvp", *sources], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        first = (build.stderr or build.stdout).strip().split("\n")[0]
        raise SimulationError(f"{name}: iverilog failed ({first}); see {folder / name}.iverilog.log")

    try:
        run = subprocess.run(["vvp", "-n", f"{name}.vvp"], cwd=folder, capture_output=True, text=True,
                             timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: vvp ran past {minutes} minutes") from None
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode:
        raise SimulationError(f"{name}: vvp exited with {run.returncode}; see {folder / name}.log")
    return log


def main(benches=None):
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic-bench"))
    status = 0
    for bench, name in (benches or BENCHES).items():
        # one bench that can't run still lets the other print its figure, but the run fails
        try:
            log = simulate(ROOT / "benches" / f"{bench}.sv", folder)
            value = figure(log, name)
        except (SimulationError, ValueError) as error:
            print(f"logic: {bench}: {error}", file=sys.stderr)
            status = 1
            continue
        for miss in MISS.finditer(log):
            print(miss[0])
        for key, number in counts(log):
            if key != name:
                print(f"{key} = {number}")
        print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    command(main, "logic")
