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
    found, lengths = pwm.duty_periods(time, p, cases.VDD)
    assert len(found) == len(periods)
    assert np.max(np.abs(np.array(found) - duty)) < 1e-4
    assert np.max(np.abs(np.array(lengths) - periods)) < 1e-9


def test_typical_case_per_period():
    time, p, done, expected = cases.case(cases.TYPICAL)
    start = pwm.first_crossing(time, done, cases.VDD)

    # done is a tanh step centred on its time, so 0.6 of the supply comes atanh(0.2) tau late
    assert abs(start - cases.TYPICAL["done"] - np.arctanh(0.2) * cases.TAU) < 1e-9

    # the stray pulse before done would add a period near D = 0.1 if it counted
    found = pwm.duty_cycles(time, p, cases.VDD, start)
    assert len(found) == len(expected) == 9
    assert np.max(np.abs(np.array(found) - expected)) < 1e-4


def test_edges_are_not_exchanged():
    # 0.6 and 0.4 of the supply sit atanh(0.2) tau after the centre of a tanh edge
    rises, falls = [10e-6, 50e-6], [30e-6, 75e-6]
    time = cases.sample_times(rises + falls, 90e-6)
    rising, falling = pwm.edges(time, cases.pwm_level(time, rises, falls), cases.VDD)
    late = np.arctanh(0.2) * cases.TAU
    assert np.allclose(rising, np.array(rises) + late, rtol=0, atol=1e-9)
    assert np.allclose(falling, np.array(falls) + late, rtol=0, atol=1e-9)


def test_inverted_waveform_gives_one_minus_d():
    time, p = constant_duty(0.4, [40e-6] * 6)
    inverted = pwm.duty_cycles(time, cases.VDD - p, cases.VDD)
    assert len(inverted) >= 5
    assert np.max(np.abs(np.array(inverted) - 0.6)) < 1e-4


def test_waveform_starting_high_skips_first_fall():
    time, p = constant_duty(0.4, [40e-6] * 4)
    start = 15e-6 + 10e-6
    assert p[np.searchsorted(time, start)] > 1.0
    found = pwm.duty_cycles(time, p, cases.VDD, start)
    assert len(found) == 3
    assert np.max(np.abs(np.array(found) - 0.4)) < 1e-4


def test_thresholds_follow_the_supply():
    periods = [35e-6, 45e-6, 38e-6]
    time, p = constant_duty(0.6, periods)
    symmetric = pwm.duty_cycles(time, p, cases.VDD)
    assert np.allclose(symmetric, 0.6, rtol=0, atol=1e-4)

    # the same record read against a supply twice as high puts both thresholds above the
    # swing, so the line is stuck low
    with pytest.raises(pwm.StuckError, match="stuck low"):
        pwm.duty_cycles(time, p, 2 * cases.VDD)

    # against a supply of 1.6 times the swing, rising edges are taken at 0.96 and falling
    # edges at 0.64 of the swing, atanh(0.92) tau after and atanh(0.28) tau before the
    # centre. The sparse samples on the curved part of the edge add about a fifth to that.
    late = np.array(pwm.duty_cycles(time, p, 1.6 * cases.VDD))
    narrowing = (np.arctanh(0.92) + np.arctanh(0.28)) * cases.TAU
    assert np.allclose(0.6 - late, 1.2 * narrowing / np.array(periods), rtol=0.1, atol=0)


def test_supply_column_per_sample():
    # a supply column that steps from 1.2 to 1.8 V halfway moves the thresholds with it
    time, p = constant_duty(0.6, [40e-6] * 6)
    supply = np.where(time < 100e-6, cases.VDD, 1.5 * cases.VDD)
    found = pwm.duty_cycles(time, p, supply)
    assert np.allclose(found[:2], 0.6, rtol=0, atol=1e-4)
    assert np.all(np.array(found[-2:]) < 0.6 - 1e-4)


@pytest.mark.parametrize("supply", [0.0, -1.2, np.nan, np.full(7, 1.2)])
def test_bad_supply_raises(supply):
    time, p = constant_duty(0.6, [40e-6] * 3)
    with pytest.raises(ValueError, match="supply"):
        pwm.duty_cycles(time, p, supply)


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


# overshoot, glitches and a stuck line

