"""Model bench: block runs at four temperatures, the real-number model fitted to them, and its D against the whole front end."""

import json
import math
import os
import subprocess
from pathlib import Path

import numpy as np

from . import frontend
from .noise import capacitance

TEMPERATURES = (0, 20, 100, 125)
IB = 100e-9
TR = 300.15
K_OVER_Q = 8.617333e-5
MODEL_SOURCES = ("model/lortherm_pwm_model.sv", "rtl/clock_gate.sv", "rtl/sar_cal.sv", "rtl/phase_seq.sv",
                 "rtl/lortherm_logic.sv", "benches/model_tb.sv")

LONGER = 0.3e-6


def block(name, temp, folder, **params):
    """One block deck at one temperature, with its .param values set."""
    # No .param line without values: ngspice reads an empty one as a broken .func now and then.
    settings = "".join(f".param {key}={value:.9g}\n" for key, value in params.items())
    deck = (f"* {name} at {temp:g} C\n{frontend.header()}{frontend.body(frontend.ROOT / f'benches/{name}.sp')}\n"
            f".temp {temp:g}\n{settings}")
    return frontend.run(deck, folder, name)


def whole(temp, folder):
    """D, phase lengths and the locked code of the whole front end."""
    values = frontend.whole_front_end(temp, folder, replace=frontend.SHORT_RUN)
    duty = frontend.duty(folder, frontend.SHORT_PERIODS)
    return {"d_pct": duty["d_pct"], "t1": duty["t1_us"] * 1e-6, "t2": duty["t2_us"] * 1e-6,
            "code": int(round(values["trim_code"]))}


def blocks(temp, folder, transistors):
    """Ramps of the sense block, then the comparator's delays on ramps of those slopes."""
    phases = {"t1w": transistors["t1"], "t2w": transistors["t2"], "code": transistors["code"]}
    ramps = block("model_ramps", temp, folder / "ramps", **phases)

    # The comparator's phases run 0.3 us longer, so that its edge always falls inside them.
    # The ramps' own run keeps the exact phases: a longer t1 charges C1 past VBE1 and moves D.
    longer = dict(phases, t1w=phases["t1w"] + LONGER, t2w=phases["t2w"] + LONGER)
    delays = block("model_delays", temp, folder / "delays", **longer, vbe1_start=ramps["vbe1_v"],
                   ramp1=ramps["ramp1_us"] * 1e-6, ramp2=ramps["ramp2_us"] * 1e-6,
                   slope1=ramps["slope1"], slope2=ramps["slope2"])
    # The core's own trim bench takes the trip where AOUT crosses half of VDDA. At the
    # comparator_gain row's bound that lies within 20 uV of the Schmitt's lower threshold.
    trim = block("core_trim", temp, folder / "trim")
    for phase in (1, 2):
        if not ramps[f"ramp{phase}_us"] < delays[f"phase{phase}_us"] < (transistors[f"t{phase}"] + LONGER) * 1e6:
            raise ValueError(f"{temp} C: the comparator's edge in t{phase} ({delays[f'phase{phase}_us']:g} us) "
                             f"is not after the ramp's crossing ({ramps[f'ramp{phase}_us']:g} us) within the phase")
    return {
        "vbe1": ramps["vbe1_v"], "dvbe": ramps["dvbe_v"],
        "slope1": ramps["slope1"], "slope2": ramps["slope2"],
        "ramp1": ramps["ramp1_us"] * 1e-6, "ramp2": ramps["ramp2_us"] * 1e-6,
        "phase1": delays["phase1_us"] * 1e-6, "phase2": delays["phase2_us"] * 1e-6,
        "trip0": trim["trip0_mv"] * 1e-3, "trip63": trim["trip63_mv"] * 1e-3,
    }


