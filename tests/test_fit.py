import math
import subprocess
import sys
from pathlib import Path

import pytest

from lortherm.fit import residual

ROOT = Path(__file__).resolve().parents[1]
TEMPS = [0, 20, 60, 100, 125]


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "lortherm.fit", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def bowed(temp):
    # D = 0.45 + 0.0015 T + 1.5e-7 (T - 20)(T - 100); the line through 20 and 100 C has slope
    # 0.0015, so T_est - T = 1.5e-7 (T - 20)(T - 100) / 0.0015 = 1e-4 (T - 20)(T - 100)
    return 0.45 + 0.0015 * temp + 1.5e-7 * (temp - 20) * (temp - 100)


def from_residuals(errors):
    # line D = 0.48 + 0.0015 (T - 20) read at T + error returns exactly that error
    return [0.48 + 0.0015 * (temp + errors.get(temp, 0.0) - 20) for temp in TEMPS]


def test_linear_data_gives_zero():
    worst, errors = residual(TEMPS, [0.45 + 0.0015 * temp for temp in TEMPS])
    assert worst < 1e-12
    assert all(abs(error) < 1e-12 for error in errors)


def test_quadratic_bow():
    worst, errors = residual(TEMPS, [bowed(temp) for temp in TEMPS])

    # 1e-4 * (-20)(-100) = 0.2, 1e-4 * 40 * (-40) = -0.16, 1e-4 * 105 * 25 = 0.2625
    for got, want in zip(errors, [0.2, 0.0, -0.16, 0.0, 0.2625]):
        assert abs(got - want) < 1e-9
    assert abs(worst - 0.2625) < 1e-9


def test_percent_and_fraction_agree():
    fraction = residual(TEMPS, [bowed(temp) for temp in TEMPS])[0]
    percent = residual(TEMPS, [100 * bowed(temp) for temp in TEMPS])[0]
    assert abs(fraction - percent) < 1e-9


@pytest.mark.parametrize("errors, worst", [
    ({0: -0.7, 60: 0.3, 125: 0.1}, 0.7),
    ({0: 0.3, 60: -0.7, 125: 0.1}, 0.7),
    ({0: 0.7, 60: -0.3, 125: -0.1}, 0.7),
    ({0: -0.1, 60: -0.3, 125: 0.7}, 0.7),
])
def test_worst_is_by_magnitude(errors, worst):
    got, per_point = residual(TEMPS, from_residuals(errors))
    assert abs(got - worst) < 1e-9
    for temp, error in zip(TEMPS, per_point):
        assert abs(error - errors.get(temp, 0.0)) < 1e-9


def test_swapped_calibration_d_is_caught():
    duty = [bowed(temp) for temp in TEMPS]
    duty[1], duty[3] = duty[3], duty[1]
    worst, errors = residual(TEMPS, duty)

    # the line now falls from 0.6 at 20 C to 0.48 at 100 C: at 60 C D = 0.53976 reads as
    # 20 + (0.53976 - 0.6) * 80 / (-0.12) = 60.16 C, and at 0 C D = 0.4503 reads as 119.8 C
    assert abs(errors[2] - 0.16) < 1e-9
    assert abs(errors[0] - 119.8) < 1e-9
    assert worst > 100


def test_other_calibration_points():
    worst, errors = residual(TEMPS, [bowed(temp) for temp in TEMPS], cal=(0, 125))
    slope = (bowed(125) - bowed(0)) / 125
    want = [(bowed(temp) - bowed(0)) / slope - temp for temp in TEMPS]
    assert max(abs(got - expected) for got, expected in zip(errors, want)) < 1e-9
    assert abs(worst - max(abs(value) for value in want)) < 1e-9
    assert errors[2] < 0


@pytest.mark.parametrize("temps, duty, cal, message", [
    ([0, 20, 60, 125], [0.45, 0.48, 0.54, 0.64], (20, 100), "100"),
    ([0, 20, 20, 100], [0.45, 0.48, 0.48, 0.6], (20, 100), "exactly once"),
    ([0, 20, 100], [0.45, 0.5, 0.5], (20, 100), "equal D"),
    ([0, 20, 100], [0.45, 0.48], (20, 100), "duty cycles"),
    ([0, 20, 100], [math.nan, 0.48, 0.6], (20, 100), "NaN"),
    ([20, 100], [0.48, 0.6], (20, 100), "at least 3"),
])
def test_bad_input_raises(temps, duty, cal, message):
    with pytest.raises(ValueError, match=message):
        residual(temps, duty, cal)


def test_cli_pairs():
    result = run_cli(*[f"{temp}={bowed(temp)!r}" for temp in TEMPS])
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "residual_c = 0.262500"
    assert lines[1:] == ["residual_0c = 0.200000", "residual_20c = 0.000000",
                         "residual_60c = -0.160000", "residual_100c = 0.000000",
                         "residual_125c = 0.262500"]


def test_cli_file(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("# T D\n" + "".join(f"{temp} {bowed(temp)!r}\n" for temp in TEMPS))
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "residual_c = 0.262500"


def test_cli_errors(tmp_path):
    result = run_cli("0=0.45", "20=0.48", "60=abc", "100=0.6")
    assert result.returncode != 0
    assert "bad point" in result.stderr

    result = run_cli(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "neither" in result.stderr
