"""Duty-cycle extraction from ngspice wrdata output."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class TruncatedError(ValueError):
    def __init__(self, found, needed):
        super().__init__(f"truncated: found {found} of {needed} periods")
        self.found = found
        self.needed = needed


def read_wrdata(path, names):
    names = list(names)
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    # wrdata writes a time column before every vector
    expected = 2 * len(names)
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != expected:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {expected} "
                                 f"for {', '.join(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: NaN or infinite value")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")

    table = np.array(rows)
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: time columns differ")
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise ValueError(f"{path}: time not strictly increasing at data row {row}")

    data = {"time": time}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


RISE = 0.6
FALL = 0.4
MIN_WIDTH = 1e-6


class StuckError(ValueError):
    pass


class GlitchError(ValueError):
    pass


def supply_levels(supply, size):
    """The supply at every sample, from one value or from a saved supply column."""
    level = np.asarray(supply, dtype=float)
    if level.ndim == 0:
        level = np.full(size, float(level))
    if level.shape != (size,):
        raise ValueError(f"supply has {level.size} samples, the signal {size}")
    if not np.all(np.isfinite(level)) or np.any(level <= 0):
        raise ValueError("supply must be positive and finite")
    return level


def edges(time, v, supply, rise=RISE, fall=FALL):
    """Rising edges where v passes rise * supply and falling edges where it passes fall * supply.

    The line only changes state when it gets past the far threshold, so noise or ringing
    inside the band between the two thresholds never makes an edge.
    """
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.shape != v.shape or time.ndim != 1:
        raise ValueError("time and signal must be 1-D of the same length")
    if not 0 < fall < rise < 1:
        raise ValueError(f"thresholds must satisfy 0 < fall ({fall:g}) < rise ({rise:g}) < 1")
    level = supply_levels(supply, v.size)
    high = v >= rise * level
    low = v <= fall * level

    # carry the last clear state across samples inside the band
    last = np.where(high | low, np.arange(v.size), -1)
    np.maximum.accumulate(last, out=last)
    known = last >= 0
    state = high[np.maximum(last, 0)]

    change = np.flatnonzero(known[:-1] & (state[1:] != state[:-1])) + 1
    fraction = np.where(state[change], rise, fall)
    before = v[change - 1] - fraction * level[change - 1]
    after = v[change] - fraction * level[change]
    t0, t1 = time[change - 1], time[change]
    crossing = t0 + before / (before - after) * (t1 - t0)
    rising = state[change]
    return crossing[rising], crossing[~rising]


def check_widths(rising, falling, start=0.0, min_width=MIN_WIDTH):
    """Raise on any high or low pulse shorter than min_width that ends after start."""
    times = np.concatenate([rising, falling])
    kinds = np.concatenate([np.ones(len(rising), bool), np.zeros(len(falling), bool)])
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    widths = np.diff(times)
    short = np.flatnonzero((widths < min_width) & (times[1:] >= start))
    if short.size:
        index = short[0]
        kind = "high" if kinds[index] else "low"
        raise GlitchError(f"glitch: a {widths[index] * 1e9:.3g} ns {kind} pulse at "
                          f"{times[index] * 1e6:.4f} us, under the minimum width of "
                          f"{min_width * 1e9:g} ns")


def first_crossing(time, v, supply):
    """Time of the first rising edge."""
    rising, _ = edges(time, v, supply)
    if rising.size == 0:
        raise ValueError(f"signal never rises through {RISE:g} of the supply")
    return float(rising[0])


def periods_from_edges(rising, falling, start=0.0):
    """Return (rise, fall, next rise) for every complete period starting at or after start."""
    rising = np.sort(np.asarray(rising, dtype=float))
    falling = np.sort(np.asarray(falling, dtype=float))
    rising = rising[rising >= start]
    periods = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise ValueError(f"edges do not alternate: {inside.size} falling edges "
                             f"between rising edges at {begin:.6e} s and {end:.6e} s")
        periods.append((float(begin), float(inside[0]), float(end)))
    return periods


def _stuck(time, p, level, start):
    after = time >= start
    fraction = round(float(np.median(p[after] / level[after])), 3) + 0.0
    if fraction >= RISE:
        where = "high"
    elif fraction <= FALL:
        where = "low"
    else:
        where = "between the thresholds"
    return StuckError(f"stuck {where}: the line sits at {fraction:.3f} of the supply and does not "
                      f"toggle after {start * 1e6:.3f} us")


def duty_periods(time, p, supply, start=0.0, min_width=MIN_WIDTH):
    """Per-period D and period length in seconds."""
    time = np.asarray(time, dtype=float)
    p = np.asarray(p, dtype=float)
    level = supply_levels(supply, p.size)
    if not np.any(time >= start):
        raise ValueError(f"no samples after {start:.6e} s")

    rising, falling = edges(time, p, level)
    check_widths(rising, falling, start, min_width)
    if not (np.any(rising >= start) and np.any(falling >= start)):
        raise _stuck(time, p, level, start)
    periods = periods_from_edges(rising, falling, start)
    duty = [(fall - rise) / (end - rise) for rise, fall, end in periods]
    lengths = [end - rise for rise, _, end in periods]
    return duty, lengths


def duty_cycles(time, p, supply, start=0.0, min_width=MIN_WIDTH):
    return duty_periods(time, p, supply, start, min_width)[0]


def require_periods(time, p, supply, count, start=0.0, min_width=MIN_WIDTH):
    duty, lengths = duty_periods(time, p, supply, start, min_width)
    if len(duty) < count:
        raise TruncatedError(len(duty), count)
    return duty, lengths


def measure(time, p, supply, done=None, count=8, min_width=MIN_WIDTH):
    """Bench summary: D over the first count periods after done rises."""
    if count < 1:
        raise ValueError("at least one period must be required")
    start = 0.0 if done is None else first_crossing(time, done, supply)
    duty, lengths = duty_periods(time, p, supply, start, min_width)
    found = len(duty)
    if found < count:
        raise TruncatedError(found, count)

    duty = np.array(duty[:count])
    lengths = np.array(lengths[:count])
    return {
        "periods": found,
        "d_pct": 100 * duty.mean(),
        "d_min_pct": 100 * duty.min(),
        "d_max_pct": 100 * duty.max(),
        "period_us": 1e6 * lengths.mean(),
        "t1_us": 1e6 * ((1 - duty) * lengths).mean(),
        "t2_us": 1e6 * (duty * lengths).mean(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lortherm.pwm",
                                     description="Duty cycle of a PWM in an ngspice wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--signal", default="p", help="PWM column name")
    parser.add_argument("--done", help="done flag column name, periods count after it rises")
    supply = parser.add_mutually_exclusive_group(required=True)
    supply.add_argument("--supply", help="column of the supply that drives the PWM; edges are "
                                         f"taken at {RISE:g} (rising) and {FALL:g} (falling) of it")
    supply.add_argument("--vdd", type=float, help="that supply as one value in volts")
    parser.add_argument("--columns", help="column names in wrdata order, comma separated "
                                          "(default: signal, then done, then supply)")
    parser.add_argument("--periods", type=int, default=8, help="periods required and averaged")
    parser.add_argument("--min-width-us", type=float, default=MIN_WIDTH * 1e6,
                        help="shortest high or low pulse accepted; a shorter one is a glitch")
    parser.add_argument("--report-short", action="store_true",
                        help="a clean record with too few periods prints its count and exits 0")
    args = parser.parse_args(argv)

    wanted = [args.signal] + [name for name in (args.done, args.supply) if name]
    names = args.columns.split(",") if args.columns else wanted
    try:
        for name in wanted:
            if name not in names:
                raise ValueError(f"column {name} not in --columns {args.columns}")
        if not args.min_width_us > 0:
            raise ValueError("--min-width-us must be positive")
        data = read_wrdata(args.file, names)
        done = data[args.done] if args.done else None
        level = data[args.supply] if args.supply else args.vdd
        result = measure(data["time"], data[args.signal], level, done, args.periods,
                         args.min_width_us * 1e-6)
    except TruncatedError as error:
        print(f"periods = {error.found}")
        print(f"error: {error}", file=sys.stderr)
        return 0 if args.report_short else 1
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"periods = {result.pop('periods')}")
    for key, value in result.items():
        print(f"{key} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
