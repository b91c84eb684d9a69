"""make typ, make noise and make pex: the figures of a few benches, with the run that made them."""

import re
import subprocess
import sys


NETLISTS = "drawn core extracted, other blocks schematic"


def bench(config, name, corner="tt"):
    """The figures that 'signoff sim' prints for one bench at one corner, without mismatch."""
    done = subprocess.run(["signoff", "sim", config, name, "--corner", corner, "--samples", "0"],
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    line = re.search(rf"(?m)^{name} {corner}\b[^:\n]*: (.*)$", text)
    if not line:
        raise RuntimeError(f"signoff sim printed no line for bench {name}:\n{text}")
    figures = {}
    for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line[1]):
        figures[key] = float(value)
    return figures, line[1]


def main(config):
    where = f"{NETLISTS}, tt, 1.2 V, 27 C"
    typ, _ = bench(config, "typ")
    if "d_pct" not in typ or "trim_code" not in typ:
        raise RuntimeError("the typ bench gave no D or trim code")
    print(f"D            = {typ['d_pct']:.3f} %   (typ bench, mean of the periods after done, {where})")
    print(f"trim code    = {typ['trim_code']:.0f}   (typ bench, locked at cycle {typ['cal_cycles']:.0f}, {where})")
    print(f"VDDA current = {max(typ['idda_cal_ua'], typ['idda_pwm_ua']):.3f} uA   "
          f"(typ bench, analog only, larger of calibration and PWM, {where})")
    supply, raw = bench(config, "supply")
    if "idd_ua" in supply:
        print(f"supply       = {supply['idd_ua']:.3f} uA   (supply bench, analog part in calibration plus the "
              f"logic as standard cells on transistors, {where})")
    else:
        print(f"supply with the logic on transistors: not measured, the supply bench failed ({raw[:160]}); see signoff/pending")
    return 0


def noise(config):
    """make noise: the per-period temperature noise and its terms, labelled as the estimate it is."""
    figures, raw = bench(config, "noise", "slow")
    if "temp_noise_c" not in figures:
        raise RuntimeError(f"the noise bench gave no temp_noise_c ({raw[:300]})")
    print(f"temperature noise = {figures['temp_noise_c']:.4f} C rms per period, an estimate from .noise "
          f"plus sampled kT/C (noise bench, slow corner at 125 C, {NETLISTS})")
    print(f"total at the C2 crossing = {figures['v_total_uv']:.1f} uV rms, terms referred to that crossing:")
    for key, value in figures.items():
        if key.endswith("_uv") and key.startswith(("c2_", "c1_", "slow_")):
            print(f"  {key[:-3]:<20} {value:8.2f} uV")
    return 0


def pex(config):
    """make pex, after the core's own sign-off: calibration and noise again on the extraction."""
    offset, raw = bench(config, "offset")
    if "residual_mv" not in offset:
        raise RuntimeError(f"the offset bench gave no residual ({raw[:300]})")
    print(f"residual offset = {offset['residual_mv']:.4f} mV at code {offset['trim_code']:.0f}, untrimmed "
          f"{offset['untrimmed_mv']:.4f} mV (offset bench, tt, no mismatch, {NETLISTS})")
    return noise(config)


MODES = {"--noise": noise, "--pex": pex}

if __name__ == "__main__":
    modes = [word for word in sys.argv[1:] if word in MODES]
    arguments = [word for word in sys.argv[1:] if word not in MODES]
    config = arguments[0] if arguments else "signoff/lortherm-pwm.toml"
    target = modes[0][2:] if modes else "typ"
    try:
        sys.exit(MODES[modes[0]](config) if modes else main(config))
    except RuntimeError as error:
        print(f"make {target}: {error}", file=sys.stderr)
        sys.exit(1)
