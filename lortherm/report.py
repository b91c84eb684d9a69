"""make typ: D, the locked trim code and the supply current at typical, each with its run."""

import re
import subprocess
import sys


def bench(config, name):
    """The figures that 'signoff sim' prints for one bench at the typical corner."""
    done = subprocess.run(["signoff", "sim", config, name, "--corner", "tt"], capture_output=True, text=True)
    text = done.stdout + done.stderr
    line = re.search(rf"(?m)^{name} tt: (.*)$", text)
    if not line:
        raise RuntimeError(f"signoff sim printed no line for bench {name}:\n{text}")
    figures = {}
    for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line[1]):
        figures[key] = float(value)
    return figures, line[1]


def main(config):
    where = "schematic netlists, tt, 1.2 V, 27 C"
    typ, _ = bench(config, "typ")
    if "d_pct" not in typ or "trim_code" not in typ:
        raise RuntimeError("the typ bench gave no D or trim code")
    print(f"D            = {typ['d_pct']:.3f} %   (typ bench, mean of 8 periods, {where})")
    print(f"trim code    = {typ['trim_code']:.0f}   (typ bench, locked at cycle {typ['cal_cycles']:.0f}, {where})")
    print(f"VDDA current = {max(typ['idda_cal_ua'], typ['idda_pwm_ua']):.3f} uA   "
          f"(typ bench, analog only, larger of calibration and PWM, {where})")
    supply, raw = bench(config, "supply")
    if "idd_ua" in supply:
        print(f"supply       = {supply['idd_ua']:.3f} uA   (supply bench, logic as standard cells on transistors, {where})")
    else:
        print(f"supply with the logic on transistors: not measured, the supply bench failed ({raw[:160]}); see signoff/pending")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "signoff/lortherm-pwm.toml"))
    except RuntimeError as error:
        print(f"make typ: {error}", file=sys.stderr)
        sys.exit(1)
