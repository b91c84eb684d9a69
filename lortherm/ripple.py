"""Ripple bench: shift of D under 20 mV peak at 100 kHz on VDDA, in C."""

import os
import sys
from pathlib import Path

from . import frontend, pwm

SUPPLY = "vsupa vdda_src 0 {vdd}"
RIPPLE = "vsupa vdda_src 0 dc {vdd} sin({vdd} 20m 100k)"


def duty(temp, ripple, folder):
    text = frontend.body(frontend.ROOT / "benches/typ.sp")
    if SUPPLY not in text:
        raise ValueError(f"benches/typ.sp no longer has the line '{SUPPLY}'")
    if ripple:
        text = text.replace(SUPPLY, RIPPLE)
    name = f"t{temp:g}" + "_ripple" * ripple
    deck = f"* ripple: whole front end at {temp:g} C\n{frontend.header()}{text}\n.temp {temp:g}\n"
    frontend.run(deck, Path(folder) / name, "typ")
    data = pwm.read_wrdata(Path(folder) / name / "pwm.dat", ["pwm", "done"])
    return pwm.measure(data["time"], data["pwm"], data["done"], 8)["d_pct"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", "build/ripple")
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    other = temp - 20 if temp > 60 else temp + 20
    clean = duty(temp, False, folder)
    shaken = duty(temp, True, folder)
    slope = (duty(other, False, folder) - clean) / (other - temp)
    print(f"d_clean_pct = {clean:.5f}")
    print(f"d_ripple_pct = {shaken:.5f}")
    print(f"dd_dt_pp_per_c = {slope:.5f}")
    print(f"d_shift_c = {abs(shaken - clean) / abs(slope):.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (frontend.SimulationError, ValueError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        sys.exit(1)
