"""Noise bench: per-period temperature noise, an estimate from .noise plus sampled kT/C.

ngspice has no periodic noise analysis. The comparator's noise comes from .noise at the point
where CMP rises, the bias and sense devices' noise from .noise at the operating point of each
phase, and the sampled kT/C terms are added by hand.
"""

import math
import os
import re
from pathlib import Path

import numpy as np

from lortherm import noise, pwm

from . import frontend

MIM_F_PER_UM2 = 1.5e-15
F_LOW = 10.0
F_HIGH = 10e6
CMP_MIN_WIDTH = 50e-9
PROBES = ["vc1", "vc2", "vbe1", "vq2", "cmp", "pwm", "done", "vdda", "vddd"]
NODES = {"vc1": "xdut.xcore.vc1", "vc2": "xdut.xcore.vc2", "vbe1": "xdut.xcore.vbe1",
         "vq2": "xdut.xcore.xsense.vq2", "cmp": "xdut.cmp", "pwm": "pwm", "done": "done",
         "vdda": "vdda", "vddd": "vddd"}


def whole_run(temp, folder, replace=None):
    """A whole-front-end run with the ramps saved; returns the waveforms and the printed values."""
    vectors = " ".join(f"v({NODES[name]})" for name in PROBES)
    where = Path(folder) / f"t{temp:g}"
    values = frontend.whole_front_end(temp, where, f".save {vectors}\n.control\nwrdata ramps.dat {vectors}\n.endc\n",
                                      replace)
    return pwm.read_wrdata(where / "ramps.dat", PROBES), values


def crossing_delays(data):
    """Mean delay from each ramp crossing VBE1 to the comparator's rising edge, C1 and C2 ramps."""
    time = data["time"]
    start = pwm.first_crossing(time, data["done"], data["vddd"]) + 5e-6
    rising, falling = pwm.edges(time, data["cmp"], data["vdda"])
    pwm.check_widths(rising, falling, start, CMP_MIN_WIDTH)
    delays = {"vc1": [], "vc2": []}
    for edge in rising[rising > start]:
        before = time < edge
        high = np.interp(edge - 1e-6, time, data["pwm"]) > 0.5 * np.interp(edge - 1e-6, time, data["vddd"])
        phase = "vc2" if high else "vc1"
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


def sar_timing():
    """Trial length, its decision window and the votes of the last bits, in seconds of the
    1 MHz bench clock, as rtl/sar_cal.sv sets them. The bit is read two clocks before the
    trial ends (cmp's synchroniser), and the window starts when the pre-set ends."""
    text = (frontend.ROOT / "rtl/sar_cal.sv").read_text()
    found = dict(re.findall(r"parameter int (TRIAL_CYCLES|PRE_CYCLES|VOTED_BITS)\s*=\s*(\d+)", text))
    if len(found) != 3:
        raise ValueError("rtl/sar_cal.sv has lost TRIAL_CYCLES, PRE_CYCLES or VOTED_BITS")
    trial, pre = int(found["TRIAL_CYCLES"]), int(found["PRE_CYCLES"])
    return trial * 1e-6, (trial - pre - 2) * 1e-6, 3 if int(found["VOTED_BITS"]) > 0 else 1


def vddd():
    try:
        return os.environ["SIGNOFF_VDDD"]
    except KeyError:
        raise frontend.SimulationError("SIGNOFF_VDDD is not set: run this bench through signoff") from None


# comparator

SWEEP_DECK = """* noise: comparator input swept upward at the locked code
{header}
.param vddd={vddd} code={code}
{fixture}
.control
dc vdiff {start} {stop} {step}
wrdata sweep.dat v(aout) v(cmp) v(vdda)
.endc
"""

NOISE_DECK = """* noise: comparator just before CMP rises, at the locked code
{header}
.param vddd={vddd} code={code}
{fixture}
.control
alter vdiff dc = {vin}
op
let aout_noise = v(aout)
let cmp_noise = v(cmp)
print aout_noise cmp_noise
noise v(aout) vdiff dec 20 {f_low} {f_high}
setplot noise1
wrdata inoise.dat inoise_spectrum
.endc
"""


