"""Startup bench: power-up from 0 V against a settled start, and the margin to the first pre-set."""

import os
import sys
from pathlib import Path

import numpy as np

from lortherm import pwm

from . import frontend

# VBP is the mirror gate line inside the bias cell, behind the IREF pin
LINES = ("vbp", "vbpc", "vbn", "vbd", "vbe1")
COLUMNS = ("pre",) + LINES
BAND = 0.5e-3

# The settled start is the same deck from its operating point, so its lines at the pre-set are
# where the power-up run has to arrive. A longer power-up run would not do: once the search
# starts, the trim bits move VBD and VBE1 by more than the band.
SETTLED = {
    "vsupa vdda_src 0 pwl(0 0 {tramp} {vdd})": "vsupa vdda_src 0 {vdd}",
    "vsupd vddd_src 0 pwl(0 0 {tramp} {vddd})": "vsupd vddd_src 0 {vddd}",
    "iref iref 0 pwl(0 0 {tramp} {iref})": "iref iref 0 {iref}",
    ".tran 20n {tstop} uic": ".tran 20n {tstop}",
}

# the settled run's lines may drift this much over the last 10 us before its pre-set
STILL = 0.1e-3

# Lines are read this long before the pre-set crosses half the supply, because its edge kicks
# VBD through the DAC switches' overlap capacitance.
AHEAD = 0.2e-6


def first_rise(time, value, level):
    """Time at which value first rises through level, interpolated."""
    above = value > level
    start = np.flatnonzero(~above)
    if not len(start):
        raise ValueError("the line starts above its threshold")
    rising = np.flatnonzero(~above[:-1] & above[1:])
    rising = rising[rising >= start[0]]
    if not len(rising):
        raise ValueError("the line never rises through its threshold")
    index = rising[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settle_time(time, value, final, until, band=BAND):
    """Time from which value stays within band of final up to the instant until.

    A line that is still outside the band at until has not settled by then, and the answer is
    the first later instant at which it enters the band (or the end of the record), with False.
    """
    if not time[0] <= until <= time[-1]:
        raise ValueError(f"{until:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    outside = np.abs(value - final) > band
    inside_at_until = abs(np.interp(until, time, value) - final) <= band
    if inside_at_until:
        before = np.flatnonzero(outside & (time <= until))
        if not len(before):
            return float(time[0]), True
        index = before[-1]
        return _entry(time, value, final, band, index), True
    later = np.flatnonzero(~outside & (time > until))
    if not len(later):
        return float(time[-1]), False
    return _entry(time, value, final, band, later[0] - 1), False


def _entry(time, value, final, band, index):
    """Where the line, outside the band at index and inside at index + 1, crosses its edge."""
    t0, t1 = time[index], time[index + 1]
    e0, e1 = abs(value[index] - final), abs(value[index + 1] - final)
    if e0 == e1:
        return float(t1)
    return float(t0 + (e0 - band) * (t1 - t0) / (e0 - e1))


def figures(powerup, settled, supply):
    """Settle times, offsets at the pre-set and margin_us from two startup.dat records."""
    half = supply / 2
    tpre = first_rise(powerup["time"], powerup["pre"], half)
    tpre_settled = first_rise(settled["time"], settled["pre"], half)
    if abs(tpre - tpre_settled) > 0.5e-6:
        raise ValueError(f"the pre-set comes at {tpre * 1e6:.2f} us after power-up and at "
                         f"{tpre_settled * 1e6:.2f} us in the settled run")
    result = {"tpre_us": tpre * 1e6}
    read, read_settled = tpre - AHEAD, tpre_settled - AHEAD
    window = (settled["time"] >= read_settled - 10e-6) & (settled["time"] <= read_settled)
    slowest = 0.0
    notes = []
    for line in LINES:
        final = float(np.interp(read_settled, settled["time"], settled[line]))
        drift = np.ptp(settled[line][window])
        if drift > STILL:
            raise ValueError(f"{line} moves {drift * 1e3:.3f} mV in the settled run's last 10 us before "
                             "the pre-set, so it gives no final value")
        when, settled_by_pre = settle_time(powerup["time"], powerup[line], final, read)
        off = float(np.interp(read, powerup["time"], powerup[line])) - final
        if not settled_by_pre:
            notes.append(f"{line} is {off * 1e3:+.2f} mV from its settled value at the pre-set; "
                         f"its settle time is a lower bound")
        result[f"final_{line}_v"] = final
        result[f"off_{line}_mv"] = off * 1e3
        result[f"settle_{line}_us"] = when * 1e6
        slowest = max(slowest, when)
    result["margin_us"] = (tpre - slowest) * 1e6
    return result, notes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/startup"))
    text = frontend.body(frontend.ROOT / "benches/startup.sp")
    settled_text = text
    for old, new in SETTLED.items():
        if old not in text:
            raise ValueError(f"benches/startup.sp no longer has the line '{old}'")
        settled_text = settled_text.replace(old, new)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    decks = {"powerup": text, "settled": settled_text}
    values = frontend.side_by_side(
        lambda name: frontend.run(f"* startup {name} at {corner}\n{frontend.header()}{decks[name]}",
                                  folder / name, "startup"), decks)
    records = {name: pwm.read_wrdata(folder / name / "startup.dat", COLUMNS) for name in decks}
    supply = values[0].get("vddd_end", 0.0)
    if not supply > 0:
        raise ValueError("the startup run printed no supply level")
    result, notes = figures(records["powerup"], records["settled"], supply)
    for note in notes:
        print(f"startup: {note}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    frontend.command(main, "startup")
