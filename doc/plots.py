"""Writes doc/duty_vs_temperature.png from the corners bench of the last 'signoff run'.

Run from the project root after 'make test': python3 doc/plots.py
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = Path("build/signoff/lortherm-pwm/spec/corners")


def figures(log):
    return {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", log.read_text())}


def main():
    corners = sorted(path for path in RUNS.iterdir() if (path / "command.log").is_file())
    if not corners:
        sys.exit(f"no corners runs under {RUNS}")
    figure, (duty_axis, residual_axis) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner in corners:
        values = figures(corner / "command.log")
        temps = sorted(int(key[2:-5]) for key in values if re.fullmatch(r"d_\d+c_pct", key))
        duty_axis.plot(temps, [values[f"d_{t}c_pct"] for t in temps], "o-", label=corner.name)
        residual_axis.plot(temps, [values[f"residual_{t}c"] for t in temps], "o-", label=corner.name)
    duty_axis.set(xlabel="temperature (C)", ylabel="D (%)", title="duty cycle, schematic")
    residual_axis.set(xlabel="temperature (C)", ylabel="residual (C)", title="two-point fit at 20 and 100 C")
    for axis in (duty_axis, residual_axis):
        axis.grid(True)
        axis.legend()
    figure.tight_layout()
    figure.savefig("doc/duty_vs_temperature.png", dpi=80)


if __name__ == "__main__":
    main()