def trim_fixture(nodeset=None):
    """The trim bench less its title, code parameter and control block: the comparator in its PWM state.
    A nodeset given as {node: volts} replaces the bench's own."""
    lines = (frontend.ROOT / "benches/trim.sp").read_text().split("\n")
    lines = [line for line in lines[1:] if not line.startswith(".param code")]
    if ".control" not in lines:
        raise ValueError("benches/trim.sp has no .control block")
    lines = lines[:lines.index(".control")]
    if nodeset:
        lines = [line for line in lines if not line.lower().startswith(".nodeset")]
        lines.append(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in nodeset.items()))
    return "\n".join(lines) + "\n"


def sweep(code, folder, start, stop, points):
    """AOUT, CMP and VDDA over an upward .dc sweep of the input; a sweep that stops short fails."""
    step = (stop - start) / points
    deck = SWEEP_DECK.format(header=frontend.header(), vddd=vddd(), code=int(code), fixture=trim_fixture(),
                             start=f"{start:.9g}", stop=f"{stop:.9g}", step=f"{step:.6g}")
    frontend.run(deck, folder, "sweep")
    table = np.loadtxt(Path(folder) / "sweep.dat", ndmin=2)
    if table.shape[1] != 6 or table.shape[0] < points or abs(table[-1, 0] - stop) > step:
        raise ValueError(f"{folder}/sweep.dat: the sweep from {start:.4g} to {stop:.4g} V stopped at "
                         f"{table[-1, 0]:.4g} V after {table.shape[0]} points")
    return table[:, 0], table[:, 1], table[:, 3], table[:, 5]


def cmp_trip(vin, cmp, vdda):
    """Input at which CMP first rises through half the supply, CMP starting low."""
    half = 0.5 * vdda
    if cmp[0] >= half[0]:
        raise ValueError("CMP starts high, so the sweep does not start from the state before the edge")
    above = np.flatnonzero(cmp >= half)
    if above.size == 0:
        raise ValueError(f"CMP never rises in the sweep from {vin[0]:.4g} to {vin[-1]:.4g} V")
    k = above[0]
    d0, d1 = cmp[k - 1] - half[k - 1], cmp[k] - half[k]
    return vin[k - 1] - d0 * (vin[k] - vin[k - 1]) / (d1 - d0), k


def linear_window(vin, aout, k):
    """Inputs around the trip over which AOUT covers the middle 80 % of its move from the
    sweep's start to its end, two points wider on each side, in whichever direction it moves."""
    progress = (aout - aout[0]) / (aout[-1] - aout[0])
    before = np.flatnonzero(progress[:k] <= 0.1)
    after = np.flatnonzero(progress[k:] >= 0.9)
    first = max((before[-1] if before.size else 0) - 2, 0)
    last = min((k + after[0] if after.size else vin.size - 1) + 2, vin.size - 1)
    return vin[first], vin[last]


def gain(vin, aout):
    return np.abs(np.gradient(aout, vin))


