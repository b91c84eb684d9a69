"""Ripple bench: shift of D under 20 mV peak at 100 kHz on VDDA, in C."""

import os
from pathlib import Path

from . import frontend

RIPPLE = {"vsupa vdda_src 0 {vdd}": "vsupa vdda_src 0 dc {vdd} sin({vdd} 20m 100k)"}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/ripple"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    other = temp - 20 if temp > 60 else temp + 20
    # The clean and ripple runs are whole-length: over four periods the figure went from
    # 0.25-0.53 C to 0.20-0.96 C, as the 100 kHz ripple beats with the PWM over fewer periods.
    # The other temperature only sets dD/dT, and four clean periods agree to 0.001 pp.
    cases = (("clean", temp, None, 8), ("ripple", temp, RIPPLE, 8),
             ("other", other, frontend.SHORT_RUN, frontend.SHORT_PERIODS))
    frontend.side_by_side(lambda case: frontend.whole_front_end(case[1], folder / case[0], replace=case[2]), cases)
    duty = {name: frontend.duty(folder / name, periods)["d_pct"] for name, _, _, periods in cases}
    slope = (duty["other"] - duty["clean"]) / (other - temp)
    print(f"d_clean_pct = {duty['clean']:.5f}")
    print(f"d_ripple_pct = {duty['ripple']:.5f}")
    print(f"dd_dt_pp_per_c = {slope:.5f}")
    print(f"d_shift_c = {abs(duty['ripple'] - duty['clean']) / abs(slope):.5f}")
    return 0


if __name__ == "__main__":
    frontend.command(main, "ripple")
