"""Ripple bench: shift of D under 20 mV peak at 100 kHz on VDDA, in C."""

import os
from pathlib import Path

from . import frontend

# The ripple runs keep steps of at most 100 ns: at 200 ns the figure moved by 0.02 C at slow,
# where 100 ns had moved it by at most 0.006 C against 20 ns.
RIPPLE = {**frontend.run_length(800, 100), "vsupa vdda_src 0 {vdd}": "vsupa vdda_src 0 dc {vdd} sin({vdd} 20m 100k)"}
SHORT = frontend.run_length(450, 100)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/ripple"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    other = temp - 20 if temp > 60 else temp + 20
    # The ripple run is whole-length: over four periods the figure went from 0.25-0.53 C to
    # 0.20-0.96 C, as the 100 kHz ripple beats with the PWM over fewer periods. Without ripple
    # D moves by about 0.001 pp from one period to the next, so the clean run and the other
    # temperature, which only sets dD/dT, are short.
    cases = (("clean", temp, SHORT, frontend.SHORT_PERIODS), ("ripple", temp, RIPPLE, 8),
             ("other", other, SHORT, frontend.SHORT_PERIODS))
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
