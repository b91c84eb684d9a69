"""Model bench: the real-number model fitted from block runs, against the whole front end."""

import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import frontend
from .slope import units

TEMPERATURES = (0, 20, 100, 125)
UNFITTED = 60
TR = 300.15
K_OVER_Q = 8.617333e-5
MODEL = "model/lortherm_pwm_model.sv"
MODEL_SOURCES = (MODEL, "rtl/clock_gate.sv", "rtl/sar_cal.sv", "rtl/phase_seq.sv",
                 "rtl/lortherm_logic.sv", "benches/model_tb.sv")
PER_TEMPERATURE = ("C1", "CL1", "CL2", "IC1", "IC2", "V1_0", "V2_0", "DV1", "DV2", "TD1", "TD2", "STEP", "VOS")

# first estimate of the phases from the DC figures: typical load share and crossing delay
T1_ALLOWANCE = 1.065
T2_ALLOWANCE = 1.01
T1_AFTER = 1.3e-6
T2_AFTER = 2.8e-6
DELAY_ROOM = (4e-6, 6e-6)
BENCH_CODE = 32
FIGURES = {
    "model_sense": ("vbe1_v", "dvbe_v", "ic1", "ic2", "c1_kit", "c2_kit"),
    "model_ramps": ("slope1", "slope2", "start1_v", "start2_v", "rise1", "rise2", "ramp1_us", "ramp2_us"),
    "model_delays": ("phase1_us", "phase2_us"),
    "core_trim": ("trip0_mv", "trip63_mv"),
}


def design_ratio(path=frontend.ROOT / MODEL):
    """C2 in units of C1, as the model declares it from the design."""
    found = re.search(r"parameter\s+real\s+M\s*=\s*([0-9.]+)", Path(path).read_text())
    if not found:
        raise ValueError(f"{path} declares no parameter M")
    return float(found[1])


def capacitance_lines(netlist):
    """Control lines that set C1 and C2 as the kit's model gives them at this corner."""
    lines = []
    for name, (plus, minus) in (("c1_kit", ("VC1", "VSSA")), ("c2_kit", ("VC2", "VQ2"))):
        terms = " + ".join(f"@c.xsense.{unit}.c1[capacitance]" for unit in units(netlist, "sense", plus, minus))
        lines.append(f"let {name} = {terms}")
    return "\n".join(lines) + "\n"


def block(name, temp, folder, text=None, **params):
    """One block deck at one temperature with its .param values; its figures, every one checked."""
    text = text or frontend.body(frontend.ROOT / f"benches/{name}.sp")
    settings = "".join(f".param {key}={value:.9g}\n" for key, value in params.items())
    deck = f"* {name} at {temp:g} C\n{frontend.header()}{text}\n.temp {temp:g}\n{settings}"
    values = frontend.run(deck, folder, name)
    missing = [key for key in FIGURES[name] if key not in values]
    if missing:
        raise ValueError(f"{name} at {temp:g} C printed no {', '.join(missing)}")
    return values


def end_codes(path=frontend.ROOT / "benches/core_trim.sp"):
    """The core's trim bench at codes 0 and 63 alone, which set the step and the offset."""
    text = frontend.body(path)
    loop = "foreach c 0 31 32 63\n"
    tail = re.search(r"(?ms)^let lsb = .*?(?=^\.endc)", text)
    if text.count(loop) != 1 or not tail:
        raise ValueError(f"{path} no longer sweeps codes 0, 31, 32 and 63 in one loop")
    text = text.replace(loop, "foreach c 0 63\n")
    return text.replace(tail[0], "let trip0_mv = 1000 * trips[0]\nlet trip63_mv = 1000 * trips[1]\n"
                                 "print trip0_mv trip63_mv\n")


