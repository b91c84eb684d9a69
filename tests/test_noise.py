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


@pytest.mark.parametrize("call", [
    lambda: noise.ktc_v(0, 27),
    lambda: noise.ktc_v(1e-12, -300),
])
def test_ktc_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()


# charge that IB3's noise adds over the ramps; 2qI for 100 nA is 3.2e-26 A^2/Hz

def test_ramp_charge_white_one_window():
    # sqrt(S L / 2) / (I L) = sqrt(4e-31) / 2.5e-12 = 2.530e-4 for L = 25 us
    got = noise.ramp_charge_noise(F, np.full_like(F, 3.2e-26), 1e-7, [(0.0, 25e-6, 1.0)])
    assert abs(got - math.sqrt(4e-31) / 2.5e-12) < 1e-3 * got


@pytest.mark.parametrize("weights", [(0.3, -0.2), (-0.2, 0.3)])
def test_ramp_charge_white_two_windows_both_orders(weights):
    # disjoint windows of 15 and 25 us are independent under white noise
    windows = [(0.0, 15e-6, weights[0]), (17e-6, 25e-6, weights[1])]
    got = noise.ramp_charge_noise(F, np.full_like(F, 3.2e-26), 1e-7, windows)
    want = math.sqrt(sum(weight ** 2 * 3.2e-26 / (2 * 1e-14 * length) for _, length, weight in windows))
    assert abs(got - want) < 1e-3 * want


def test_ramp_charge_slow_noise_cancels_between_ramps():
    # noise far below 1/T moves both ramps alike, so opposite weights leave a twentieth of it
    slow = 1e-20 / F ** 2
    one = noise.ramp_charge_noise(F, slow, 1e-7, [(0.0, 20e-6, 1.0)])
    both = noise.ramp_charge_noise(F, slow, 1e-7, [(0.0, 20e-6, 1.0), (20e-6, 20e-6, -1.0)])
    assert abs(one - math.sqrt(1e-20 / 10) / 1e-7) < 0.05 * one
    assert both < 0.1 * one


def test_ramp_charge_scales_with_current():
    windows = [(0.0, 15e-6, 0.3), (17e-6, 25e-6, -0.2)]
    base = noise.ramp_charge_noise(F, np.full_like(F, 3.2e-26), 1e-7, windows)
    assert abs(noise.ramp_charge_noise(F, np.full_like(F, 3.2e-26), 2e-7, windows) - base / 2) < 1e-9 * base


@pytest.mark.parametrize("f, s_i, current, windows", [
    (F, np.full_like(F, -1e-26), 1e-7, [(0.0, 1e-5, 1.0)]),
    (F, np.full_like(F, 1e-26), 0.0, [(0.0, 1e-5, 1.0)]),
    (F, np.full_like(F, 1e-26), 1e-7, [(0.0, 0.0, 1.0)]),
    (F, np.full_like(F, 1e-26), 1e-7, []),
    (F[::-1], np.full_like(F, 1e-26), 1e-7, [(0.0, 1e-5, 1.0)]),
    (F, np.full(5, 1e-26), 1e-7, [(0.0, 1e-5, 1.0)]),
    (F, np.where(F > 1e3, np.nan, 1e-26), 1e-7, [(0.0, 1e-5, 1.0)]),
])
def test_ramp_charge_bad_input_raises(f, s_i, current, windows):
    with pytest.raises(ValueError):
        noise.ramp_charge_noise(f, s_i, current, windows)


# the terms of one period from flat spectra; T = 40 us, so 1/T = 25 kHz

TIMING = {"d": 0.6, "dvbe": 0.072, "vbe1": 0.45, "dd_dt": 0.0014, "period": 40e-6, "t1": 16e-6,
          "t2": 24e-6, "td1": 0.5e-6, "td2": 1.25e-6}
CAPS = {"c1": 3e-12, "c2": 33e-12}


def flat_terms(timing=TIMING):
    flat = lambda value: (F, np.full_like(F, value))
    return noise.crossing_terms(timing, flat(1e-15), flat(2e-16), flat(4e-16),
                                (F, np.full_like(F, 3.2e-26), 1e-7), CAPS, 125.0, 10.0)


def test_each_crossing_takes_its_own_band():
    # c1 up to 1/(2 td1) = 1 MHz, c2 up to 1/(2 td2) = 400 kHz
    terms = flat_terms()
    assert terms["c1"]["amplifier"] == pytest.approx(math.sqrt(1e-15 * (1e6 - 25e3)), rel=1e-9)
    assert terms["c2"]["amplifier"] == pytest.approx(math.sqrt(1e-15 * (4e5 - 25e3)), rel=1e-9)
    assert terms["slow"]["amplifier"] == pytest.approx(math.sqrt(1e-15 * (25e3 - 10)), rel=1e-9)
    assert terms["c1"]["node"] == pytest.approx(math.sqrt(2e-16 * (1e6 - 10)), rel=1e-9)
    assert terms["c2"]["node"] == pytest.approx(math.sqrt(4e-16 * (4e5 - 10)), rel=1e-9)


