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


def charge_noise_v(s_i, t, c):
    """RMS voltage on c from white current noise s_i (A^2/Hz, one-sided) integrated over t."""
    if s_i < 0 or t <= 0 or c <= 0:
        raise ValueError("need s_i >= 0, t > 0 and c > 0")
    return math.sqrt(s_i * t / 2) / c


def ktc_v(c, temp_c):
    kelvin = temp_c + 273.15
    if c <= 0 or kelvin <= 0:
        raise ValueError("need c > 0 and a temperature above absolute zero")
    return math.sqrt(BOLTZMANN * kelvin / c)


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