def amplifier_spectrum(code, folder):
    """Input-referred noise of the comparator just before CMP rises, at the locked code.

    A coarse sweep through the Schmitt's snap finds the trip and the amplifier's linear window.
    A fine sweep then runs from the window's start to the last coarse point before the snap,
    so that its resolution follows whatever gain the amplifier has. A fine sweep through the
    snap itself stopped ngspice in one run.
    """
    vin, aout, cmp, vdda = sweep(code, Path(folder) / "coarse", -4e-3, 4e-3, 4000)
    trip, k = cmp_trip(vin, cmp, vdda)
    if not abs(aout[-1] - aout[0]) > 0.5 * vdda[0]:
        raise ValueError(f"AOUT moves by {abs(aout[-1] - aout[0]):.3g} V over the sweep, less than half the supply")
    start, stop = linear_window(vin, aout, k)
    stop = vin[k - 1]
    coarse_peak = float(gain(vin, aout)[:min(k + 20, vin.size)].max())

    fine_vin, fine_aout, fine_cmp, fine_vdda = sweep(code, Path(folder) / "fine", start, stop, 800)
    if np.any(fine_cmp >= 0.5 * fine_vdda):
        raise ValueError("CMP rose in the fine sweep, before the coarse sweep's trip")
    fine_gain = gain(fine_vin, fine_aout)
    gain_trip, gain_peak = float(fine_gain[-1]), max(float(fine_gain.max()), coarse_peak)
    if not gain_trip >= 0.5 * gain_peak:
        raise ValueError(f"gain at the trip point {gain_trip:.4g} is under half its peak "
                         f"{gain_peak:.4g}, so the operating point is off the linear window")

    # Close to the snap the Schmitt has a second, unstable solution with CMP partly up, which an
    # operating point can land on, so .noise runs at the last point with CMP within 1 % of VDDA
    # of ground.
    settled = np.flatnonzero(fine_cmp <= 0.01 * fine_vdda)
    if settled.size == 0:
        raise ValueError("CMP is never settled low in the fine sweep")
    point = settled[-1]
    where = Path(folder) / "trip"
    fixture = trim_fixture({"aout": fine_aout[point], "cmp": fine_cmp[point]})
    deck = NOISE_DECK.format(header=frontend.header(), vddd=vddd(), code=int(code), fixture=fixture,
                             vin=f"{fine_vin[point]:.9g}", f_low=F_LOW, f_high=F_HIGH)
    values = frontend.run(deck, where, "trip")
    if (abs(values["cmp_noise"] - fine_cmp[point]) > 0.01 * fine_vdda[point]
            or abs(values["aout_noise"] - fine_aout[point]) > 5e-3):
        raise ValueError(f"the .noise operating point has AOUT at {values['aout_noise']:.4g} V and CMP at "
                         f"{values['cmp_noise']:.3g} V, the sweep {fine_aout[point]:.4g} and {fine_cmp[point]:.3g} V")
    spectrum = np.loadtxt(where / "inoise.dat", ndmin=2)
    return spectrum[:, 0], spectrum[:, 1] ** 2, {
        "trip": trip, "noise_at": fine_vin[point], "gain_trip": gain_trip, "gain_peak": gain_peak,
        "gain_noise": float(fine_gain[point]), "aout_noise": values["aout_noise"]}


# bias and sense devices in each phase

PHASE_DECK = """* noise: bias and sense devices in {name}
{header}
.param vddd={vddd} code={code}

vsupa vdda_src 0 {{vdd}}
rsupa vdda_src vdda 10

* the bench reference, which also serves as the .noise input
iref iref 0 dc 100n ac 1
cref iref 0 1p

{core}

* IB3's output current, read as a voltage across a 1 ohm transresistance
vsense ib3_out ib3 0
hsense ib3_noise 0 vsense 1

* The ramp node sits at its crossing (VBE1) for the operating point alone. The inductor
* carries IB3's DC current as the ramp would, and is open at every frequency integrated.
ehold ramp_hold {hold_ref} vbe1 {hold_ref} 1
lhold ramp_hold {ramp} 1g

* logic inputs through 1 kohm, and the logic's input pin on CMP
.param bit0='code - 2*floor(code/2)' bit1='floor(code/2) - 2*floor(code/4)' bit2='floor(code/4) - 2*floor(code/8)'
.param bit3='floor(code/8) - 2*floor(code/16)' bit4='floor(code/16) - 2*floor(code/32)' bit5='floor(code/32)'
vp p_src 0 {p_level}
rp p_src p 1k
vdone done_src 0 {{vddd}}
rdone done_src done 1k
vpre pre_src 0 0
rpre pre_src pre 1k
vtr0 tr0 0 {{bit0*vddd}}
rtr0 tr0 trim0 1k
vtr1 tr1 0 {{bit1*vddd}}
rtr1 tr1 trim1 1k
vtr2 tr2 0 {{bit2*vddd}}
rtr2 tr2 trim2 1k
vtr3 tr3 0 {{bit3*vddd}}
rtr3 tr3 trim3 1k
vtr4 tr4 0 {{bit4*vddd}}
rtr4 tr4 trim4 1k
vtr5 tr5 0 {{bit5*vddd}}
rtr5 tr5 trim5 1k
ccmp cmp 0 10f

.nodeset v(cmp)=0 v(aout)={{vdd}}

.control
op
let ib3_a = i(vsense)
let ramp_v = v({ramp})
let vbe1_v = v(vbe1)
let vq2_v = v(xsense.vq2)
print ib3_a ramp_v vbe1_v vq2_v
noise {output} iref dec 20 {f_low} {f_high}
setplot noise1
wrdata node.dat onoise_spectrum
noise v(ib3_noise) iref dec 20 {f_low} {f_high}
setplot noise3
wrdata ib3.dat onoise_spectrum
.endc
"""