def blocks(temp, folder, netlist):
    """Sense block at DC, the ramps with the bench's phases, the comparator on bench ramps, the trim."""
    folder = Path(folder)
    text = frontend.body(frontend.ROOT / "benches/model_sense.sp")
    if text.count("* capacitances\n") != 1:
        raise ValueError("benches/model_sense.sp must have exactly one '* capacitances' line")
    sense = block("model_sense", temp, folder / "sense", text.replace("* capacitances\n", capacitance_lines(netlist)))

    # Each ramp's start depends on how far the ramp before it ran past VBE1, so the ramps run
    # twice: first with phases estimated from the DC figures, then with the phases that the
    # comparator's edges on bench ramps like them give.
    t1w = T1_ALLOWANCE * sense["c1_kit"] * sense["vbe1_v"] / sense["ic1"] + T1_AFTER
    t2w = T2_ALLOWANCE * sense["c2_kit"] * sense["dvbe_v"] / sense["ic2"] + T2_AFTER
    first = block("model_ramps", temp, folder / "ramps_estimated", t1w=t1w, t2w=t2w)
    check_crossings(temp, first, t1w, t2w)
    low1, low2 = overdrives(temp, sense, first)
    cross1, cross2 = -low1 / first["slope1"], -low2 / first["slope2"]
    delays = block("model_delays", temp, folder / "delays", t1w=cross1 + DELAY_ROOM[0], t2w=cross2 + DELAY_ROOM[1],
                   code=BENCH_CODE, slope1=first["slope1"], slope2=first["slope2"], low1=low1, low2=low2,
                   vbe1_start=sense["vbe1_v"])
    t1w, t2w = delays["phase1_us"] * 1e-6, delays["phase2_us"] * 1e-6
    ramps = block("model_ramps", temp, folder / "ramps", t1w=t1w, t2w=t2w)
    check_crossings(temp, ramps, t1w, t2w)

    # The core's own trim bench takes the trip where AOUT crosses half of VDDA. At the
    # comparator_gain row's bound that lies within 20 uV of the Schmitt's lower threshold.
    trim = block("core_trim", temp, folder / "trim", end_codes())
    return {
        "vbe1": sense["vbe1_v"], "dvbe": sense["dvbe_v"], "ic1": sense["ic1"], "ic2": sense["ic2"],
        "c1": sense["c1_kit"], "c2": sense["c2_kit"],
        "slope1": ramps["slope1"], "slope2": ramps["slope2"], "bench_slope1": first["slope1"],
        "bench_slope2": first["slope2"], "start1": ramps["start1_v"], "start2": ramps["start2_v"],
        "rise1": ramps["rise1"], "rise2": ramps["rise2"], "ramp1": ramps["ramp1_us"] * 1e-6,
        "ramp2": ramps["ramp2_us"] * 1e-6,
        "cross1": cross1, "cross2": cross2,
        "phase1": delays["phase1_us"] * 1e-6, "phase2": delays["phase2_us"] * 1e-6,
        "trip0": trim["trip0_mv"] * 1e-3, "trip63": trim["trip63_mv"] * 1e-3,
    }


def check_crossings(temp, ramps, t1w, t2w):
    for phase, width in ((1, t1w), (2, t2w)):
        if not 0 < ramps[f"ramp{phase}_us"] < width * 1e6:
            raise ValueError(f"{temp} C: the C{phase} ramp crosses VBE1 at {ramps[f'ramp{phase}_us']:g} us, "
                             f"outside its {width * 1e6:.2f} us phase")


def overdrives(temp, sense, ramps):
    """Each ramp's start below the VBE1 that it meets, at its phase edge."""
    load2 = sense["ic2"] / ramps["slope2"] - sense["c2_kit"]
    low1 = ramps["start1_v"] - sense["vbe1_v"] - ramps["rise1"]
    low2 = ramps["start2_v"] - sense["dvbe_v"] - ramps["rise2"] - q2_share(temp, sense["c2_kit"], load2)
    return low1, low2


def q2_share(temp, c2, load):
    """VBE2's drop in t2, when the load beside C2 takes its share of IC2 past Q2."""
    return K_OVER_Q * (temp + 273.15) * math.log(1 + load / c2)