@pytest.mark.parametrize("first, second", [(0.55, 0.45), (0.45, 0.55)])
def test_overshoot_keeps_d(first, second):
    # 5 ns to 2.4 V on every rising edge of a 1.14 V line; a threshold midway between the
    # extremes would sit above the settled high level
    time, p, done, expected = cases.overshoot_case(first, second)
    assert p.max() > 2.3
    result = pwm.measure(time, p, 1.14, done, 11)
    assert result["periods"] == 11
    found = pwm.duty_cycles(time, p, 1.14, pwm.first_crossing(time, done, 1.14))
    assert np.max(np.abs(np.array(found) - expected)) < 1e-4
    assert abs(result["d_min_pct"] - 45) < 1e-2 and abs(result["d_max_pct"] - 55) < 1e-2
    assert abs(result["d_pct"] - 100 * np.mean(expected)) < 1e-2


def test_undershoot_on_falling_edges_keeps_d():
    time, p, done, expected = cases.overshoot_case(0.55, 0.45, overshoot=(5e-9, 2.4))
    falls = cases.pwm_edges(20e-6, *cases.two_duty(0.55, 0.45)[:2])[1]
    for fall in falls:
        p -= cases.bump(time, fall + 3 * cases.TAU, 5e-9, 1.14)
    found = pwm.duty_cycles(time, p, 1.14, pwm.first_crossing(time, done, 1.14))
    assert np.max(np.abs(np.array(found) - expected)) < 1e-4


@pytest.mark.parametrize("width", [2e-9, 5e-9, 9e-9])
@pytest.mark.parametrize("phase, kind", [(0.3, "low"), (0.8, "high")])
def test_full_swing_glitch_raises(width, phase, kind):
    # a dip inside t2 or a spike inside t1 of the fourth period, which starts with 22 us high
    at = 20e-6 + 15e-6 + 3 * cases.PERIOD + phase * cases.PERIOD
    time, p, done, _ = cases.glitch_case(at, width, duty=0.55)
    with pytest.raises(pwm.GlitchError, match=f"glitch: a {width * 1e9:.3g} ns {kind} pulse"):
        pwm.measure(time, p, cases.VDD, done, 8)


def test_glitch_before_done_is_ignored():
    time, p, done, expected = cases.glitch_case(10e-6, 5e-9, duty=0.55)
    found = pwm.duty_cycles(time, p, cases.VDD, pwm.first_crossing(time, done, cases.VDD))
    assert len(found) == 11
    assert np.max(np.abs(np.array(found) - expected)) < 1e-4


@pytest.mark.parametrize("kind", ["high", "low"])
def test_minimum_width_both_sides(kind):
    # pulses of 1.2 and 0.8 times the minimum width, in t2 (high) or t1 (low)
    lows, highs = [15e-6] + [30e-6] * 4, [30e-6] * 5
    for factor, passes in ((1.2, True), (0.8, False)):
        width = factor * 2e-6
        if kind == "high":
            trial_highs, trial_lows = [width] * 5, lows
        else:
            trial_highs, trial_lows = highs, [15e-6] + [width] * 4
        time, p, done = cases.shaped(trial_lows, trial_highs)
        if passes:
            assert len(pwm.duty_cycles(time, p, cases.VDD, 20e-6, min_width=2e-6)) == 4
        else:
            with pytest.raises(pwm.GlitchError, match=f"{kind} pulse"):
                pwm.duty_cycles(time, p, cases.VDD, 20e-6, min_width=2e-6)


@pytest.mark.parametrize("level, where", [(0.0, "low"), (cases.VDD, "high"), (cases.VDD / 2, "between")])
def test_stuck_line_raises(level, where):
    # 1 uV of noise on a constant line once counted as dozens of periods
    time, p, done = cases.stuck(level)
    with pytest.raises(pwm.StuckError, match=f"stuck {where}"):
        pwm.measure(time, p, cases.VDD, done, 8)


def test_line_that_stops_after_done_is_stuck():
    time, p, done, _ = cases.case(cases.TYPICAL)
    held = np.where(time > cases.TYPICAL["done"], 0.0, p)
    with pytest.raises(pwm.StuckError, match="stuck low"):
        pwm.duty_cycles(time, held, cases.VDD, pwm.first_crossing(time, done, cases.VDD))


@pytest.mark.parametrize("first, second", [(0.55, 0.45), (0.45, 0.55)])
def test_microvolt_noise_on_a_real_pwm_changes_nothing(first, second):
    time, p, done, expected = cases.overshoot_case(first, second, vdd=cases.VDD, overshoot=None)
    p = p + 1e-6 * np.random.default_rng(3).standard_normal(p.size)
    found = pwm.duty_cycles(time, p, cases.VDD, pwm.first_crossing(time, done, cases.VDD))
    assert np.max(np.abs(np.array(found) - expected)) < 1e-4