PHASES = {
    "t1": {"p_level": "0", "ramp": "vc1", "hold_ref": "0", "output": "v(vbe1)"},
    "t2": {"p_level": "{vddd}", "ramp": "vc2", "hold_ref": "xsense.vq2", "output": "v(xsense.vq2, vbe1)"},
}


def core_body():
    """The analog core's instances at the top level, VSSA on ground and IB3 opened for a sense source."""
    text = frontend.flat(frontend.ROOT / "top/lortherm_pwm_core.spice")
    body = re.search(r"(?ims)^\.subckt\s+lortherm_pwm_core\b[^\n]*\n(.*?)^\.ends", text)
    if not body:
        raise ValueError("top/lortherm_pwm_core.spice has no .subckt lortherm_pwm_core")
    lines = re.sub(r"(?i)\bVSSA\b", "0", body[1]).split("\n")
    bias = [index for index, line in enumerate(lines) if re.match(r"(?i)xbias\s", line)]
    if len(bias) != 1 or len(re.findall(r"(?i)\bIB3\b", lines[bias[0]])) != 1:
        raise ValueError("the core has no single xbias line with one IB3 node")
    lines[bias[0]] = re.sub(r"(?i)\bIB3\b", "ib3_out", lines[bias[0]])
    return "\n".join(lines)


def phase_spectra(code, folder, phase):
    """.noise of the real bias and sense devices with the switches of phase t1 or t2."""
    settings = PHASES[phase]
    deck = PHASE_DECK.format(name=phase, header=frontend.header(), vddd=vddd(), code=int(code),
                             core=core_body(), f_low=F_LOW, f_high=F_HIGH,
                             p_level=settings["p_level"], ramp=settings["ramp"],
                             hold_ref=settings["hold_ref"], output=settings["output"])
    where = Path(folder) / phase
    values = frontend.run(deck, where, phase)
    if not abs(values["ramp_v"] - values["vbe1_v"]) < 1e-3:
        raise ValueError(f"{phase}: the ramp node sits at {values['ramp_v']:.4g} V, VBE1 at {values['vbe1_v']:.4g} V")
    current = abs(values["ib3_a"])
    if not 20e-9 < current < 500e-9:
        raise ValueError(f"{phase}: IB3 is {current:.4g} A at the operating point")
    node = np.loadtxt(where / "node.dat", ndmin=2)
    ib3 = np.loadtxt(where / "ib3.dat", ndmin=2)
    if node.shape != ib3.shape or node.shape[0] < 20:
        raise ValueError(f"{phase}: the .noise spectra are incomplete")
    return node[:, 0], node[:, 1] ** 2, ib3[:, 1] ** 2, current, values


