"""Writes doc/datasheet.md and its plots from a sign-off run's table and values, the model records and typ runs.

Run from the project root: python3 doc/datasheet.py [BUILD]   (make datasheet)
BUILD is the build folder of a finished 'signoff run signoff/lortherm-pwm.toml' (default build).
"""

import csv
import json
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIG = "signoff/lortherm-pwm.toml"
DOC = Path("doc")
CORNERS = ("tt", "slow", "fast")
SOURCE = {
    "model_agreement": "model and transistors",
    "model_unfitted": "model and transistors",
    "model_corner": "model and transistors",
    "logic_bench": "RTL in the model",
    "logic_reset": "RTL in the model",
    "flow_violations": "routed logic",
    "flow_setup_slack": "routed logic",
    "flow_hold_slack": "routed logic",
}
TRANSISTORS = "extracted core, other blocks schematic"


def figures(log):
    return {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text())}


def rows(spec):
    """Each row's values by corner or sample, from values.csv."""
    values = defaultdict(list)
    with open(spec / "values.csv") as handle:
        for line in csv.DictReader(handle):
            values[line["row"]].append((line["where"], float(line["value"]), line["unit"]))
    return values


def table(spec, limits):
    """Each row's limit and status from table.md, whose rows stand in the order of the [[spec]] blocks."""
    lines = (spec / "table.md").read_text().splitlines()[2:]
    if len(lines) != len(limits):
        raise RuntimeError(f"{spec / 'table.md'} has {len(lines)} rows and the configuration {len(limits)}")
    found = []
    for line, (name, about, bench) in zip(lines, limits):
        # a | inside a cell is written \| in the table
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8 or cells[0].replace("\\|", "|") != about:
            raise RuntimeError(f"table.md row '{cells[0]}' is not the configuration's '{about}'")
        # the status without signoff's 'on the schematic', since the 'from' column says what was simulated
        status = re.sub(r" on the \w+", "", cells[7])
        found.append((name, cells[0], bench, cells[1], status))
    return found


def characteristics(values, rows_):
    lines = ["| parameter | min | typ | max | unit | limit | status | run | from |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, about, bench, limit, status in rows_:
        found = values.get(name)
        if not found:
            lines.append(f"| {about} | | | | | {limit} | {status} | {bench} | not measured in this run |")
            continue
        numbers = [value for _, value, _ in found]
        typical = next((value for where, value, _ in found if where == "tt"), None)
        shown = [f"{min(numbers):.4g}", "" if typical is None else f"{typical:.4g}", f"{max(numbers):.4g}"]
        lines.append(f"| {about} | {' | '.join(shown)} | {found[0][2]} | {limit} | {status} | {bench} | "
                     f"{SOURCE.get(name, TRANSISTORS)} |")
    return lines


def limits_rows():
    """Row names, descriptions and benches from the locked limits and the project's configuration."""
    found = []
    for path in ("signoff/lortherm-pwm.limits.toml", CONFIG):
        text = Path(path).read_text()
        for block in re.findall(r"(?ms)^\[\[spec\]\]\n(.*?)(?=^\[|\Z)", text):
            name = re.search(r'(?m)^name = "(\w+)"', block)[1]
            about = re.search(r'(?m)^about = "(.*)"', block)[1]
            bench = re.search(r'(?m)^figure = "(\w+)\.', block)[1]
            found.append((name, about, bench))
    return found


def typ_sweep(name, values):
    """D of the typ bench at tt and 27 C for each value of one parameter, from signoff sim."""
    done = subprocess.run(["signoff", "sim", CONFIG, "typ", "--corner", "tt", "--at",
                           f"{name}={','.join(values)}"], capture_output=True, text=True)
    found = {}
    for value in values:
        line = re.search(rf"(?m)^typ tt {name}={re.escape(value)}: (.*)$", done.stdout)
        duty = line and re.search(r"\bd_pct=([-+0-9.eE]+)", line[1])
        if not duty:
            raise RuntimeError(f"signoff sim typ --at {name}={value} printed no D:\n{done.stdout[-2000:]}")
        found[value] = float(duty[1])
    return found


def plot_duty(records, corners_runs):
    figure, (duty_axis, residual_axis) = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        record = records[corner]
        line, = duty_axis.plot(record["temps"], record["d_pct"], "-", label=f"{corner}, model")
        residual_axis.plot(record["temps"], record["residual_c"], "-", color=line.get_color(),
                           label=f"{corner}, model")
        if corner in corners_runs:
            points = corners_runs[corner]
            temps = sorted(points)
            duty_axis.plot(temps, [points[t][0] for t in temps], "o", color=line.get_color(),
                           label=f"{corner}, transistors")
            residual_axis.plot(temps, [points[t][1] for t in temps], "o", color=line.get_color())
    duty_axis.set(xlabel="temperature (C)", ylabel="D (%)", title="duty cycle")
    residual_axis.set(xlabel="temperature (C)", ylabel="residual (C)", title="two-point fit at 20 and 100 C")
    for axis in (duty_axis, residual_axis):
        axis.grid(True)
    duty_axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "datasheet_duty.png", dpi=80)
    plt.close(figure)


