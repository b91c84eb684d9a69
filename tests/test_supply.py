import numpy as np
import pytest

from benches import supply


def flop_waveforms(counts, sync0, reset_n, vddd=1.2):
    """Flip-flop outputs that hold each sample's state from 0.5 us before it to 0.5 us after."""
    time = np.linspace(0, len(counts) * 1e-6, 20 * len(counts) + 1)
    index = np.clip(((time - 0.4e-6 + 0.5e-6) // 1e-6).astype(int), 0, len(counts) - 1)
    data = {"time": time, "done": np.zeros_like(time),
            "sync0": vddd * np.array(sync0)[index], "reset_n": vddd * np.array(reset_n)[index]}
    for bit in range(6):
        data[f"count{bit}"] = vddd * ((np.array(counts)[index] >> bit) & 1)
    return data


def test_rtl_bench_counts_as_derived_by_hand(tmp_path):
    states = supply.rtl_states(tmp_path)
    assert len(states) == 6
    # reset released at 1 us; rising edges at 1.5 us (synchroniser), 2.5 us (reset_n), then
    # one count an edge from 3.5 us, so two by the sample at 5.4 us
    assert states[0] == (0, 0, 0)
    assert states[1] == (0, 0, 0)
    assert states[2] == (1, 0, 0)
    assert states[3] == (1, 1, 0)
    assert states[4] == (1, 1, 1)
    assert states[5] == (1, 1, 2)


def test_parse_rtl_needs_every_sample_and_known_states():
    text = "sample 0 0 0 0\nsample 1 1 0 0\nsample 2 1 1 5\n"
    assert supply.parse_rtl(text, 3) == [(0, 0, 0), (1, 0, 0), (1, 1, 5)]
    with pytest.raises(ValueError):
        supply.parse_rtl(text, 4)
    with pytest.raises(ValueError):
        supply.parse_rtl("sample 0 x x x\n", 1)
    with pytest.raises(ValueError):
        supply.parse_rtl("", 1)


def test_transistor_states_read_the_count_lsb_first():
    counts = [0, 0, 1, 6, 37]
    data = flop_waveforms(counts, [0, 1, 1, 1, 1], [0, 0, 1, 1, 1])
    states = supply.transistor_states(data, [k * 1e-6 + 0.4e-6 for k in range(5)], 0.6)
    assert [state[2] for state in states] == counts
    assert states[1] == (1, 0, 0)
    with pytest.raises(ValueError):
        supply.transistor_states(data, [9e-6], 0.6)


def test_mismatches_in_both_orders():
    rtl = [(1, 1, 3), (1, 1, 4)]
    assert supply.mismatches([(1, 1, 3), (1, 1, 4)], rtl) == []
    assert supply.mismatches([(1, 1, 3), (1, 1, 5)], rtl) == [1]
    assert supply.mismatches(rtl, [(1, 1, 3), (1, 1, 5)]) == [1]
    with pytest.raises(ValueError):
        supply.mismatches(rtl[:1], rtl)


def test_total_adds_logic_to_the_calibration_current():
    result = supply.total({"idda_cal_ua": 2.27, "idda_pwm_ua": 2.13}, {"idd_logic_cal_ua": 0.66})
    assert result["idd_ua"] == pytest.approx(2.93)
    assert result["idda_pwm_ua"] == pytest.approx(2.13)
    with pytest.raises(ValueError):
        supply.total({"idda_cal_ua": 2.27}, {"idd_logic_cal_ua": 0.66})
    with pytest.raises(ValueError):
        supply.total({"idda_cal_ua": 2.27, "idda_pwm_ua": 2.13}, {"idd_logic_cal_ua": -0.66})
