import math

import pytest

from benches import model, model_records
from benches.frontend import SimulationError

C1 = 3e-12
M = 8.5


def runs(slope2_scale=1.0):
    """Block-run figures at four temperatures with a known VBE1(T) and dVBE."""
    truth = {"VG0": 1.17, "VBE1_R": 0.61, "ETA": 3.2}
    found = {}
    for temp in model.TEMPERATURES:
        vbe1 = model.vbe1_of(truth, temp)
        dvbe = model.K_OVER_Q * (temp + 273.15) * math.log(8)
        slope1, slope2 = 0.97 * 100e-9 / C1, slope2_scale * 0.99 * 100e-9 / (M * C1)
        found[temp] = {
            "vbe1": vbe1, "dvbe": dvbe, "slope1": slope1, "slope2": slope2,
            "ramp1": vbe1 / slope1 + 50e-9, "ramp2": dvbe / slope2 - 80e-9,
            "phase1": vbe1 / slope1 + 1.2e-6, "phase2": dvbe / slope2 + 2.6e-6,
            "trip0": -5e-3, "trip63": 5.2e-3, "code": 31,
        }
    return truth, found


def test_vbe1_fit_recovers_its_parameters():
    truth, found = runs()
    params = model.fit_vbe1(model.TEMPERATURES, [found[t]["vbe1"] for t in model.TEMPERATURES])
    for key, value in truth.items():
        assert params[key] == pytest.approx(value, rel=1e-9)


def test_fit_gives_back_each_phase():
    _, found = runs()
    params = model.fit(model.TEMPERATURES, found, C1, M)
    for temp in model.TEMPERATURES:
        p = params[temp]
        vth = p["VOS"] + (p["HOLD_CODE"] - 31.5) * p["STEP"]
        t1 = (model.vbe1_of(p, temp) + vth - p["V1_0"]) / (p["K1"] * 100e-9 / C1) + p["TD1"]
        dvbe = model.K_OVER_Q * (temp + 273.15) * math.log(p["RATIO"])
        t2 = (dvbe + vth - p["V2_0"]) / (p["K2"] * 100e-9 / (M * C1)) + p["TD2"]
        assert t1 == pytest.approx(found[temp]["phase1"], rel=1e-9)
        assert t2 == pytest.approx(found[temp]["phase2"], rel=1e-9)
        assert p["RATIO"] == pytest.approx(8, rel=1e-9)
        assert p["STEP"] == pytest.approx(10.2e-3 / 63)
        assert p["K1"] == pytest.approx(0.97)


def test_fit_needs_every_figure():
    _, found = runs()
    del found[100]["slope2"]
    with pytest.raises(KeyError):
        model.fit(model.TEMPERATURES, found, C1, M)


@pytest.mark.parametrize("scale", [0.8, 1.6])
def test_model_duty_cycle_known_answer(tmp_path, scale):
    # C2's ramp slower or faster, so D lands on either side of the other case
    _, found = runs(scale)
    params = model.fit(model.TEMPERATURES, found, C1, M)[20]
    result = model.simulate(params, tmp_path)
    expected = 100 * found[20]["phase2"] / (found[20]["phase1"] + found[20]["phase2"])
    assert result["d_pct"] == pytest.approx(expected, abs=1e-4)
    assert result["trim_code"] == 31
    assert result["cal_cycles"] == 305


def test_model_search_rounds_to_the_trip_point(tmp_path):
    _, found = runs()
    params = dict(model.fit(model.TEMPERATURES, found, C1, M)[20], HOLD_CODE=-1, STEP=0.2e-3, VOS=1.15e-3)
    # VTH = 0 at code 31.5 - 1.15 / 0.2 = 25.75, so the nearest code is 26
    assert model.simulate(params, tmp_path)["trim_code"] == 26


def test_model_with_an_unknown_parameter_fails(tmp_path):
    _, found = runs()
    params = dict(model.fit(model.TEMPERATURES, found, C1, M)[20], NO_SUCH=1.0)
    with pytest.raises(SimulationError):
        model.simulate(params, tmp_path)


def test_model_whose_phase_never_ends_fails(tmp_path):
    # a delay far below zero leaves cmp falling without a decision, so PWM never toggles
    _, found = runs()
    params = dict(model.fit(model.TEMPERATURES, found, C1, M)[20], TD1=-1.0)
    with pytest.raises(SimulationError):
        model.simulate(params, tmp_path)


def test_parameters_between_fitted_temperatures():
    params = {str(t): {"VG0": 1.17, "K1": 1 + t / 1000, "K2": 1.0, "V1_0": 0.0, "V2_0": 0.0, "TD1": t * 1e-9,
                       "TD2": 2e-6, "STEP": 0.2e-3, "VOS": 0.0, "HOLD_CODE": 30} for t in (0, 20, 100, 125)}
    middle = model_records.at(params, 60)
    assert middle["K1"] == pytest.approx(1.06)
    assert middle["TD1"] == pytest.approx(60e-9)
    assert middle["VG0"] == 1.17
    assert middle["HOLD_CODE"] == -1
    assert middle["TEMP_C"] == 60


def test_untrimmed_sigma_from_the_seed_logs(tmp_path):
    offsets = [1.0 if n % 2 else -1.0 for n in range(30)]
    for n, value in enumerate(offsets, 1):
        folder = tmp_path / f"signoff/lortherm-pwm/spec/offset/tt_sample_{n}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"trim_code = 3.2e+01\nuntrimmed_mv = {value:.4e}\n")
    assert model_records.untrimmed_sigma(tmp_path) == pytest.approx(1e-3 * (30 / 29) ** 0.5)


def test_untrimmed_sigma_needs_thirty_seeds(tmp_path):
    folder = tmp_path / "signoff/lortherm-pwm/spec/offset/tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("untrimmed_mv = 1.0\n")
    with pytest.raises(RuntimeError):
        model_records.untrimmed_sigma(tmp_path)
    (folder / "run.log").write_text("untrimmed_mv = garbled\n")
    with pytest.raises(RuntimeError):
        model_records.untrimmed_sigma(tmp_path)
