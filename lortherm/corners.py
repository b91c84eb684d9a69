"""Corners bench: the whole front end at 0, 20, 100 and 125 C, and the two-point residual."""

import os
import sys
from pathlib import Path

from . import fit, frontend, pwm

TEMPERATURES = (0, 20, 100, 125)


def duty_at(temp, folder):
    deck = f"* typ at {temp} C\n{frontend.header()}{frontend.body(frontend.ROOT / 'benches/typ.sp')}\n.temp {temp}\n"
    where = Path(folder) / f"t{temp}"
    values = frontend.run(deck, where, "typ")
    data = pwm.read_wrdata(where / "pwm.dat", ["pwm", "done"])
    result = pwm.measure(data["time"], data["pwm"], data["done"], 8)
    return result["d_pct"], values


def main():
    folder = os.environ.get("SIGNOFF_DIR", "build/corners")
    duty = {}
    for temp in TEMPERATURES:
        duty[temp], values = duty_at(temp, folder)
        print(f"d_{temp}c_pct = {duty[temp]:.5f}")
        print(f"trim_code_{temp}c = {values.get('trim_code', float('nan')):g}")
    worst, residuals = fit.residual(list(duty), list(duty.values()))
    for temp, value in zip(duty, residuals):
        print(f"residual_{temp}c = {value:.4f}")
    print(f"residual_c = {worst:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (frontend.SimulationError, ValueError) as error:
        print(f"corners: {error}", file=sys.stderr)
        sys.exit(1)