def fit_vbe1(temps, vbe1):
    """VG0, VBE1_R and ETA of VBE1(T) = VG0 (1 - x) + VBE1_R x - ETA (kT/q) ln x, x = T/TR."""
    kelvin = np.asarray(temps, float) + 273.15
    x = kelvin / TR
    columns = np.column_stack([1 - x, x, -K_OVER_Q * kelvin * np.log(x)])
    solution, *_ = np.linalg.lstsq(columns, np.asarray(vbe1, float), rcond=None)
    return dict(zip(("VG0", "VBE1_R", "ETA"), solution))


def fit_ratio(temps, dvbe):
    """RATIO and RATIO_TC of dVBE(T) = (kT/q) (ln RATIO + RATIO_TC (T - TR))."""
    kelvin = np.asarray(temps, float) + 273.15
    columns = np.column_stack([np.ones_like(kelvin), kelvin - TR])
    (ln_ratio, drift), *_ = np.linalg.lstsq(columns, np.asarray(dvbe, float) / (K_OVER_Q * kelvin), rcond=None)
    return {"RATIO": math.exp(ln_ratio), "RATIO_TC": float(drift)}


def vbe1_of(params, temp):
    kelvin = temp + 273.15
    x = kelvin / params.get("TR", TR)
    return params["VG0"] * (1 - x) + params["VBE1_R"] * x - params["ETA"] * K_OVER_Q * kelvin * math.log(x)


def local(run):
    """Parameters that each block run gives at its own temperature.

    C2 in the model is the design's M units of C1, so CL2 is what the ramp carries beside
    the C2 that is drawn: its load, from the current into it and its slope.
    """
    step = (run["trip63"] - run["trip0"]) / 63
    vos = run["trip0"] + 31.5 * step
    vth = vos + (BENCH_CODE - 31.5) * step
    return dict(
        C1=run["c1"], CL1=run["ic1"] / run["slope1"] - run["c1"], CL2=run["ic2"] / run["slope2"] - run["c2"],
        IC1=run["ic1"], IC2=run["ic2"], V1_0=run["start1"], V2_0=run["start2"], DV1=run["rise1"], DV2=run["rise2"],
        STEP=step, VOS=vos,
        TD1=run["phase1"] - run["cross1"] - vth / run["bench_slope1"],
        TD2=run["phase2"] - run["cross2"] - vth / run["bench_slope2"])


def fit(temps, runs):
    """Model parameters at each fitted temperature: VBE1(T) and RATIO shared, the rest local."""
    shared = fit_vbe1(temps, [runs[t]["vbe1"] for t in temps])
    shared.update(fit_ratio(temps, [runs[t]["dvbe"] for t in temps]))
    return {temp: dict(shared, TEMP_C=temp, **local(runs[temp])) for temp in temps}


def at(params, temp):
    """Parameters at any temperature: shared ones as fitted, the rest interpolated."""
    temps = sorted(params)
    result = {key: value for key, value in params[temps[0]].items() if key not in PER_TEMPERATURE}
    for key in PER_TEMPERATURE:
        result[key] = float(np.interp(temp, temps, [params[t][key] for t in temps]))
    result["TEMP_C"] = temp
    return result


