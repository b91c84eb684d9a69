#!/usr/bin/env python3
"""Writes the synthetic wrdata cases next to this script; the pwm tests import it too."""

from pathlib import Path

import numpy as np

VDD = 1.2
TAU = 20e-9
STEP = 3e-6

# done rises at 20 us and t1 runs first, and the stray pulse before done must not count
TYPICAL = {
    "done": 20e-6,
    "stray": (5e-6, 8e-6),
    "lows": [18e-6, 17.2e-6, 19.5e-6, 16.8e-6, 18.4e-6, 17.9e-6, 18.1e-6, 16.5e-6, 19e-6, 17.7e-6],
    "highs": [22e-6, 24.1e-6, 21.3e-6, 23.6e-6, 22.8e-6, 25e-6, 21.9e-6, 23.2e-6, 22.4e-6, 24.4e-6],
    "tail": 9e-6,
}
SHORT = dict(TYPICAL, lows=TYPICAL["lows"][:6], highs=TYPICAL["highs"][:6])


def pwm_edges(start, lows, highs):
    """Edge times for t1 = lows[k] then t2 = highs[k], beginning low at start."""
    rises, falls = [], []
    time = start
    for low, high in zip(lows, highs):
        time += low
        rises.append(time)
        time += high
        falls.append(time)
    return rises, falls


def expected_duty(lows, highs):
    """D of the complete periods, each t2 = highs[k] followed by t1 = lows[k + 1]."""
    return [high / (high + low) for high, low in zip(highs[:-1], lows[1:])]


def sample_times(edge_times, end, step=STEP, tau=TAU):
    """Uneven grid like a transient: golden-ratio steps, dense and lopsided around each edge."""
    coarse = [0.0]
    index = 0
    while coarse[-1] < end:
        index += 1
        coarse.append(coarse[-1] + step * (0.6 + 0.8 * ((index * 0.6180339887) % 1)))
    offsets = tau * np.array([-6, -3, -1.5, -0.5, 0.4, 1.3, 2.8, 5.5])
    dense = [edge + offsets for edge in edge_times]
    time = np.unique(np.concatenate([coarse[:-1], [end], *dense]))
    return time[(time >= 0) & (time <= end)]


def step_up(time, at, tau=TAU):
    return 0.5 * (1 + np.tanh((np.asarray(time) - at) / tau))


def pwm_level(time, rises, falls, vdd=VDD, high_at_start=False, tau=TAU):
    level = np.full(np.shape(time), float(high_at_start))
    for rise in rises:
        level += step_up(time, rise, tau)
    for fall in falls:
        level -= step_up(time, fall, tau)
    return vdd * level


def case(spec):
    """Time, p and done arrays for a spec like TYPICAL, plus the expected per-period D."""
    rises, falls = pwm_edges(spec["done"], spec["lows"], spec["highs"])
    end = falls[-1] + spec["tail"]
    stray = list(spec["stray"])
    time = sample_times([spec["done"], *stray, *rises, *falls], end)
    p = pwm_level(time, [stray[0], *rises], [stray[1], *falls])
    done = VDD * step_up(time, spec["done"])
    return time, p, done, expected_duty(spec["lows"], spec["highs"])


def write_wrdata(path, time, *columns):
    with open(path, "w") as handle:
        for row in zip(time, *columns):
            handle.write("".join(f"{row[0]: .8e} {value: .8e} " for value in row[1:]) + "\n")


def main():
    here = Path(__file__).resolve().parent
    for name, spec in (("typical", TYPICAL), ("short", SHORT)):
        time, p, done, _ = case(spec)
        write_wrdata(here / f"{name}.dat", time, p, done)


if __name__ == "__main__":
    main()
