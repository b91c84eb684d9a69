import copy
import json
import math
from pathlib import Path

import pytest

from benches import model, model_corner, model_records
from benches.frontend import SimulationError

CASE = Path(__file__).parent / "cases" / "model_blocks_tt.json"


def recorded():
    data = json.loads(CASE.read_text())
    return {int(temp): run for temp, run in data["runs"].items()}, data


def held_duty(runs, tmp_path, temp=20):
    params = model.fit(model.TEMPERATURES, runs)[temp]
    code = json.loads(CASE.read_text())["codes"][str(temp)]
    return model.simulate(dict(params, HOLD_CODE=code), tmp_path)["d_pct"]


def equations(params, temp, code):
    """t1 and t2 of the model's equations, written out here on their own."""
    kelvin = temp + 273.15
    vth = params["VOS"] + (code - 31.5) * params["STEP"]
    dvbe = model.K_OVER_Q * kelvin * (math.log(params["RATIO"]) + params["RATIO_TC"] * (kelvin - model.TR))
    c2 = model.design_ratio() * params["C1"]
    share = model.K_OVER_Q * kelvin * math.log(1 + params["CL2"] / c2)
    t1 = (model.vbe1_of(params, temp) + params["DV1"] + vth - params["V1_0"]) * (params["C1"] + params["CL1"]) \
        / params["IC1"] + params["TD1"]
    t2 = (dvbe + share + params["DV2"] + vth - params["V2_0"]) * (c2 + params["CL2"]) / params["IC2"] + params["TD2"]
    return t1, t2


def test_recorded_fit_gives_the_recorded_duty_cycle(tmp_path):
    runs, data = recorded()
    params = model.fit(model.TEMPERATURES, runs)[20]
    t1, t2 = equations(params, 20, data["codes"]["20"])
    assert 100 * t2 / (t1 + t2) == pytest.approx(data["d_model_pct"]["20"], abs=2e-3)
    assert held_duty(runs, tmp_path) == pytest.approx(data["d_model_pct"]["20"], abs=2e-3)


@pytest.mark.parametrize("key, scale", [("c1", 2.0), ("dvbe", 1.1), ("vbe1", 1.05)])
def test_a_wrong_physical_input_moves_the_model(tmp_path, key, scale):
    runs, data = recorded()
    wrong = copy.deepcopy(runs)
    for run in wrong.values():
        run[key] *= scale
    assert abs(held_duty(wrong, tmp_path) - data["d_model_pct"]["20"]) > 0.05


def test_vbe1_fit_recovers_its_parameters():
    truth = {"VG0": 1.17, "VBE1_R": 0.61, "ETA": 3.2}
    params = model.fit_vbe1(model.TEMPERATURES, [model.vbe1_of(truth, t) for t in model.TEMPERATURES])
    for key, value in truth.items():
        assert params[key] == pytest.approx(value, rel=1e-9)


def test_q2_share_known_answer():
    # 1 % of the current past Q2 at 300 K: VT ln(1.01) = 0.2572 mV
    assert model.q2_share(300 - 273.15, 25e-12, 0.25e-12) == pytest.approx(0.25716e-3, rel=1e-3)
    assert model.q2_share(27, 25e-12, 0.0) == 0


def test_loads_beside_the_drawn_capacitors():
    runs, _ = recorded()
    run = dict(runs[20], ic1=100e-9, slope1=100e-9 / 3.2e-12, c1=3e-12, ic2=100e-9, slope2=100e-9 / 25.7e-12,
               c2=25.5e-12)
    local = model.local(run)
    assert local["CL1"] == pytest.approx(0.2e-12, rel=1e-6)
    assert local["CL2"] == pytest.approx(0.2e-12, rel=1e-6)


def test_fit_needs_every_figure():
    runs, _ = recorded()
    del runs[100]["slope2"]
    with pytest.raises(KeyError):
        model.fit(model.TEMPERATURES, runs)


def test_garbled_figure_fails():
    runs, _ = recorded()
    runs[20]["ic1"] = "garbled"
    with pytest.raises(TypeError):
        model.fit(model.TEMPERATURES, runs)


def test_corner_parameters_pin_vbe1(tmp_path):
    runs, data = recorded()
    params = model_corner.params_at(20, runs[20])
    assert model.vbe1_of(params, 20) == pytest.approx(runs[20]["vbe1"], abs=1e-12)
    kelvin = 20 + 273.15
    assert model.K_OVER_Q * kelvin * math.log(params["RATIO"]) == pytest.approx(runs[20]["dvbe"], rel=1e-12)
    duty = model.simulate(dict(params, HOLD_CODE=data["codes"]["20"]), tmp_path)["d_pct"]
    assert duty == pytest.approx(data["d_model_pct"]["20"], abs=0.02)


def test_model_search_rounds_to_the_trip_point(tmp_path):
    runs, _ = recorded()
    params = dict(model.fit(model.TEMPERATURES, runs)[20], HOLD_CODE=-1, STEP=0.2e-3, VOS=1.15e-3)
    # VTH = 0 at code 31.5 - 1.15 / 0.2 = 25.75, so the nearest code is 26
    assert model.simulate(params, tmp_path)["trim_code"] == 26


def test_model_with_an_unknown_parameter_fails(tmp_path):
    runs, _ = recorded()
    params = dict(model.fit(model.TEMPERATURES, runs)[20], NO_SUCH=1.0)
    with pytest.raises(SimulationError):
        model.simulate(params, tmp_path)


def test_model_whose_phase_never_ends_fails(tmp_path):
    # a delay far below zero leaves cmp falling without a decision, so PWM never toggles
    runs, _ = recorded()
    params = dict(model.fit(model.TEMPERATURES, runs)[20], TD1=-1.0)
    with pytest.raises(SimulationError):
        model.simulate(params, tmp_path)


def test_parameters_between_fitted_temperatures():
    params = {t: {"VG0": 1.17, "IC1": 1e-7 * (1 + t / 1000), "TD1": t * 1e-9, **{key: 0.0 for key in model.PER_TEMPERATURE
                                                                                  if key not in ("IC1", "TD1")}}
              for t in model.TEMPERATURES}
    middle = model.at(params, 60)
    assert middle["IC1"] == pytest.approx(1.06e-7)
    assert middle["TD1"] == pytest.approx(60e-9)
    assert middle["VG0"] == 1.17
    assert middle["TEMP_C"] == 60
    assert model_records.at({str(t): value for t, value in params.items()}, 60)["HOLD_CODE"] == -1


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
