"""Ripple bench: shift of D under 20 mV peak at 100 kHz on VDDA, in C."""

import os
import sys
from pathlib import Path

from . import frontend

PHASES = (0, 90, 180, 270)
SHORT = frontend.run_length(450, 100)


def ripple_run(phase):
    """The typ bench for 800 us with the ripple on VDDA from t = 0, starting at phase degrees."""
    # The ripple runs keep steps of at most 100 ns: at 200 ns the figure moved by 0.02 C at slow,
    # where 100 ns had moved it by at most 0.006 C against 20 ns.
    return {**frontend.run_length(800, 100),
            "vsupa vdda_src 0 {vdd}": f"vsupa vdda_src 0 dc {{vdd}} sin({{vdd}} 20m 100k 0 0 {phase})"}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/ripple"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    other = temp - 20 if temp > 60 else temp + 20
    phases = PHASES if "--phases" in sys.argv[1:] else PHASES[:1]

    # The ripple runs are whole-length: over four periods the figure went from 0.25-0.53 C to
    # 0.20-0.96 C, as the 100 kHz ripple beats with the PWM over fewer periods. Without ripple
    # D moves by about 0.001 pp from one period to the next, so the clean run and the other
    # temperature, which only sets dD/dT, are short.
    cases = [("clean", temp, SHORT, frontend.SHORT_PERIODS), ("other", other, SHORT, frontend.SHORT_PERIODS)]
    cases += [(f"ripple_{phase}", temp, ripple_run(phase), 8) for phase in phases]
    frontend.side_by_side(lambda case: frontend.whole_front_end(case[1], folder / case[0], replace=case[2]), cases)
    duty = {name: frontend.duty(folder / name, periods)["d_pct"] for name, _, _, periods in cases}
    slope = (duty["other"] - duty["clean"]) / (other - temp)
    print(f"d_clean_pct = {duty['clean']:.5f}")
    print(f"dd_dt_pp_per_c = {slope:.5f}")
    shifts = {}
    for phase in phases:
        shifts[phase] = abs(duty[f"ripple_{phase}"] - duty["clean"]) / abs(slope)
        print(f"d_ripple_{phase}_pct = {duty[f'ripple_{phase}']:.5f}")
        print(f"d_shift_{phase}_c = {shifts[phase]:.5f}")
    print(f"d_shift_c = {shifts[0]:.5f}")
    if len(phases) > 1:
        print(f"d_shift_worst_c = {max(shifts.values()):.5f}")
    return 0


if __name__ == "__main__":
    frontend.command(main, "ripple")