def test_crossing_bands_follow_their_delays_in_both_orders():
    swapped = flat_terms(dict(TIMING, td1=1.25e-6, td2=0.5e-6))
    assert swapped["c1"]["amplifier"] == pytest.approx(math.sqrt(1e-15 * (4e5 - 25e3)), rel=1e-9)
    assert swapped["c2"]["amplifier"] == pytest.approx(math.sqrt(1e-15 * (1e6 - 25e3)), rel=1e-9)


def test_ktc_terms_and_ib3_over_both_ramps():
    terms = flat_terms()
    assert terms["c2"]["ktc2"] == pytest.approx(noise.ktc_v(33e-12, 125.0))
    assert terms["c1"]["ktc1"] == pytest.approx(noise.ktc_v(3e-12, 125.0))

    # ramps of 15.5 and 22.75 us weighted t2 r1 / T^2 and -t1 r2 / T^2, then referred to the
    # C2 crossing by dVBE / (D (1 - D)) = 0.3 V
    ramp1, ramp2 = 15.5e-6, 22.75e-6
    weights = (24e-6 * ramp1 / 1.6e-9, -16e-6 * ramp2 / 1.6e-9)
    sigma_d = math.sqrt(sum(weight ** 2 * 3.2e-26 / (2 * 1e-14 * ramp)
                            for weight, ramp in zip(weights, (ramp1, ramp2))))
    assert terms["c2"]["ib3_ramps"] == pytest.approx(0.3 * sigma_d, rel=2e-3)
    assert "ib3_ramps" not in terms["c1"]


def test_terms_feed_the_sum():
    result = noise.per_period(flat_terms())
    assert set(result.referred["c2"]) == {"amplifier", "node", "ktc2", "ib3_ramps"}
    assert set(result.referred["c1"]) == {"amplifier", "node", "ktc1"}
    assert result.temp_noise_c > 0


@pytest.mark.parametrize("change", [{"td1": 16e-6}, {"td2": 0.0}, {"period": 0.0}])
def test_crossing_terms_bad_timing_raises(change):
    with pytest.raises(ValueError):
        flat_terms(dict(TIMING, **change))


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


# calibration decisions

def test_trial_noise_splits_a_flat_band():
    f = np.logspace(1, 7, 121)
    common, fresh = noise.trial_noise(f, np.full_like(f, 1e-14), 10.0, 24e-6, 20e-6, 3)
    assert common == pytest.approx(math.sqrt(1e-14 * (1 / 72e-6 - 10)), rel=1e-6)
    assert fresh == pytest.approx(math.sqrt(1e-14 * (1 / 40e-6 - 1 / 72e-6)), rel=1e-6)


@pytest.mark.parametrize("args", [(10.0, 24e-6, 30e-6, 3), (10.0, 24e-6, 20e-6, 0), (1e5, 24e-6, 20e-6, 3)])
def test_trial_noise_bad_input_raises(args):
    f = np.logspace(1, 7, 121)
    with pytest.raises(ValueError):
        noise.trial_noise(f, np.full_like(f, 1e-14), *args)


def test_single_vote_is_a_normal_tail():
    # one trial, no common part: a wrong decision at one sigma is 15.87 %
    assert noise.wrong_decision(10e-6, 0.0, 10e-6, 1) == pytest.approx(0.158655, abs=1e-5)
    assert noise.wrong_decision(0.0, 0.0, 10e-6, 1) == pytest.approx(0.5)


def test_majority_of_three_known_answer():
    p = 0.158655
    assert noise.wrong_decision(10e-6, 0.0, 10e-6, 3) == pytest.approx(3 * p ** 2 - 2 * p ** 3, abs=1e-5)


def test_common_noise_is_not_outvoted():
    # with the noise all common, three votes decide as one trial of that noise
    alone = noise.wrong_decision(10e-6, 10e-6, 1e-12, 3)
    assert alone == pytest.approx(0.158655, abs=2e-3)
    assert noise.wrong_decision(10e-6, 0.0, 10e-6, 3) < alone


@pytest.mark.parametrize("common, fresh", [(0.0, 10e-6), (5e-6, 10e-6), (10e-6, 5e-6)])
def test_distance_for_inverts_wrong_decision(common, fresh):
    distance = noise.distance_for(0.01, common, fresh, 3)
    assert noise.wrong_decision(distance, common, fresh, 3) == pytest.approx(0.01, rel=1e-3)


@pytest.mark.parametrize("call", [lambda: noise.wrong_decision(0.0, 0.0, 1e-6, 2),
                                  lambda: noise.wrong_decision(0.0, 0.0, 0.0, 3),
                                  lambda: noise.distance_for(0.6, 0.0, 1e-6, 3)])
def test_decision_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()
