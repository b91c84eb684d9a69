"""Corners bench: the whole front end at 0, 20, 100 and 125 C, and the two-point residual."""

import os
from pathlib import Path

from lortherm import fit

from . import frontend

TEMPERATURES = (0, 20, 100, 125)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/corners"))
    runs = frontend.side_by_side(
        lambda temp: frontend.whole_front_end(temp, folder / f"t{temp}", replace=frontend.SHORT_RUN), TEMPERATURES)
    duty = {}
    for temp, values in zip(TEMPERATURES, runs):
        duty[temp] = frontend.duty(folder / f"t{temp}", frontend.SHORT_PERIODS)["d_pct"]
        print(f"d_{temp}c_pct = {duty[temp]:.5f}")
        print(f"trim_code_{temp}c = {values.get('trim_code', float('nan')):g}")
    worst, residuals = fit.residual(list(duty), list(duty.values()))
    for temp, value in zip(duty, residuals):
        print(f"residual_{temp}c = {value:.4f}")
    print(f"residual_c = {worst:.4f}")
    return 0


if __name__ == "__main__":
    frontend.command(main, "corners")
