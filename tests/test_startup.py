import math

import numpy as np
import pytest

from benches import startup
from lortherm import pwm

TPRE = 73.5e-6
FINAL = {"vbp": 0.72, "vbpc": 0.55, "vbn": 0.26, "vbd": 0.81, "vbe1": 0.61}


def grid(stop=90e-6, step=10e-9):
    return np.arange(0.0, stop, step)


def pre_line(time, at=TPRE, supply=1.2):
    return np.where(time >= at, supply, 0.0)


def record(taus, start=0.0):
    """Lines approaching their final values as exponentials that start at start seconds."""
    time = grid()
    data = {"time": time, "pre": pre_line(time)}
    for line, final in FINAL.items():
        tau = taus.get(line)
        if tau is None:
            data[line] = np.full_like(time, final)
        else:
            data[line] = final - 0.1 * np.exp(-np.clip(time - start, 0, None) / tau)
    return data


def test_settle_time_of_an_exponential():
    time = grid()
    tau = 5e-6
    expected = tau * math.log(0.1 / startup.BAND)
    for sign in (1, -1):
        value = 0.6 + sign * 0.1 * np.exp(-time / tau)
        when, settled = startup.settle_time(time, value, 0.6, TPRE)
        assert settled
        assert when == pytest.approx(expected, abs=20e-9)


def test_settle_time_of_a_line_inside_from_the_start():
    time = grid()
    when, settled = startup.settle_time(time, np.full_like(time, 0.3), 0.3, TPRE)
    assert settled and when == 0.0


def test_line_still_settling_at_the_pre_set():
    time = grid()
    tau = 10e-6
    value = 0.6 + 0.1 * np.exp(-time / tau)
    when, settled = startup.settle_time(time, value, 0.6, 50e-6)
    assert not settled
    assert when == pytest.approx(tau * math.log(0.1 / startup.BAND), abs=20e-9)

    when, settled = startup.settle_time(time, value + 0.01, 0.6, 50e-6)
    assert not settled and when == pytest.approx(time[-1])


def test_settle_time_outside_the_record():
    time = grid()
    with pytest.raises(ValueError):
        startup.settle_time(time, np.zeros_like(time), 0.0, 95e-6)


def test_first_rise():
    time = grid()
    assert startup.first_rise(time, pre_line(time), 0.6) == pytest.approx(TPRE, abs=10e-9)
    with pytest.raises(ValueError):
        startup.first_rise(time, np.zeros_like(time), 0.6)
    with pytest.raises(ValueError):
        startup.first_rise(time, np.full_like(time, 1.2), 0.6)


def test_margin_from_the_slowest_line():
    powerup = record({"vbp": 2e-6, "vbpc": 3e-6, "vbn": 2e-6, "vbd": 4e-6, "vbe1": 8e-6}, start=10e-6)
    result, notes = startup.figures(powerup, record({}), 1.2)
    slowest = 10e-6 + 8e-6 * math.log(0.1 / startup.BAND)
    assert notes == []
    assert result["settle_vbe1_us"] == pytest.approx(slowest * 1e6, abs=0.02)
    assert result["settle_vbp_us"] == pytest.approx(10 + 2 * math.log(200), abs=0.02)
    assert result["margin_us"] == pytest.approx((TPRE - slowest) * 1e6, abs=0.03)
    assert result["margin_us"] == pytest.approx(21.11, abs=0.02)
    assert result["final_vbd_v"] == pytest.approx(0.81)


def test_unsettled_line_makes_the_margin_negative():
    powerup = record({"vbp": 2e-6, "vbd": 60e-6}, start=10e-6)
    result, notes = startup.figures(powerup, record({}), 1.2)
    assert result["margin_us"] < 0
    assert result["off_vbd_mv"] == pytest.approx(-100 * math.exp(-(TPRE - 0.2e-6 - 10e-6) / 60e-6), rel=1e-3)
    assert len(notes) == 1 and notes[0].startswith("vbd")


def test_a_settled_run_that_still_moves_gives_no_final_value():
    settled = record({"vbn": 30e-6})
    with pytest.raises(ValueError, match="vbn"):
        startup.figures(record({}), settled, 1.2)


def test_pre_sets_at_different_times_fail():
    settled = record({})
    settled["pre"] = pre_line(settled["time"], TPRE + 1e-6)
    with pytest.raises(ValueError, match="pre-set"):
        startup.figures(record({}), settled, 1.2)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("0 0 0 0.1\n1e-9 0 1e-9 0.1\n")
    with pytest.raises(ValueError):
        pwm.read_wrdata(path, startup.COLUMNS)
    with pytest.raises(ValueError):
        pwm.read_wrdata(tmp_path / "missing.dat", startup.COLUMNS)
