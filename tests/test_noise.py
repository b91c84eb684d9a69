import math

import numpy as np
import pytest

from lortherm import noise

# the .noise sweep is sparse on purpose, 10 points a decade
F = np.logspace(1, 7, 61)


def mix(**groups):
    terms = {"d": 0.3, "dvbe": 0.05, "vbe1": 0.5, "dd_dt": 0.0015, "c2": {}, "c1": {}, "slow": {}}
    terms.update(groups)
    return terms


# band integration

def test_flat_psd():
    # sqrt(4e-16 * (4e5 - 1e3)) = 12.633 uV
    got = noise.band_rms(F, np.full_like(F, 4e-16), 1e3, 4e5)
    assert abs(got - math.sqrt(4e-16 * (4e5 - 1e3))) < 1e-12 * got


def test_one_over_f_psd():
    # sqrt(1e-12 * ln(2.5e5 / 37)) = 2.9696 uV, band edges off the grid
    got = noise.band_rms(F, 1e-12 / F, 37, 2.5e5)
    assert abs(got - math.sqrt(1e-12 * math.log(2.5e5 / 37))) < 1e-12 * got


def test_flicker_plus_white_converges():
    fine = np.logspace(1, 7, 601)
    want = math.sqrt(4e-16 * (4e5 - 10) + 1e-12 * math.log(4e5 / 10))
    got = noise.band_rms(fine, 4e-16 + 1e-12 / fine, 10, 4e5)
    assert abs(got - want) < 1e-4 * want


def test_band_scales_as_root_of_psd():
    base = noise.band_rms(F, 1e-12 / F, 1e2, 1e5)
    assert abs(noise.band_rms(F, 2e-12 / F, 1e2, 1e5) - math.sqrt(2) * base) < 1e-12 * base


def test_zero_psd_segment():
    # 1e-16 V^2/Hz from 10 Hz to 1 kHz, then a ramp down to zero over 1 kHz to 2 kHz
    f = np.array([10.0, 1e3, 2e3, 1e4])
    psd = np.array([1e-16, 1e-16, 0.0, 0.0])
    got = noise.band_rms(f, psd, 10, 1e4)
    assert abs(got - math.sqrt(1e-16 * 990 + 0.5e-16 * 1e3)) < 1e-12 * got


@pytest.mark.parametrize("f, psd, band", [
    (F, 1e-12 / F, (5, 1e5)),
    (F, 1e-12 / F, (1e2, 2e7)),
    (F, 1e-12 / F, (1e5, 1e5)),
    (F, 1e-12 / F, (1e5, 1e2)),
    (F[::-1], 1e-12 / F, (1e2, 1e5)),
    (np.array([10.0, 100.0, 100.0, 1e3]), np.ones(4), (20, 500)),
    (F, -1e-12 / F, (1e2, 1e5)),
    (F, np.where(F > 1e3, np.nan, 1e-12), (1e2, 1e5)),
    (F, np.ones(5), (1e2, 1e5)),
])
def test_band_bad_input_raises(f, psd, band):
    with pytest.raises(ValueError):
        noise.band_rms(f, psd, *band)


# small sources

def test_ktc():
    assert round(noise.ktc_v(1e-12, 27.0) * 1e6, 1) == 64.4
    assert abs(noise.ktc_v(2e-12, 27.0) - noise.ktc_v(1e-12, 27.0) / math.sqrt(2)) < 1e-15
    assert abs(noise.ktc_v(1e-12, 327.15) - noise.ktc_v(1e-12, 27.0) * math.sqrt(2)) < 1e-15


def test_charge_noise():
    # 2qI for 100 nA is 3.2e-26 A^2/Hz; over 25 us on 33 pF: sqrt(4e-31) / 33e-12 = 19.17 uV
    assert abs(noise.charge_noise_v(3.2e-26, 25e-6, 33e-12) - math.sqrt(4e-31) / 33e-12) < 1e-15


@pytest.mark.parametrize("call", [
    lambda: noise.ktc_v(0, 27),
    lambda: noise.ktc_v(1e-12, -300),
    lambda: noise.charge_noise_v(-1e-26, 25e-6, 33e-12),
    lambda: noise.charge_noise_v(1e-26, 0, 33e-12),
    lambda: noise.charge_noise_v(1e-26, 25e-6, 0),
])
def test_small_sources_bad_input_raise(call):
    with pytest.raises(ValueError):
        call()