def main():
    folder = os.environ.get("SIGNOFF_DIR", "build/noise")
    temp = float(os.environ.get("SIGNOFF_TEMP", "125"))
    netlist = os.environ["SIGNOFF_NETLIST"]

    # the cooler run only sets dD/dT, so it is a short one
    runs = ((temp, None), (temp - 25, frontend.SHORT_RUN))
    (hot, hot_values), (cool, _) = frontend.side_by_side(lambda run: whole_run(run[0], folder, run[1]), runs)
    hot_pwm = pwm.measure(hot["time"], hot["pwm"], hot["vddd"], hot["done"], 8)
    cool_pwm = pwm.measure(cool["time"], cool["pwm"], cool["vddd"], cool["done"], frontend.SHORT_PERIODS)
    d = hot_pwm["d_pct"] / 100
    dd_dt = (hot_pwm["d_pct"] - cool_pwm["d_pct"]) / 100 / 25
    end = hot["time"] > hot["time"][-1] - 20e-6
    vbe1 = float(np.mean(hot["vbe1"][end]))
    td1, td2 = crossing_delays(hot)
    timing = {"d": d, "dvbe": vbe1 - float(np.mean(hot["vq2"][end])), "vbe1": vbe1, "dd_dt": dd_dt,
              "period": hot_pwm["period_us"] * 1e-6, "t1": hot_pwm["t1_us"] * 1e-6,
              "t2": hot_pwm["t2_us"] * 1e-6, "td1": td1, "td2": td2}
    caps = {"c1": capacitance(netlist, "sense", "VC1", "VSSA"), "c2": capacitance(netlist, "sense", "VC2", "VQ2")}

    code = hot_values["trim_code"]
    f, amplifier, trip = amplifier_spectrum(code, folder)
    f1, node1, ib3_t1, current_t1, _ = phase_spectra(code, folder, "t1")
    f2, node2, ib3_t2, current_t2, _ = phase_spectra(code, folder, "t2")
    if not np.allclose(f1, f2, rtol=1e-9):
        raise ValueError("the two phases' .noise sweeps differ in frequency")

    # IB3 charges both ramps, so its noise is one process; the larger phase spectrum stands for it
    ib3 = (f1, np.maximum(ib3_t1, ib3_t2), 0.5 * (current_t1 + current_t2))
    terms = noise.crossing_terms(timing, (f, amplifier), (f1, node1), (f2, node2), ib3, caps, temp, F_LOW)
    result = noise.per_period(terms)

    print(f"td1_us = {td1 * 1e6:.4f}")
    print(f"td2_us = {td2 * 1e6:.4f}")
    print(f"trip_code = {code:g}")
    print(f"trip_uv = {trip['trip'] * 1e6:.3f}")
    print(f"noise_at_uv = {trip['noise_at'] * 1e6:.3f}")
    print(f"aout_noise_v = {trip['aout_noise']:.4f}")
    print(f"gain_trip = {trip['gain_trip']:.5g}")
    print(f"gain_noise = {trip['gain_noise']:.5g}")
    print(f"gain_peak = {trip['gain_peak']:.5g}")
    print(f"ib3_na = {ib3[2] * 1e9:.3f}")
    print(f"ib3_noise_t1_fa_rthz = {math.sqrt(noise.band_rms(f1, ib3_t1, 1e3, 1e5) ** 2 / 99e3) * 1e15:.4g}")
    print(f"ib3_noise_t2_fa_rthz = {math.sqrt(noise.band_rms(f2, ib3_t2, 1e3, 1e5) ** 2 / 99e3) * 1e15:.4g}")
    print(f"dd_dt_pp_per_c = {dd_dt * 100:.5f}")
    for group, values in result.referred.items():
        for name, value in values.items():
            print(f"{group}_{name}_uv = {value * 1e6:.3f}")
    print(f"v_total_uv = {result.v_total * 1e6:.3f}")
    print(f"temp_noise_c = {result.temp_noise_c:.5f}")

    # calibration decisions: the noise over a trial's band against the step to the next code
    trial_s, window_s, votes = sar_timing()
    common, fresh = noise.trial_noise(f, amplifier, F_LOW, trial_s, window_s, votes)
    other = code + 1 if code < 63 else code - 1
    vin, _, cmp, vdda = sweep(other, Path(folder) / "next_code", trip["trip"] - 0.6e-3, trip["trip"] + 0.6e-3, 600)
    lsb = abs(cmp_trip(vin, cmp, vdda)[0] - trip["trip"])
    if not 20e-6 < lsb < 0.5e-3:
        raise ValueError(f"codes {code:g} and {other:g} trip {lsb * 1e6:.4g} uV apart")
    near = noise.distance_for(0.01, common, fresh, votes)
    step_c = lsb * noise.sensitivities(d, timing["dvbe"], vbe1)[2] / dd_dt
    print(f"trial_window_us = {window_s * 1e6:.1f}")
    print(f"trial_noise_uv = {math.hypot(common, fresh) * 1e6:.3f}")
    print(f"trial_common_uv = {common * 1e6:.3f}")
    print(f"trial_fresh_uv = {fresh * 1e6:.3f}")
    print(f"lsb_uv = {lsb * 1e6:.3f}")
    print(f"decision_1pct_uv = {near * 1e6:.3f}")
    print(f"ambiguous_pct = {200 * near / lsb:.3f}")
    print(f"code_step_c = {abs(step_c):.4f}")
    return 0


if __name__ == "__main__":
    frontend.command(main, "noise")