def plot_supply(vdda, iref):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.0))
    left.plot([float(v) for v in vdda], list(vdda.values()), "o-")
    left.set(xlabel="VDDA (V)", ylabel="D (%)", title="D against VDDA, tt, 27 C")
    right.plot([float(v.rstrip("n")) for v in iref], list(iref.values()), "o-")
    right.set(xlabel="IREF (nA)", ylabel="D (%)", title="D against the reference current, tt, 27 C")
    for axis in (left, right):
        axis.grid(True)
        axis.ticklabel_format(useOffset=False)
    figure.tight_layout()
    figure.savefig(DOC / "datasheet_supply.png", dpi=80)
    plt.close(figure)


def plot_noise(terms):
    figure, axis = plt.subplots(figsize=(6, 3.0))
    names = list(terms)
    axis.barh(names, [terms[name] for name in names])
    axis.set(xlabel="uV rms at the C2 crossing", title="noise terms, slow, 125 C (estimate)")
    axis.grid(True, axis="x")
    figure.tight_layout()
    figure.savefig(DOC / "datasheet_noise.png", dpi=80)
    plt.close(figure)


def plot_codes(seed_codes, draws):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.0))
    left.hist(seed_codes, bins=range(int(min(seed_codes)) - 1, int(max(seed_codes)) + 3), rwidth=0.8)
    left.set(xlabel="locked trim code", ylabel="seeds", title=f"{len(seed_codes)} mismatch seeds, tt (transistors)")
    right.hist(draws["codes"], bins=range(int(min(draws["codes"])) - 1, int(max(draws["codes"])) + 3), rwidth=0.8)
    right.set(xlabel="locked trim code", ylabel="draws", title=f"{len(draws['codes'])} offset draws, tt (model)")
    for axis in (left, right):
        axis.grid(True, axis="y")
    figure.tight_layout()
    figure.savefig(DOC / "datasheet_codes.png", dpi=80)
    plt.close(figure)