# truncation

def test_partial_last_period_is_not_counted():
    time, p, done, expected = cases.case(cases.TYPICAL)
    rises, falls = cases.pwm_edges(cases.TYPICAL["done"], cases.TYPICAL["lows"], cases.TYPICAL["highs"])

    # end halfway through the t2 of the sixth period
    keep = time < 0.5 * (rises[5] + falls[5])
    found = pwm.duty_cycles(time[keep], p[keep], cases.VDD, pwm.first_crossing(time, done, cases.VDD))
    assert len(found) == 5
    assert np.max(np.abs(np.array(found) - expected[:5])) < 1e-4


def test_too_few_periods_raise():
    time, p, done, _ = cases.case(cases.SHORT)
    start = pwm.first_crossing(time, done, cases.VDD)
    assert len(pwm.require_periods(time, p, cases.VDD, 5, start)[0]) == 5
    with pytest.raises(ValueError, match="truncated: found 5 of 8 periods"):
        pwm.require_periods(time, p, cases.VDD, 8, start)
    with pytest.raises(ValueError, match="truncated: found 5 of 8 periods"):
        pwm.measure(time, p, cases.VDD, done, 8)


def test_done_never_rising_raises():
    time, p, _, _ = cases.case(cases.TYPICAL)
    with pytest.raises(ValueError, match="never rises"):
        pwm.measure(time, p, cases.VDD, np.zeros_like(time))


# reading wrdata

def test_committed_cases_match_generator():
    for name, time, columns in cases.records():
        names = ["p", "done", "vddd"][:len(columns)]
        data = pwm.read_wrdata(CASES / f"{name}.dat", names)
        assert np.allclose(data["time"], time, rtol=1e-8, atol=0)
        for column, values in zip(names, columns):
            assert np.allclose(data[column], values, rtol=0, atol=1e-8), (name, column)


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
                     "--columns", "p,done", "--periods", "8", "--vdd", "1.2")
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
    result = run_cli(CASES / "short.dat", "--done", "done", "--columns", "p,done", "--vdd", "1.2")
    assert result.returncode != 0
    assert result.stdout == "periods = 5\n"
    assert "truncated: found 5 of 8 periods" in result.stderr


def test_cli_missing_and_garbled(tmp_path):
    result = run_cli(tmp_path / "absent.dat", "--done", "done", "--columns", "p,done", "--vdd", "1.2")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr

    path = corrupt(tmp_path, BAD_FILES["garbled"][0])
    result = run_cli(path, "--done", "done", "--columns", "p,done", "--vdd", "1.2")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_cli_unknown_column():
    result = run_cli(CASES / "typical.dat", "--done", "flag", "--columns", "p,done", "--vdd", "1.2")
    assert result.returncode != 0
    assert "flag" in result.stderr


def test_cli_overshoot_with_supply_column():
    result = run_cli(CASES / "overshoot.dat", "--signal", "p", "--done", "done", "--supply", "vddd",
                     "--columns", "p,done,vddd", "--periods", "11")
    assert result.returncode == 0, result.stderr
    values = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert values["periods"] == 11
    assert abs(values["d_min_pct"] - 45) < 1e-3 and abs(values["d_max_pct"] - 55) < 1e-3
    assert abs(values["d_pct"] - 100 * (5 * 0.55 + 6 * 0.45) / 11) < 1e-3


@pytest.mark.parametrize("name, message", [("glitch", "glitch: a 5 ns high pulse"), ("stuck", "stuck low")])
def test_cli_rejects_bad_waveforms(name, message):
    # --report-short lets only a clean record with too few periods through
    result = run_cli(CASES / f"{name}.dat", "--done", "done", "--supply", "vddd",
                     "--columns", "p,done,vddd", "--report-short")
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_cli_needs_a_supply():
    result = run_cli(CASES / "typical.dat", "--done", "done", "--columns", "p,done")
    assert result.returncode != 0
    assert "--supply" in result.stderr


def test_cli_supply_column_missing():
    result = run_cli(CASES / "typical.dat", "--done", "done", "--columns", "p,done", "--supply", "vddd")
    assert result.returncode == 1
    assert "vddd" in result.stderr
