"""Per-period temperature noise, summed at the C2 crossing."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
GROUPS = ("c2", "c1", "slow")


def band_rms(f, psd, f_lo, f_hi):
    """RMS voltage of a PSD (V^2/Hz) over f_lo to f_hi.

    The PSD is taken as a power law between neighbouring points (straight in log-log), so
    flat and 1/f stretches integrate exactly on a sparse .noise sweep. A segment that
    touches zero is integrated as a plain trapezoid instead.
    """
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2:
        raise ValueError("f and psd must be 1-D of the same length, at least 2 points")
    if np.any(np.isnan(f)) or np.any(np.isnan(psd)):
        raise ValueError("NaN in f or psd")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("f must be positive and strictly increasing")
    if np.any(psd < 0):
        raise ValueError("negative psd")
    if not f_lo < f_hi:
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz is empty")

    # allow for the last digit of a printed sweep end
    slack = 1e-6
    if f_lo < f[0] * (1 - slack) or f_hi > f[-1] * (1 + slack):
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz outside data {f[0]:g} to {f[-1]:g} Hz")
    f_lo = max(f_lo, f[0])
    f_hi = min(f_hi, f[-1])

    inside = (f > f_lo) & (f < f_hi)
    grid = np.concatenate(([f_lo], f[inside], [f_hi]))
    values = np.concatenate(([_psd_at(f, psd, f_lo)], psd[inside], [_psd_at(f, psd, f_hi)]))
    return math.sqrt(sum(_segment(grid[i], grid[i + 1], values[i], values[i + 1])
                         for i in range(grid.size - 1)))


def _psd_at(f, psd, x):
    index = min(max(int(np.searchsorted(f, x)) - 1, 0), f.size - 2)
    f1, f2, p1, p2 = f[index], f[index + 1], psd[index], psd[index + 1]
    if p1 > 0 and p2 > 0:
        return p1 * (p2 / p1) ** (math.log(x / f1) / math.log(f2 / f1))
    return p1 + (p2 - p1) * (x - f1) / (f2 - f1)


def _segment(f1, f2, p1, p2):
    if p1 == 0 or p2 == 0:
        return 0.5 * (p1 + p2) * (f2 - f1)

    # integral of p1 (f/f1)^a from f1 to f2, written to stay exact near a = -1
    span = math.log(f2 / f1)
    growth = (math.log(p2 / p1) / span + 1) * span
    factor = math.expm1(growth) / growth if growth != 0 else 1.0
    return p1 * f1 * span * factor


def sensitivities(d, dvbe, vbe1):
    """dD per volt of error at the C2 crossing, the C1 crossing and common to both."""
    weight = d * (1 - d)
    return weight / dvbe, -weight / vbe1, weight * (1 / dvbe - 1 / vbe1)


def ramp_charge_noise(f, s_i, current, windows, points_per_cycle=32):
    """RMS of sum(weight * e) over ramps, where e is the charge that a noise current of one-sided
    PSD s_i (A^2/Hz) adds over a window, relative to current * length.

    windows holds (start, length, weight) in seconds. The windows share one current, so noise
    much slower than the period moves all ramps alike and cancels where the weights do. The
    PSD is read as a power law between its points and integrated on a linear grid fine enough
    for the windows' ripple in frequency.
    """
    f = np.asarray(f, dtype=float)
    s_i = np.asarray(s_i, dtype=float)
    if f.ndim != 1 or f.shape != s_i.shape or f.size < 2:
        raise ValueError("f and s_i must be 1-D of the same length, at least 2 points")
    if np.any(~np.isfinite(f)) or np.any(~np.isfinite(s_i)) or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("f must be positive and increasing, and s_i finite")
    if np.any(s_i < 0):
        raise ValueError("negative psd")
    if not current > 0:
        raise ValueError("the ramp current must be positive")
    windows = [(float(start), float(length), float(weight)) for start, length, weight in windows]
    if not windows or any(length <= 0 for _, length, _ in windows):
        raise ValueError("every window needs a positive length")

    span = max(start + length for start, length, _ in windows) - min(start for start, _, _ in windows)
    step = 1 / (points_per_cycle * span)
    grid = np.concatenate([np.geomspace(f[0], min(step, f[-1]), 200)[:-1],
                           np.arange(min(step, f[-1]), f[-1], step), [f[-1]]])
    psd = _psd_on(f, s_i, grid)

    omega = 2 * np.pi * grid
    response = np.zeros(grid.size, dtype=complex)
    for start, length, weight in windows:
        response += weight / (current * length) * (np.exp(-1j * omega * start)
                                                   - np.exp(-1j * omega * (start + length))) / (1j * omega)
    power = psd * np.abs(response) ** 2
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))


def _psd_on(f, psd, grid):
    """Power-law interpolation of a positive PSD onto many points at once."""
    index = np.clip(np.searchsorted(f, grid) - 1, 0, f.size - 2)
    f1, f2, p1, p2 = f[index], f[index + 1], psd[index], psd[index + 1]
    positive = (p1 > 0) & (p2 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log(np.where(positive, p2 / np.where(p1 > 0, p1, 1), 1)) / np.log(f2 / f1)
        power_law = p1 * (grid / f1) ** slope
    linear = p1 + (p2 - p1) * (grid - f1) / (f2 - f1)
    return np.where(positive, power_law, linear)


def ktc_v(c, temp_c):
    kelvin = temp_c + 273.15
    if c <= 0 or kelvin <= 0:
        raise ValueError("need c > 0 and a temperature above absolute zero")
    return math.sqrt(BOLTZMANN * kelvin / c)


def crossing_terms(timing, amplifier, node1, node2, ib3, caps, temp_c, f_low):
    """The terms of one period, ready for per_period.

    timing holds d, dvbe, vbe1, dd_dt, the period and t1, t2, td1, td2 in seconds. amplifier,
    node1 and node2 are (f, V^2/Hz): the comparator's input noise, VBE1 in t1, and Q2's node
    less VBE1 in t2. ib3 is (f, A^2/Hz, A) for the ramp current, and caps holds c1 and c2.
    Each crossing takes its own band up to 1/(2 td). Node noise below 1/T is counted at both
    crossings as if unrelated, which overstates the part common to them.
    """
    period, t1, t2 = timing["period"], timing["t1"], timing["t2"]
    td1, td2 = timing["td1"], timing["td2"]
    if not (0 < td1 < t1 and 0 < td2 < t2 and period > 0):
        raise ValueError("need 0 < td1 < t1, 0 < td2 < t2 and a positive period")
    d, dvbe = timing["d"], timing["dvbe"]

    # IB3 over both ramps, from each start to its crossing, as a D error referred to the C2 crossing
    ramp1, ramp2 = t1 - td1, t2 - td2
    windows = [(0.0, ramp1, t2 * ramp1 / period ** 2), (t1, ramp2, -t1 * ramp2 / period ** 2)]
    sigma_d = ramp_charge_noise(ib3[0], ib3[1], ib3[2], windows)

    band = {"c1": 1 / (2 * td1), "c2": 1 / (2 * td2)}
    return {
        "d": d, "dvbe": dvbe, "vbe1": timing["vbe1"], "dd_dt": timing["dd_dt"],
        "c2": {"amplifier": band_rms(*amplifier, 1 / period, band["c2"]),
               "node": band_rms(*node2, f_low, band["c2"]),
               "ktc2": ktc_v(caps["c2"], temp_c),
               "ib3_ramps": sigma_d * dvbe / (d * (1 - d))},
        "c1": {"amplifier": band_rms(*amplifier, 1 / period, band["c1"]),
               "node": band_rms(*node1, f_low, band["c1"]),
               "ktc1": ktc_v(caps["c1"], temp_c)},
        "slow": {"amplifier": band_rms(*amplifier, f_low, 1 / period)},
    }


@dataclass
class NoiseResult:
    referred: dict
    groups: dict
    v_total: float
    sigma_d: float
    temp_noise_c: float


def per_period(terms):
    """Temperature noise of one period.

    terms holds d, dvbe, vbe1, dd_dt (fraction per C) and the groups c2, c1 and slow, each a
    dict of rms volts at the comparator input. Every term is referred to the C2 crossing.
    """
    expected = {"d", "dvbe", "vbe1", "dd_dt", *GROUPS}
    if set(terms) != expected:
        raise ValueError(f"terms must have exactly the keys {sorted(expected)}, "
                         f"got {sorted(terms)}")
    d, dvbe, vbe1, dd_dt = (float(terms[key]) for key in ("d", "dvbe", "vbe1", "dd_dt"))
    if not 0 < d < 1:
        raise ValueError(f"D = {d} outside 0 to 1")
    if not (dvbe > 0 and vbe1 > dvbe and dd_dt > 0):
        raise ValueError("need 0 < dvbe < vbe1 and dd_dt > 0")

    scale = {"c2": 1.0, "c1": dvbe / vbe1, "slow": 1 - dvbe / vbe1}
    referred = {}
    groups = {}
    for group in GROUPS:
        referred[group] = {}
        for name, value in terms[group].items():
            value = float(value)
            if not value >= 0 or math.isinf(value):
                raise ValueError(f"{group}.{name} = {value} is not a finite rms voltage")
            referred[group][name] = value * scale[group]
        groups[group] = math.sqrt(sum(value ** 2 for value in referred[group].values()))

    v_total = math.sqrt(sum(value ** 2 for value in groups.values()))
    sigma_d = d * (1 - d) * v_total / dvbe
    return NoiseResult(referred, groups, v_total, sigma_d, sigma_d / dd_dt)


# calibration decisions

def trial_noise(f, psd, f_low, trial_s, window_s, votes):
    """Input-referred rms of one trial's decision, split into the part common to a bit's
    votes and the part fresh in each.

    A trial integrates the input for window_s, so its band ends at 1/(2 window_s). Noise
    slower than the votes of one bit (votes trials of trial_s each) is the same in all of
    them and is not outvoted.
    """
    if not (0 < window_s <= trial_s and votes >= 1):
        raise ValueError("need 0 < window_s <= trial_s and at least one vote")
    top = 1 / (2 * window_s)
    split = 1 / (votes * trial_s)
    if not f_low < split < top:
        raise ValueError(f"the band {f_low:g} to {top:g} Hz does not hold the split at {split:g} Hz")
    return band_rms(f, psd, f_low, split), band_rms(f, psd, split, top)


def _normal_cdf(x):
    return 0.5 * (1 + np.vectorize(math.erf)(np.asarray(x, dtype=float) / math.sqrt(2)))


def wrong_decision(distance, common, fresh, votes):
    """Chance that a bit decided by a majority of votes trials goes the wrong way, for an
    input distance (V) on the right side of its boundary, with rms noise common to the
    trials and fresh in each."""
    if votes < 1 or votes % 2 == 0:
        raise ValueError("votes must be odd")
    if not (common >= 0 and fresh > 0):
        raise ValueError("need common >= 0 and fresh > 0")
    shifts = np.linspace(-6, 6, 241) * common if common > 0 else np.zeros(1)
    weights = np.exp(-0.5 * (shifts / common) ** 2) if common > 0 else np.ones(1)
    weights = weights / weights.sum()
    single = _normal_cdf(-(distance + shifts) / fresh)
    majority = sum(math.comb(votes, k) * single ** k * (1 - single) ** (votes - k)
                   for k in range(votes // 2 + 1, votes + 1))
    return float(np.sum(weights * majority))


def distance_for(chance, common, fresh, votes):
    """Input distance from a boundary at which a wrong decision has the given chance."""
    if not 0 < chance < 0.5:
        raise ValueError("chance must lie between 0 and 0.5")
    low, high = 0.0, 20 * (common + fresh)
    for _ in range(80):
        middle = 0.5 * (low + high)
        if wrong_decision(middle, common, fresh, votes) > chance:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)
