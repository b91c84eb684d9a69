import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lortherm import pwm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "lortherm.pwm", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def constant_duty(duty, periods, first_low=15e-6, tail=5e-6):
    """Waveform with the same D in periods of the given lengths, done at 0."""
    highs = [duty * period for period in periods] + [duty * periods[-1]]
    lows = [first_low] + [(1 - duty) * period for period in periods]
    rises, falls = cases.pwm_edges(0.0, lows, highs)
    time = cases.sample_times(rises + falls, falls[-1] + tail)
    return time, cases.pwm_level(time, rises, falls)


# known duty cycles

@pytest.mark.parametrize("duty", [0.4, 0.6])
def test_known_duty_unequal_periods(duty):
    periods = [30e-6, 41e-6, 36e-6, 47e-6, 33e-6, 39e-6]
    time, p = constant_duty(duty, periods)
    found, lengths = pwm.duty_periods(time, p)
    assert len(found) == len(periods)
    assert np.max(np.abs(np.array(found) - duty)) < 1e-4
    assert np.max(np.abs(np.array(lengths) - periods)) < 1e-9


def test_typical_case_per_period():
    time, p, done, expected = cases.case(cases.TYPICAL)
    start = pwm.first_crossing(time, done)
    assert abs(start - cases.TYPICAL["done"]) < 1e-9

    # the stray pulse before done would add a period near D = 0.1 if it counted
    found = pwm.duty_cycles(time, p, start)
    assert len(found) == len(expected) == 9
    assert np.max(np.abs(np.array(found) - expected)) < 1e-4


def test_edges_are_not_exchanged():
    rises, falls = [10e-6, 50e-6], [30e-6, 75e-6]
    time = cases.sample_times(rises + falls, 90e-6)
    rising, falling = pwm.edges(time, cases.pwm_level(time, rises, falls), 0.6)
    assert np.allclose(rising, rises, rtol=0, atol=1e-9)
    assert np.allclose(falling, falls, rtol=0, atol=1e-9)


def test_inverted_waveform_gives_one_minus_d():
    time, p = constant_duty(0.4, [40e-6] * 6)
    inverted = pwm.duty_cycles(time, cases.VDD - p)
    assert len(inverted) >= 5
    assert np.max(np.abs(np.array(inverted) - 0.6)) < 1e-4


def test_waveform_starting_high_skips_first_fall():
    time, p = constant_duty(0.4, [40e-6] * 4)
    start = 15e-6 + 10e-6
    assert p[np.searchsorted(time, start)] > 1.0
    found = pwm.duty_cycles(time, p, start)
    assert len(found) == 3
    assert np.max(np.abs(np.array(found) - 0.4)) < 1e-4


def test_explicit_threshold():
    time, p = constant_duty(0.6, [35e-6, 45e-6, 38e-6])
    middle = pwm.duty_cycles(time, p, threshold=0.6)
    assert np.allclose(middle, pwm.duty_cycles(time, p), rtol=0, atol=1e-12)

    # a quarter-swing threshold meets the tanh edges atanh(0.5) tau early and late, and the
    # sparse samples on the curved part of the edge add about 10 % to that
    low = np.array(pwm.duty_cycles(time, p, threshold=0.3))
    widening = 2 * np.arctanh(0.5) * cases.TAU
    assert np.allclose(low - 0.6, widening / np.array([35e-6, 45e-6, 38e-6]), rtol=0.2, atol=0)


# swapped or non-alternating edges

def test_exchanged_edge_lists_do_not_pass_as_d():
    rising = [10.0, 50.0, 90.0, 130.0]
    falling = [26.0, 66.0, 106.0, 146.0]
    found = [(fall - rise) / (end - rise) for rise, fall, end in pwm.periods_from_edges(rising, falling)]
    assert np.allclose(found, 0.4)
    swapped = pwm.periods_from_edges(falling, rising)
    assert np.allclose([(fall - rise) / (end - rise) for rise, fall, end in swapped], 0.6)


def test_two_falling_edges_in_a_period_raise():
    with pytest.raises(ValueError, match="alternate"):
        pwm.periods_from_edges([10.0, 50.0, 90.0], [20.0, 30.0, 66.0])


def test_missing_falling_edge_raises():
    with pytest.raises(ValueError, match="alternate"):
        pwm.periods_from_edges([10.0, 50.0, 90.0, 130.0], [26.0, 106.0])


def test_falling_edge_before_first_rise_is_ignored():
    periods = pwm.periods_from_edges([10.0, 50.0, 90.0], [4.0, 26.0, 66.0])
    assert periods == [(10.0, 26.0, 50.0), (50.0, 66.0, 90.0)]


# truncation

def test_partial_last_period_is_not_counted():
    time, p, done, expected = cases.case(cases.TYPICAL)
    rises, falls = cases.pwm_edges(cases.TYPICAL["done"], cases.TYPICAL["lows"], cases.TYPICAL["highs"])

    # end halfway through the t2 of the sixth period
    keep = time < 0.5 * (rises[5] + falls[5])
    found = pwm.duty_cycles(time[keep], p[keep], pwm.first_crossing(time, done))
    assert len(found) == 5
    assert np.max(np.abs(np.array(found) - expected[:5])) < 1e-4


