"""Noise bench: per-period temperature noise, an estimate from .noise plus sampled kT/C.

ngspice has no periodic noise analysis, so the comparator's noise comes from .noise at its
trip point and the sampled terms (kT/C, charge noise of IB3) are added by hand.
"""

import math
import os
import re
from pathlib import Path

import numpy as np

from . import frontend, noise, pwm

CHARGE = 1.602176634e-19
MIM_F_PER_UM2 = 1.5e-15
F_LOW = 10.0
PROBES = ["vc1", "vc2", "vbe1", "vq2", "cmp", "pwm", "done"]
NODES = {"vc1": "xdut.xcore.vc1", "vc2": "xdut.xcore.vc2", "vbe1": "xdut.xcore.vbe1",
         "vq2": "xdut.xcore.xsense.vq2", "cmp": "xdut.cmp", "pwm": "pwm", "done": "done"}


def whole_run(temp, folder):
    """A whole-front-end run with the ramps saved; returns the waveforms and the printed values."""
    vectors = " ".join(f"v({NODES[name]})" for name in PROBES)
    where = Path(folder) / f"t{temp:g}"
    values = frontend.whole_front_end(temp, where, f".save {vectors}\n.control\nwrdata ramps.dat {vectors}\n.endc\n")
    return pwm.read_wrdata(where / "ramps.dat", PROBES), values


def crossing_delays(data):
    """Mean delay from each ramp crossing VBE1 to the comparator's rising edge, C1 and C2 ramps."""
    time, half = data["time"], (data["cmp"].max() + data["cmp"].min()) / 2
    start = pwm.first_crossing(time, data["done"])
    rising, _ = pwm.edges(time, data["cmp"], half)
    delays = {"vc1": [], "vc2": []}
    for edge in rising[rising > start + 5e-6]:
        before = time < edge
        phase = "vc2" if np.interp(edge - 1e-6, time, data["pwm"]) > (data["pwm"].max() / 2) else "vc1"
        difference = (data[phase] - data["vbe1"])[before]
        below = np.nonzero(difference < 0)[0]
        if below.size == 0 or below[-1] + 1 >= difference.size:
            continue
        k = below[-1]
        t0, t1 = time[before][k], time[before][k + 1]
        d0, d1 = difference[k], difference[k + 1]
        delays[phase].append(edge - (t0 - d0 * (t1 - t0) / (d1 - d0)))
    if len(delays["vc1"]) < 4 or len(delays["vc2"]) < 4:
        raise ValueError(f"too few ramp crossings: {len(delays['vc1'])} on C1, {len(delays['vc2'])} on C2")
    return np.mean(delays["vc1"]), np.mean(delays["vc2"])


def capacitance(netlist, cell, plus, minus):
    """Sum of the cell's cap_cmim between two nets, from their drawn w and l."""
    text = Path(netlist).read_text()
    body = re.search(rf"(?ims)^\.subckt {cell}\b(.*?)^\.ends", text)
    if not body:
        raise ValueError(f"no .subckt {cell} in {netlist}")
    total = 0.0
    for nodes, w, l in re.findall(r"(?im)^x\S+\s+(\S+\s+\S+)\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", body[1]):
        if {name.lower() for name in nodes.split()} == {plus.lower(), minus.lower()}:
            total += float(w) * float(l) * MIM_F_PER_UM2
    if total == 0:
        raise ValueError(f"no cap_cmim between {plus} and {minus} in {cell}")
    return total


TRIP_DECK = """* noise: trip point and .noise at the locked code
{header}
.param vddd={vddd} code={code}
{fixture}
.control
dc vdiff -1m 1m 1u
let half = v(vdda)[0] / 2
meas dc trip when v(aout)=$&half
let gain = abs(deriv(v(aout)))
meas dc gain_peak max gain
let at_trip = gain
meas dc gain_trip find at_trip at=$&trip
print trip gain_peak gain_trip
alter vdiff dc = $&trip
noise v(aout) vdiff dec 20 {f_low} 10meg
setplot noise1
wrdata inoise.dat inoise_spectrum
.endc
"""