def fit_vbe1(temps, vbe1):
    """VG0, VBE1_R and ETA of VBE1(T) = VG0 (1 - x) + VBE1_R x - ETA (kT/q) ln x, x = T/TR."""
    kelvin = np.asarray(temps, float) + 273.15
    x = kelvin / TR
    columns = np.column_stack([1 - x, x, -K_OVER_Q * kelvin * np.log(x)])
    solution, *_ = np.linalg.lstsq(columns, np.asarray(vbe1, float), rcond=None)
    return dict(zip(("VG0", "VBE1_R", "ETA"), solution))


def vbe1_of(params, temp):
    kelvin = temp + 273.15
    x = kelvin / TR
    return params["VG0"] * (1 - x) + params["VBE1_R"] * x - params["ETA"] * K_OVER_Q * kelvin * math.log(x)


def fit(temps, runs, c1, m):
    """Model parameters at each temperature, from the block runs and the locked codes."""
    shared = fit_vbe1(temps, [runs[t]["vbe1"] for t in temps])
    ln_ratio = [runs[t]["dvbe"] / (K_OVER_Q * (t + 273.15)) for t in temps]
    shared["RATIO"] = math.exp(float(np.mean(ln_ratio)))
    shared["C1"] = c1
    shared["M"] = m
    params = {}
    for temp in temps:
        run = runs[temp]
        step = (run["trip63"] - run["trip0"]) / 63
        vos = run["trip0"] + 31.5 * step
        vth = vos + (run["code"] - 31.5) * step
        dvbe = K_OVER_Q * (temp + 273.15) * math.log(shared["RATIO"])
        params[temp] = dict(
            shared, TEMP_C=temp, STEP=step, VOS=vos, HOLD_CODE=run["code"],
            K1=run["slope1"] * c1 / IB, K2=run["slope2"] * m * c1 / IB,
            V1_0=vbe1_of(shared, temp) - run["slope1"] * run["ramp1"],
            V2_0=dvbe - run["slope2"] * run["ramp2"],
            TD1=run["phase1"] - run["ramp1"] - vth / run["slope1"],
            TD2=run["phase2"] - run["ramp2"] - vth / run["slope2"])
    return params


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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    c1 = capacitance(netlist, "sense", "VC1", "VSSA")
    m = capacitance(netlist, "sense", "VC2", "VQ2") / c1

    # whole front end, then the blocks with its phase lengths and codes
    transistors = dict(zip(TEMPERATURES, frontend.side_by_side(lambda t: whole(t, folder / f"t{t}"), TEMPERATURES)))
    found = frontend.side_by_side(lambda t: blocks(t, folder / f"t{t}", transistors[t]), TEMPERATURES)
    runs = {t: dict(values, code=transistors[t]["code"]) for t, values in zip(TEMPERATURES, found)}

    params = fit(TEMPERATURES, runs, c1, m)
    (folder / "params.json").write_text(json.dumps({"runs": runs, "transistors": transistors,
                                                    "params": params}, indent=1, default=float))

    worst = 0.0
    for temp in TEMPERATURES:
        held = simulate(params[temp], folder / f"t{temp}" / "model")
        searched = simulate(dict(params[temp], HOLD_CODE=-1), folder / f"t{temp}" / "model_search")
        error = held["d_pct"] - transistors[temp]["d_pct"]
        worst = max(worst, abs(error))
        print(f"d_model_{temp}c_pct = {held['d_pct']:.5f}")
        print(f"d_transistors_{temp}c_pct = {transistors[temp]['d_pct']:.5f}")
        print(f"d_error_{temp}c_pp = {error:.5f}")
        print(f"code_transistors_{temp}c = {transistors[temp]['code']}")
        print(f"code_model_{temp}c = {searched['trim_code']:g}")
        print(f"td1_{temp}c_ns = {params[temp]['TD1'] * 1e9:.2f}")
        print(f"td2_{temp}c_ns = {params[temp]['TD2'] * 1e9:.2f}")
    print(f"m_eff = {m * params[20]['K1'] / params[20]['K2']:.4f}")
    print(f"d_error_pp = {worst:.5f}")
    return 0


if __name__ == "__main__":
    frontend.command(main, "model")
