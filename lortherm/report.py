"""make typ and make noise: the figures of one bench each, with the run that made them."""

import re
import subprocess
import sys


def bench(config, name, corner="tt"):
    """The figures that 'signoff sim' prints for one bench at one corner."""
    done = subprocess.run(["signoff", "sim", config, name, "--corner", corner], capture_output=True, text=True)
    text = done.stdout + done.stderr
    line = re.search(rf"(?m)^{name} {corner}\b[^:\n]*: (.*)$", text)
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


def noise(config):
    """make noise: the per-period temperature noise and its terms, labelled as the estimate it is."""
    figures, raw = bench(config, "noise", "slow")
    if "temp_noise_c" not in figures:
        raise RuntimeError(f"the noise bench gave no temp_noise_c ({raw[:300]})")
    print(f"temperature noise = {figures['temp_noise_c']:.4f} C rms per period, an estimate from .noise "
          f"plus sampled kT/C (noise bench, slow corner at 125 C, schematic netlists)")
    print(f"total at the C2 crossing = {figures['v_total_uv']:.1f} uV rms, terms referred to that crossing:")
    for key, value in figures.items():
        if key.endswith("_uv") and key.startswith(("c2_", "c1_", "slow_")):
            print(f"  {key[:-3]:<20} {value:8.2f} uV")
    return 0


if __name__ == "__main__":
    arguments = [word for word in sys.argv[1:] if word != "--noise"]
    config = arguments[0] if arguments else "signoff/lortherm-pwm.toml"
    try:
        sys.exit(noise(config) if "--noise" in sys.argv[1:] else main(config))
    except RuntimeError as error:
        print(f"make {'noise' if '--noise' in sys.argv[1:] else 'typ'}: {error}", file=sys.stderr)
        sys.exit(1)
