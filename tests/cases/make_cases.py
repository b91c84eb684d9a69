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


# two duty cycles, 55 % then 45 % (and the other order in the tests), 40 us periods
PERIOD = 40e-6
GLITCH_TAU = 0.5e-9


def two_duty(first, second, count_first=5, count_second=6, period=PERIOD, first_low=15e-6):
    """lows and highs for count_first periods at D = first, then count_second at D = second."""
    duties = [first] * count_first + [second] * count_second
    lows = [first_low] + [(1 - duty) * period for duty in duties]
    highs = [duty * period for duty in duties] + [duties[-1] * period]
    return lows, highs, duties


def bump(time, at, width, height, tau=GLITCH_TAU):
    """A pulse of the given height from at to at + width, with sub-ns edges."""
    return height * (step_up(time, at, tau) - step_up(time, at + width, tau))


def dense(times, tau=GLITCH_TAU):
    return [time + tau * np.array([-6, -2, -0.5, 0.5, 2, 6]) for time in times]


def shaped(lows, highs, vdd=VDD, done=20e-6, tail=9e-6, overshoot=None, glitch=None):
    """Time, p and done for a PWM after done, with an overshoot on every rising edge or one
    full-swing glitch (at, width) added."""
    rises, falls = pwm_edges(done, lows, highs)
    end = falls[-1] + tail
    extra = []
    if overshoot:
        extra += [rise + 3 * TAU for rise in rises] + [rise + 3 * TAU + overshoot[0] for rise in rises]
    if glitch:
        extra += [glitch[0], glitch[0] + glitch[1]]
    time = np.unique(np.concatenate([sample_times([done, *rises, *falls], end), *dense(extra)]))
    time = time[time <= end]
    p = pwm_level(time, rises, falls, vdd)

    # the overshoot sits on top of the settled edge and peaks at the given level
    if overshoot:
        for rise in rises:
            p += bump(time, rise + 3 * TAU, overshoot[0], overshoot[1] - vdd)
    if glitch:
        at, width = glitch
        level = pwm_level(np.array([at]), rises, falls, vdd)[0]
        p += bump(time, at, width, vdd if level < vdd / 2 else -vdd)
    return time, p, vdd * step_up(time, done)


def stuck(level, vdd=VDD, done=20e-6, end=400e-6, noise=1e-6, seed=7):
    """A line held at level with 1 uV of seeded noise, done rising at 20 us."""
    time = sample_times([done], end)
    rng = np.random.default_rng(seed)
    return time, level + noise * rng.standard_normal(time.size), vdd * step_up(time, done)


# committed records with a supply column: p, done, vddd
OVERSHOOT = {"first": 0.55, "second": 0.45, "vdd": 1.14, "overshoot": (5e-9, 2.4)}
# the glitch comes 30 us into the fourth period, inside its t1
GLITCH = {"duty": 0.55, "vdd": 1.2, "glitch": (20e-6 + 15e-6 + 3 * PERIOD + 30e-6, 5e-9)}
STUCK = {"level": 0.0, "vdd": 1.2}


def overshoot_case(first=0.55, second=0.45, vdd=1.14, overshoot=(5e-9, 2.4)):
    lows, highs, duties = two_duty(first, second)
    time, p, done = shaped(lows, highs, vdd, overshoot=overshoot)
    return time, p, done, duties


def glitch_case(at, width, duty=0.55, vdd=1.2):
    lows, highs, duties = two_duty(duty, duty)
    time, p, done = shaped(lows, highs, vdd, glitch=(at, width))
    return time, p, done, duties


def records():
    """Every committed record: name and its columns after time."""
    for name, spec in (("typical", TYPICAL), ("short", SHORT)):
        time, p, done, _ = case(spec)
        yield name, time, (p, done)
    time, p, done, _ = overshoot_case(OVERSHOOT["first"], OVERSHOOT["second"], OVERSHOOT["vdd"],
                                      OVERSHOOT["overshoot"])
    yield "overshoot", time, (p, done, np.full_like(time, OVERSHOOT["vdd"]))
    time, p, done, _ = glitch_case(*GLITCH["glitch"], GLITCH["duty"], GLITCH["vdd"])
    yield "glitch", time, (p, done, np.full_like(time, GLITCH["vdd"]))
    time, p, done = stuck(STUCK["level"], STUCK["vdd"])
    yield "stuck", time, (p, done, np.full_like(time, STUCK["vdd"]))


def write_wrdata(path, time, *columns):
    with open(path, "w") as handle:
        for row in zip(time, *columns):
            handle.write("".join(f"{row[0]: .8e} {value: .8e} " for value in row[1:]) + "\n")


def main():
    here = Path(__file__).resolve().parent
    for name, time, columns in records():
        write_wrdata(here / f"{name}.dat", time, *columns)


if __name__ == "__main__":
    main()
