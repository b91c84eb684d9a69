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


def edges(time, v, threshold):
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v >= threshold
    change = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = time[change], time[change + 1]
    v0, v1 = v[change], v[change + 1]
    crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    rising = above[change + 1]
    return crossing[rising], crossing[~rising]


def first_crossing(time, v, threshold=None):
    """Time of the first upward crossing, threshold at half the swing by default."""
    v = np.asarray(v, dtype=float)
    if threshold is None:
        threshold = 0.5 * (v.min() + v.max())
    rising, _ = edges(time, v, threshold)
    if rising.size == 0:
        raise ValueError(f"signal never rises through {threshold:g}")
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


def duty_periods(time, p, start=0.0, threshold=None):
    """Per-period D and period length in seconds."""
    time = np.asarray(time, dtype=float)
    p = np.asarray(p, dtype=float)
    after = p[time >= start]
    if after.size == 0:
        raise ValueError(f"no samples after {start:.6e} s")
    if threshold is None:
        threshold = 0.5 * (after.min() + after.max())

    rising, falling = edges(time, p, threshold)
    periods = periods_from_edges(rising, falling, start)
    duty = [(fall - rise) / (end - rise) for rise, fall, end in periods]
    lengths = [end - rise for rise, _, end in periods]
    return duty, lengths


def duty_cycles(time, p, start=0.0, threshold=None):
    return duty_periods(time, p, start, threshold)[0]


def require_periods(time, p, count, start=0.0, threshold=None):
    duty, lengths = duty_periods(time, p, start, threshold)
    if len(duty) < count:
        raise TruncatedError(len(duty), count)
    return duty, lengths


def measure(time, p, done=None, count=8, threshold=None):
    """Bench summary: D over the first count periods after done rises."""
    if count < 1:
        raise ValueError("at least one period must be required")
    start = 0.0 if done is None else first_crossing(time, done)
    duty, lengths = duty_periods(time, p, start, threshold)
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
    parser.add_argument("--columns", help="column names in wrdata order, comma separated "
                                          "(default: signal, then done)")
    parser.add_argument("--periods", type=int, default=8, help="periods required and averaged")
    parser.add_argument("--report-short", action="store_true",
                        help="a clean record with too few periods prints its count and exits 0")
    args = parser.parse_args(argv)

    if args.columns:
        names = args.columns.split(",")
    else:
        names = [args.signal] + ([args.done] if args.done else [])
    try:
        for name in [args.signal] + ([args.done] if args.done else []):
            if name not in names:
                raise ValueError(f"column {name} not in --columns {args.columns}")
        data = read_wrdata(args.file, names)
        done = data[args.done] if args.done else None
        result = measure(data["time"], data[args.signal], done, args.periods)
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