def amplifier_spectrum(code, folder):
    fixture = (frontend.ROOT / "benches/trim.sp").read_text().split("\n")
    keep = [line for line in fixture[1:] if not line.startswith(".param vddd")]
    text = "\n".join(keep)
    text = text[:text.index(".control")]
    deck = TRIP_DECK.format(header=frontend.header(), vddd=os.environ.get("SIGNOFF_VDDD", "1.2"),
                            code=int(code), fixture=text, f_low=F_LOW)
    where = Path(folder) / "trip"
    values = frontend.run(deck, where, "trip")
    if not values["gain_trip"] >= 0.5 * values["gain_peak"]:
        raise ValueError(f"gain at the trip point {values['gain_trip']:.4g} is under half its peak "
                         f"{values['gain_peak']:.4g}, so the operating point is off the linear window")
    spectrum = np.loadtxt(where / "inoise.dat")
    return spectrum[:, 0], spectrum[:, 1] ** 2, values


def main():
    folder = os.environ.get("SIGNOFF_DIR", "build/noise")
    temp = float(os.environ.get("SIGNOFF_TEMP", "125"))
    netlist = os.environ["SIGNOFF_NETLIST"]

    hot, hot_values = whole_run(temp, folder)
    cool, _ = whole_run(temp - 25, folder)
    hot_pwm = pwm.measure(hot["time"], hot["pwm"], hot["done"], 8)
    cool_pwm = pwm.measure(cool["time"], cool["pwm"], cool["done"], 8)
    d = hot_pwm["d_pct"] / 100
    dd_dt = (hot_pwm["d_pct"] - cool_pwm["d_pct"]) / 100 / 25
    period = hot_pwm["period_us"] * 1e-6
    t1, t2 = hot_pwm["t1_us"] * 1e-6, hot_pwm["t2_us"] * 1e-6
    end = hot["time"] > hot["time"][-1] - 20e-6
    vbe1 = float(np.mean(hot["vbe1"][end]))
    dvbe = vbe1 - float(np.mean(hot["vq2"][end]))
    td1, td2 = crossing_delays(hot)

    c1 = capacitance(netlist, "sense", "VC1", "VSSA")
    c2 = capacitance(netlist, "sense", "VC2", "VQ2")
    c_vbe1 = capacitance(netlist, "sense", "VBE1", "VSSA")
    c_vq2 = capacitance(netlist, "sense", "VQ2", "VSSA")
    ib3 = c1 * vbe1 / (t1 - td1)

    f, psd, trip = amplifier_spectrum(hot_values["trim_code"], folder)
    amplifier = noise.band_rms(f, psd, 1 / period, 1 / (2 * td2))
    slow = noise.band_rms(f, psd, F_LOW, 1 / period)

    # weak-inversion mirror: shot noise of the output device and of the reference
    s_ib3 = 4 * CHARGE * ib3
    node = lambda c: math.sqrt(noise.BOLTZMANN * (temp + 273.15) / (2 * c))
    result = noise.per_period({
        "d": d, "dvbe": dvbe, "vbe1": vbe1, "dd_dt": dd_dt,
        "c2": {"amplifier": amplifier, "ktc2": noise.ktc_v(c2, temp), "ib3_charge": noise.charge_noise_v(s_ib3, t2, c2),
               "vbe1_node": node(c_vbe1), "q2_node": node(c_vq2)},
        "c1": {"amplifier": amplifier, "ktc1": noise.ktc_v(c1, temp), "ib3_charge": noise.charge_noise_v(s_ib3, t1, c1),
               "vbe1_node": node(c_vbe1)},
        "slow": {"amplifier": slow},
    })
    print(f"td1_us = {td1 * 1e6:.4f}")
    print(f"td2_us = {td2 * 1e6:.4f}")
    print(f"trip_code = {hot_values['trim_code']:g}")
    print(f"gain_trip = {trip['gain_trip']:.5g}")
    print(f"dd_dt_pp_per_c = {dd_dt * 100:.5f}")
    for group, terms in result.referred.items():
        for name, value in terms.items():
            print(f"{group}_{name}_uv = {value * 1e6:.3f}")
    print(f"v_total_uv = {result.v_total * 1e6:.3f}")
    print(f"temp_noise_c = {result.temp_noise_c:.5f}")
    return 0


if __name__ == "__main__":
    frontend.command(main, "noise")