# sensitivities against D = t2 / (t1 + t2) with t1 = C1 VBE1 / I and t2 = C2 dVBE / I

@pytest.mark.parametrize("where", ["c2", "c1", "slow"])
def test_sensitivities_match_direct_duty(where):
    c1, c2, vbe1, dvbe = 3e-12, 33e-12, 0.44, 0.072

    def duty(error):
        at_c1 = error if where in ("c1", "slow") else 0.0
        at_c2 = error if where in ("c2", "slow") else 0.0
        t1, t2 = c1 * (vbe1 + at_c1), c2 * (dvbe + at_c2)
        return t2 / (t1 + t2)

    step = 1e-7
    slope = (duty(step) - duty(-step)) / (2 * step)
    index = ["c2", "c1", "slow"].index(where)
    assert abs(noise.sensitivities(duty(0.0), dvbe, vbe1)[index] - slope) < 1e-6 * abs(slope)


# per-period sum: D (1 - D) = 0.21, dVBE = 50 mV, VBE1 = 0.5 V, so c1 scales by 0.1, slow by 0.9

def test_c2_only():
    # RSS 50 uV, sigma_D = 0.21 * 50e-6 / 0.05 = 2.1e-4, over 0.0015 is 0.14 C
    result = noise.per_period(mix(c2={"amp": 30e-6, "ktc": 40e-6}))
    assert abs(result.v_total - 50e-6) < 1e-15
    assert abs(result.sigma_d - 2.1e-4) < 1e-15
    assert abs(result.temp_noise_c - 0.14) < 1e-12


def test_c1_only():
    # RSS 500 uV referred to 50 uV, so 0.14 C again
    result = noise.per_period(mix(c1={"amp": 300e-6, "ktc": 400e-6}))
    assert abs(result.referred["c1"]["amp"] - 30e-6) < 1e-15
    assert abs(result.v_total - 50e-6) < 1e-15
    assert abs(result.temp_noise_c - 0.14) < 1e-12


def test_slow_only():
    # 100 uV referred to 90 uV, sigma_D = 0.21 * 90e-6 / 0.05 = 3.78e-4, 0.252 C
    result = noise.per_period(mix(slow={"amp": 100e-6}))
    assert abs(result.v_total - 90e-6) < 1e-15
    assert abs(result.temp_noise_c - 0.252) < 1e-12


def test_all_groups():
    # sqrt(50^2 + 50^2 + 90^2) = sqrt(13100) uV, times 0.21 / 0.05 / 0.0015 = 2800 C/V
    result = noise.per_period(mix(c2={"amp": 30e-6, "ktc": 40e-6}, c1={"amp": 300e-6, "ktc": 400e-6},
                                  slow={"amp": 100e-6}))
    assert abs(result.temp_noise_c - math.sqrt(13100) * 1e-6 * 2800) < 1e-12
    assert result.groups == pytest.approx({"c2": 50e-6, "c1": 50e-6, "slow": 90e-6}, rel=1e-12)


@pytest.mark.parametrize("key", ["d", "dvbe", "vbe1", "dd_dt", "c2", "c1", "slow"])
def test_every_input_matters(key):
    base = mix(c2={"amp": 30e-6, "ktc": 40e-6}, c1={"amp": 300e-6}, slow={"amp": 100e-6})
    doubled = dict(base)
    if key in noise.GROUPS:
        doubled[key] = {name: 2 * value for name, value in base[key].items()}
    else:
        doubled[key] = 2 * base[key]
    change = noise.per_period(doubled).temp_noise_c / noise.per_period(base).temp_noise_c
    assert abs(change - 1) > 0.005


@pytest.mark.parametrize("change", [
    {"d": 1.2},
    {"d": 0.0},
    {"dvbe": -0.05},
    {"vbe1": 0.04},
    {"dd_dt": 0.0},
    {"c2": {"amp": -1e-6}},
    {"slow": {"amp": math.nan}},
])
def test_per_period_bad_input_raises(change):
    with pytest.raises(ValueError):
        noise.per_period(mix(**change))


def test_per_period_key_typo_raises():
    terms = mix()
    terms["c_2"] = terms.pop("c2")
    with pytest.raises(ValueError, match="keys"):
        noise.per_period(terms)