def main(build):
    spec = build / "signoff/lortherm-pwm/spec"
    for needed in (spec / "values.csv", spec / "table.md", Path("build/model/records.json")):
        if not needed.is_file():
            raise RuntimeError(f"{needed} is missing: run make test (or signoff run) and make model first")
    values = rows(spec)
    records = json.loads(Path("build/model/records.json").read_text())

    corners_runs = {}
    for corner in CORNERS:
        log = spec / "corners" / corner / "command.log"
        if log.is_file():
            found = figures(log)
            corners_runs[corner] = {t: (found[f"d_{t}c_pct"], found[f"residual_{t}c"]) for t in (0, 20, 100, 125)
                                    if f"d_{t}c_pct" in found}
    noise_log = spec / "noise" / "slow_temp_125" / "command.log"
    noise = figures(noise_log) if noise_log.is_file() else {}
    terms = {key[:-3]: value for key, value in noise.items()
             if key.endswith("_uv") and key.startswith(("c2_", "c1_", "slow_"))}
    seed_codes = []
    for log in sorted(spec.glob("offset/tt_sample_*/run.log")):
        code = figures(log).get("trim_code")
        if code is not None:
            seed_codes.append(code)

    vdda = typ_sweep("vdd", ["1.14", "1.2", "1.26"])
    iref = typ_sweep("iref", ["80n", "100n", "120n"])

    plot_duty(records, corners_runs)
    plot_supply(vdda, iref)
    if terms:
        plot_noise(terms)
    if seed_codes:
        plot_codes(seed_codes, records["draws"])

    points = [(d, corner, t) for corner, found in corners_runs.items() for t, (d, _) in found.items()]
    if not points:
        raise RuntimeError(f"no corners bench figures under {spec / 'corners'}")
    low, high = min(points), max(points)
    span = f"{low[0]:.2f} % ({low[1]}, {low[2]} C) to {high[0]:.2f} % ({high[1]}, {high[2]} C)"

    text = TEMPLATE.format(
        span=span,
        characteristics="\n".join(characteristics(values, table(spec, limits_rows()))),
        vdda=", ".join(f"{d:.3f} % at {v} V" for v, d in vdda.items()),
        iref=", ".join(f"{d:.3f} % at {v.rstrip('n')} nA" for v, d in iref.items()),
        sweep_tt=records["tt"]["worst_c"], sweep_slow=records["slow"]["worst_c"],
        sweep_fast=records["fast"]["worst_c"],
        draws=len(records["draws"]["codes"]), sigma=1e3 * records["draws"]["sigma_v"],
        draw_worst=1e3 * max(records["draws"]["residual_v"]),
        seeds=len(seed_codes),
        noise=noise.get("temp_noise_c", float("nan")), transistors=TRANSISTORS,
        trial_noise=noise.get("trial_noise_uv", float("nan")), trial_common=noise.get("trial_common_uv", float("nan")),
        window=noise.get("trial_window_us", float("nan")), lsb=noise.get("lsb_uv", float("nan")), step_c=noise.get("code_step_c", float("nan")),
        near=noise.get("decision_1pct_uv", float("nan")), ambiguous=noise.get("ambiguous_pct", float("nan")))
    (DOC / "datasheet.md").write_text(text)
    print(f"wrote {DOC / 'datasheet.md'} and its plots from {spec} and build/model/records.json")
    return 0