def simulate(params, folder):
    """The model in Icarus through reset, calibration and PWM; its figures as a dict."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    overrides = []
    for key, value in params.items():
        text = str(int(value)) if key == "HOLD_CODE" else f"{float(value):.12g}"
        overrides.append(f"-Pmodel_tb.{key}={text}")
    sources = [str(frontend.ROOT / path) for path in MODEL_SOURCES]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *overrides, *sources],
                           capture_output=True, text=True)
    if build.returncode:
        raise frontend.SimulationError(f"iverilog: {build.stderr.strip()[:300]}")
    try:
        done = subprocess.run(["vvp", "-n", str(folder / "model.vvp")], capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise frontend.SimulationError(f"the model ran past 5 minutes in {folder}") from None
    (folder / "model.log").write_text(done.stdout + done.stderr)
    values = {key.lower(): float(number) for key, number in frontend.VALUE.findall(done.stdout)}
    if done.returncode or "d_pct" not in values:
        raise frontend.SimulationError(f"the model printed no D; see {folder / 'model.log'}")
    return values


# Two periods after done serve here: D moves by about 0.001 pp from one period to the next,
# against the rows' 0.05 pp. The bench clock runs at 2 MHz, so calibration ends by 171 us and
# 300 us hold two periods of up to 60 us. The PWM runs on CMP alone, so the clock sets only
# how long the search takes and, at the margin, which code it locks, and the model is held at
# whatever code the transistors locked.
# The replacements apply in order: the PWM current window, ended at 300 us, then starts at 200 us.
WHOLE_RUN = {**frontend.run_length(300), "from=400u to=300u": "from=200u to=300u",
             "bench_clock freq=1e6": "bench_clock freq=2e6"}
WHOLE_PERIODS = 2


def whole(temp, folder):
    """D and the locked code of the whole front end."""
    values = frontend.whole_front_end(temp, folder, replace=WHOLE_RUN)
    duty = frontend.duty(folder, WHOLE_PERIODS)
    return {"d_pct": duty["d_pct"], "code": int(round(values["trim_code"]))}


def compare(params, transistors, folder, name):
    """The model at the transistors' locked code and with its own search; printed lines."""
    held = simulate(dict(params, HOLD_CODE=transistors["code"]), folder / "model")
    searched = simulate(dict(params, HOLD_CODE=-1), folder / "model_search")
    error = held["d_pct"] - transistors["d_pct"]
    print(f"d_model_{name}_pct = {held['d_pct']:.5f}")
    print(f"d_transistors_{name}_pct = {transistors['d_pct']:.5f}")
    print(f"d_error_{name}_pp = {error:.5f}")
    print(f"code_transistors_{name} = {transistors['code']}")
    print(f"code_model_{name} = {searched['trim_code']:g}")
    return error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    netlist = os.environ.get("SIGNOFF_NETLIST", "")

    # whole front end and the block runs side by side; nothing passes from one to the other
    # but the locked code that the model holds
    cases = [("whole", t) for t in (*TEMPERATURES, UNFITTED)] + [("blocks", t) for t in TEMPERATURES]

    def work(case):
        kind, temp = case
        if kind == "whole":
            return whole(temp, folder / f"t{temp}")
        return blocks(temp, folder / f"t{temp}", netlist)

    found = dict(zip(cases, frontend.side_by_side(work, cases, jobs=4)))
    transistors = {t: found[("whole", t)] for t in (*TEMPERATURES, UNFITTED)}
    runs = {t: found[("blocks", t)] for t in TEMPERATURES}

    params = fit(TEMPERATURES, runs)
    unfitted = at(params, UNFITTED)
    (folder / "params.json").write_text(json.dumps({"runs": runs, "transistors": transistors, "params": params,
                                                    "unfitted": unfitted}, indent=1, default=float))

    worst = 0.0
    for temp in TEMPERATURES:
        worst = max(worst, abs(compare(params[temp], transistors[temp], folder / f"t{temp}", f"{temp}c")))
        print(f"td1_{temp}c_ns = {params[temp]['TD1'] * 1e9:.2f}")
        print(f"td2_{temp}c_ns = {params[temp]['TD2'] * 1e9:.2f}")
    error = compare(unfitted, transistors[UNFITTED], folder / f"t{UNFITTED}", f"{UNFITTED}c")
    ratio = design_ratio()
    at20 = params[20]
    print(f"m_design = {ratio:g}")
    print(f"m_eff = {(ratio * at20['C1'] + at20['CL2']) / (at20['C1'] + at20['CL1']):.4f}")
    print(f"d_error_pp = {worst:.5f}")
    print(f"d_unfitted_pp = {abs(error):.5f}")
    return 0


if __name__ == "__main__":
    frontend.command(main, "model")