def test_too_few_periods_raise():
    time, p, done, _ = cases.case(cases.SHORT)
    start = pwm.first_crossing(time, done)
    assert len(pwm.require_periods(time, p, 5, start)[0]) == 5
    with pytest.raises(ValueError, match="truncated: found 5 of 8 periods"):
        pwm.require_periods(time, p, 8, start)
    with pytest.raises(ValueError, match="truncated: found 5 of 8 periods"):
        pwm.measure(time, p, done, 8)


def test_done_never_rising_raises():
    time, p, _, _ = cases.case(cases.TYPICAL)
    with pytest.raises(ValueError, match="never rises"):
        pwm.measure(time, p, np.zeros_like(time))


# reading wrdata

def test_committed_cases_match_generator():
    for name, spec in (("typical", cases.TYPICAL), ("short", cases.SHORT)):
        time, p, done, _ = cases.case(spec)
        data = pwm.read_wrdata(CASES / f"{name}.dat", ["p", "done"])
        assert np.allclose(data["time"], time, rtol=1e-8, atol=0)
        assert np.allclose(data["p"], p, rtol=0, atol=1e-8)
        assert np.allclose(data["done"], done, rtol=0, atol=1e-8)


def corrupt(tmp_path, change):
    lines = (CASES / "typical.dat").read_text().splitlines(keepends=True)
    path = tmp_path / "bad.dat"
    path.write_text("".join(change(lines)))
    return path


def swap_rows(lines):
    lines[40], lines[41] = lines[41], lines[40]
    return lines


BAD_FILES = {
    "empty": (lambda lines: [], "no data"),
    "blank": (lambda lines: ["\n", "   \n"], "no data"),
    "garbled": (lambda lines: lines[:50] + [" 1.2e-05  0.3x  1.2e-05  0.0\n"] + lines[50:],
                "not a number"),
    "short row": (lambda lines: lines[:50] + [lines[50].split(maxsplit=1)[1]] + lines[51:],
                  "columns"),
    "nan": (lambda lines: lines[:50] + [lines[50].replace(lines[50].split()[1], "nan", 1)]
            + lines[51:], "NaN"),
    "time reversed": (swap_rows, "strictly increasing"),
    "time repeated": (lambda lines: lines[:60] + [lines[59]] + lines[60:], "strictly increasing"),
}


@pytest.mark.parametrize("name", BAD_FILES)
def test_bad_files_raise(tmp_path, name):
    change, message = BAD_FILES[name]
    with pytest.raises(ValueError, match=message):
        pwm.read_wrdata(corrupt(tmp_path, change), ["p", "done"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        pwm.read_wrdata(tmp_path / "absent.dat", ["p"])


def test_wrong_column_count_for_names_raises():
    with pytest.raises(ValueError, match="columns"):
        pwm.read_wrdata(CASES / "typical.dat", ["p", "done", "extra"])


# command line

def test_cli_typical():
    result = run_cli(CASES / "typical.dat", "--signal", "p", "--done", "done",
                     "--columns", "p,done", "--periods", "8")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "periods", "d_pct", "d_min_pct", "d_max_pct", "period_us", "t1_us", "t2_us"]
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}

    lows, highs = cases.TYPICAL["lows"], cases.TYPICAL["highs"]
    expected = cases.expected_duty(lows, highs)[:8]
    assert values["periods"] == 9
    assert abs(values["d_pct"] - 100 * np.mean(expected)) < 1e-4
    assert abs(values["d_min_pct"] - 100 * min(expected)) < 1e-4
    assert abs(values["d_max_pct"] - 100 * max(expected)) < 1e-4
    assert abs(values["t2_us"] - 1e6 * np.mean(highs[:8])) < 1e-4
    assert abs(values["t1_us"] - 1e6 * np.mean(lows[1:9])) < 1e-4
    assert abs(values["period_us"] - values["t1_us"] - values["t2_us"]) < 1e-5


def test_cli_truncated_reports_count():
    result = run_cli(CASES / "short.dat", "--done", "done", "--columns", "p,done")
    assert result.returncode != 0
    assert result.stdout == "periods = 5\n"
    assert "truncated: found 5 of 8 periods" in result.stderr


def test_cli_missing_and_garbled(tmp_path):
    result = run_cli(tmp_path / "absent.dat", "--done", "done", "--columns", "p,done")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr

    path = corrupt(tmp_path, BAD_FILES["garbled"][0])
    result = run_cli(path, "--done", "done", "--columns", "p,done")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_cli_unknown_column():
    result = run_cli(CASES / "typical.dat", "--done", "flag", "--columns", "p,done")
    assert result.returncode != 0
    assert "flag" in result.stderr