TEMPLATE = """<!-- Generated by doc/datasheet.py (make datasheet) from the spec/table.md and spec/values.csv of a
sign-off run, the model records of make model and typ runs at tt. Edit the generator, not this file. -->

# lortherm-pwm datasheet

lortherm-pwm turns die temperature into the duty cycle of a PWM for a passive HF RFID
temperature tag. It runs from a regulated VDDA of 1.14 to 1.26 V over 0 to 125 C on IHP
SG13G2. A delayed-phase generator charges C1 from ground to VBE1 in t1 and C2 from VBE2 to
VBE1 in t2 with the same current, so D = t2/(t1+t2) rises by about 0.15 percentage point per
C and does not depend on the bias current. The comparator trims its own offset with a 6-bit
successive-approximation search at every power-up.

```
 IREF -> bias -> IB1, IB2, IB3 -> sense (Q1, Q2 1:8, C1, C2) -> VC1, VC2, VBE1
      -> mux -> amp (folded cascode + CS) + trim DAC -> schmitt -> CMP
 CMP -> logic (sar_cal on CLK, phase_seq) -> PWM, DONE, TRIM[5:0], PRE -> drivers -> switches
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDDA, VSSA | supply | analog | 1.14 to 1.26 V, regulated |
| VDDD, VSSD | supply | logic | logic supply, same range |
| IREF | input | VDDA | sinks the 100 nA reference from the mirror's diode through a common-gate NMOS whose gate is VBE1; the pin sits at 0.32 to 0.45 V (schematic operating points at tt and six crossings of process, supply and temperature). The start-up margin at slow holds only with a sink that can pull the pin below VSSA at power-up (see Stability and start-up) |
| CLK | input | VDDD | 1 MHz clock for calibration; gated off after DONE |
| RST_N | input | VDDD | asynchronous reset, low active; starts a calibration when released |
| PWM | output | VDDD | D = t2/(t1+t2), high during t2; low until DONE |
| DONE | output | VDDD | high once the trim code is locked |
| TRIM[5:0] | output | VDDD | locked trim code, offset binary, 31.5 is no trim |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.14 | 1.2 | 1.26 | V |
| temperature | 0 | 27 | 125 | C |
| IREF, the current sunk at the pin; every row is shown at 100 nA alone, from an ideal sink with 1 pF from the pin to ground in the benches | | 100 | | nA |
| CLK during calibration | | 1 | | MHz |

## Calibration timing

After RST_N rises the logic waits 80 clocks for the bias, the DAC reference and the decoupling, then tries each
trim bit from the MSB down in trials of 24 clocks, with PRE asserted for the first 4. Bits 5
to 2 take one trial each. Bits 1 and 0 take three trials each and keep the majority, so
that a part whose offset sits near a rounding boundary does not lock on one noisy trial.
DONE rises 321 clocks after the release (the limit is 400), and PWM starts with t1. A
half-LSB cell is on during the search, so the code rounds to the nearest step. The DAC's
reference current follows the input pair's transconductance, and the step still rises with
temperature. Over the crossings of process, supply, temperature and passives it runs from
0.131 mV (ff, 1.14 V, 0 C, bcs) to 0.175 mV (ss, 1.14 V, 125 C, wcs), in the trim bench
runs of 9556092 recorded in doc/crossings.md.

## Electrical characteristics

Each figure is the least, the typical (tt) and the greatest value over the corners tt, slow
(ss, 1.14 V, 0 C) and fast (ff, 1.26 V, 125 C), or over the mismatch seeds, of the sign-off
run named by its bench.

{characteristics}

D at tt and 27 C against VDDA: {vdda}. Against IREF: {iref} (typ bench, `signoff sim --at`,
{transistors}).

## Curves

![D and residual against temperature](datasheet_duty.png)

D and the two-point residual in 5 C steps come from the model with its own trim search at
each step (make model); the points are the corners bench on transistors. The worst model
residual is {sweep_tt:.3f} C at tt, {sweep_slow:.3f} C at slow and {sweep_fast:.3f} C at fast.
Over 0 to 125 C the corners bench gives D from {span}.

![D against VDDA and IREF](datasheet_supply.png)

![noise terms](datasheet_noise.png)

The per-period temperature noise at slow and 125 C is {noise:.3f} C rms, an estimate from
.noise plus sampled kT/C (noise bench, {transistors}).

Power-up repeatability, an estimate from the same bench: one calibration trial sees
{trial_noise:.1f} uV rms of the comparator's input noise over its band (10 Hz to the end of
its {window:.0f} us window), of which {trial_common:.1f} uV is slower than a bit's three votes
and is common to them. One trim step is {lsb:.0f} uV there, worth {step_c:.2f} C. A part whose
offset sits exactly on a rounding boundary locks either neighbouring code with a chance of
one half at every power-up, so its reads differ by {step_c:.2f} C from one power-up to the
next. The chance of the other code falls to 1 % at {near:.1f} uV from the boundary, so about
{ambiguous:.0f} % of parts (offsets spread evenly over a step) can lock either of two codes.

![locked trim codes](datasheet_codes.png)

The left histogram holds the codes locked by the offset bench over {seeds} mismatch seeds on
transistors. The right one holds {draws} draws of the untrimmed offset in the model (sigma
{sigma:.3f} mV, from those seeds), whose worst residual after calibration is {draw_worst:.4f} mV.

## Stability and start-up

The design has no feedback amplifier, because the comparator runs open loop, so no
stability figure applies. The bias cell's cascode bias is self-biased (VBPC and VBN hold each
other up), and that loop could rest at zero current after a power-up. A start-up path in the
bias cell senses VBE1, which only a running mirror lifts, pulls VBPC and the mirror's gate
line down while VBN is low, and turns itself off once VBN is up, after which it draws 0.2 nA
(tt) to 11 nA (ff, 1.26 V, 125 C; schematic operating points of the bias cell). The startup
row powers the whole front end up from 0 V at every corner and takes the time from the last
bias line or VBE1 settling to the first trim trial. The relaxation loop starts from reset,
and the function rows count its periods after DONE.

The benches' reference is an ideal sink, which at power-up pulls the IREF pin below VSSA
until VBE1 rises. That turns MRX on and starts the mirror ahead of the start-up path. With
a sink that cannot pull the pin below VSSA, the start-up path alone lifts VBE1, and the
start-up margin at slow misses 10 us. Whole-front-end power-ups reported at the design
review, with a mirror of two 2/10 um NMOS as the sink, 2 pF on the pin and 10 us ramps,
gave 8.1 us at slow, 24.3 us at tt and 23.6 us at fast; no bench of the project runs that
sink.
"""

if __name__ == "__main__":
    try:
        sys.exit(main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build")))
    except RuntimeError as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        sys.exit(1)
