import numpy as np
import pytest

from benches import frontend, noise as noise_bench


def test_flat_reads_project_includes_and_root(tmp_path):
    (tmp_path / "inner.spice").write_text("r1 a b 1k\n.model m d_cosim simulation=\"$ROOT/x.so\"\n")
    (tmp_path / "deck.sp").write_text("* title\n.include inner.spice\n.include /pdk/libs.tech/models.lib\nc1 a 0 1p\n.end\n")
    text = frontend.flat(tmp_path / "deck.sp")
    assert "r1 a b 1k" in text
    assert f'simulation="{frontend.ROOT}/x.so"' in text
    assert ".include /pdk/libs.tech/models.lib" in text
    assert "inner.spice" not in text


def test_body_drops_title_and_end(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\nr1 a 0 1k\n.end\n")
    assert [line for line in frontend.body(tmp_path / "deck.sp").split("\n") if line] == ["r1 a 0 1k"]


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\n.include nothere.spice\n")
    with pytest.raises(FileNotFoundError):
        frontend.flat(tmp_path / "deck.sp")


def test_header_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(frontend.SimulationError):
        frontend.header()


def test_run_reports_values_and_failures(tmp_path):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet out = v(b)\nprint out\n.endc\n"
    assert frontend.run(deck, tmp_path / "good", "d")["out"] == pytest.approx(0.75)
    with pytest.raises(frontend.SimulationError):
        frontend.run("* broken\nv1 a 0 1\nr1 a b nosuch\n.control\nop\n.endc\n", tmp_path / "bad", "d")


NETLIST = """.subckt sense VDDA VSSA VC1 VC2 VQ2
XC1 VC1 VSSA cap_cmim w=10u l=20u m=1
XC2a VC2 VQ2 cap_cmim w=10u l=10u m=1
XC2b VQ2 VC2 cap_cmim w=20u l=10u m=1
XCD VQ2 VSSA cap_cmim w=5u l=5u m=1
.ends
"""


def test_capacitance_sums_units_in_either_orientation(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert noise_bench.capacitance(path, "sense", "VC1", "VSSA") == pytest.approx(200 * 1.5e-15)
    assert noise_bench.capacitance(path, "sense", "VC2", "VQ2") == pytest.approx(300 * 1.5e-15)
    with pytest.raises(ValueError):
        noise_bench.capacitance(path, "sense", "VC1", "VQ2")
    with pytest.raises(ValueError):
        noise_bench.capacitance(path, "amp", "VC1", "VSSA")


def ramps(td1, td2, periods=6):
    """VC1 and VC2 crossing VBE1 = 0.6 V; each comparator edge follows after its own delay and
    hands the ramp over, as the front end does."""
    time = np.linspace(0, 400e-6, 400001)
    vc1, vc2 = np.zeros_like(time), np.full_like(time, 0.55)
    cmp, pwm = np.zeros_like(time), np.zeros_like(time)
    edge = 20e-6
    for _ in range(periods):
        c1_end = edge + 18e-6 + td1
        on = (time >= edge) & (time < c1_end)
        vc1[on] = 0.6 * (time[on] - edge) / 18e-6
        cmp[(time >= c1_end) & (time < c1_end + 0.3e-6)] = 1.2
        c2_end = c1_end + 20e-6 + td2
        on = (time >= c1_end) & (time < c2_end)
        vc2[on] = 0.55 + 0.05 * (time[on] - c1_end) / 20e-6
        pwm[on] = 1.2
        cmp[(time >= c2_end) & (time < c2_end + 0.3e-6)] = 1.2
        edge = c2_end
    done = np.where(time > 5e-6, 1.2, 0.0)
    return {"time": time, "vc1": vc1, "vc2": vc2, "vbe1": np.full_like(time, 0.6), "cmp": cmp, "pwm": pwm,
            "done": done, "vdda": np.full_like(time, 1.2), "vddd": np.full_like(time, 1.2)}


def test_crossing_delays_known_answer_both_orders():
    td1, td2 = noise_bench.crossing_delays(ramps(0.4e-6, 1.5e-6))
    assert td1 == pytest.approx(0.4e-6, abs=2e-8)
    assert td2 == pytest.approx(1.5e-6, abs=2e-8)
    td1, td2 = noise_bench.crossing_delays(ramps(1.5e-6, 0.4e-6))
    assert td1 == pytest.approx(1.5e-6, abs=2e-8)
    assert td2 == pytest.approx(0.4e-6, abs=2e-8)


def test_crossing_delays_need_enough_edges():
    with pytest.raises(ValueError):
        noise_bench.crossing_delays(ramps(0.4e-6, 1.5e-6, periods=2))


def test_crossing_delays_reject_a_comparator_glitch():
    data = ramps(0.4e-6, 1.5e-6)
    data["cmp"][(data["time"] >= 110e-6) & (data["time"] < 110.01e-6)] = 1.2
    with pytest.raises(ValueError, match="glitch"):
        noise_bench.crossing_delays(data)


def test_crossing_delays_take_thresholds_from_the_supplies():
    # CMP swinging to 0.5 V never reaches 0.6 of a 1.2 V VDDA, whatever its own extremes
    data = ramps(0.4e-6, 1.5e-6)
    data["cmp"] *= 0.5 / 1.2
    with pytest.raises(ValueError, match="too few ramp crossings"):
        noise_bench.crossing_delays(data)
    data["vdda"][:] = 0.8
    assert noise_bench.crossing_delays(data)[1] == pytest.approx(1.5e-6, abs=2e-8)


# trip point and gain of the comparator's sweep

def transfer(gain, trip, polarity=-1, step=1e-6):
    """AOUT as a tanh of the input with the given small-signal gain at its centre, CMP rising
    once AOUT has gone 40 % of the way from its start (the Schmitt's far threshold)."""
    vin = np.arange(-400e-6, 400e-6 + step / 2, step)
    swing = 1.2
    aout = 0.6 + polarity * 0.5 * swing * np.tanh(2 * gain * (vin - trip) / swing)
    cmp = np.where((aout - aout[0]) / (aout[-1] - aout[0]) >= 0.4, 1.2, 0.0)
    return vin, aout, cmp, np.full_like(vin, 1.2)


@pytest.mark.parametrize("polarity", [-1, 1])
def test_trip_and_gain_known_answer(polarity):
    vin, aout, cmp, vdda = transfer(2e4, 50e-6, polarity)
    trip, k = noise_bench.cmp_trip(vin, cmp, vdda)
    # 40 % of the way is tanh = -0.2 of the move, atanh(0.2) * 0.6 V / 2e4 before the centre,
    # where the gain is 0.96 of its peak
    centre_offset = np.arctanh(0.2) * 0.6 / 2e4
    assert trip == pytest.approx(50e-6 - centre_offset, abs=1.1e-6)
    gain = noise_bench.gain(vin, aout)
    gain_trip, gain_peak = np.interp(trip, vin, gain), gain.max()
    assert gain_peak == pytest.approx(2e4, rel=0.01)
    assert gain_trip == pytest.approx(2e4 * (1 - 0.2 ** 2), rel=0.05)
    start, stop = noise_bench.linear_window(vin, aout, k)
    assert start < trip < stop
    assert stop - start < 200e-6


def test_trip_needs_cmp_low_then_rising():
    vin, aout, cmp, vdda = transfer(2e4, 50e-6)
    with pytest.raises(ValueError, match="starts high"):
        noise_bench.cmp_trip(vin, 1.2 - cmp, vdda)
    with pytest.raises(ValueError, match="never rises"):
        noise_bench.cmp_trip(vin, np.zeros_like(cmp), vdda)


def test_core_body_opens_ib3_and_grounds_vssa():
    lines = noise_bench.core_body().split("\n")
    bias = [line for line in lines if line.lower().startswith("xbias")]
    sense = [line for line in lines if line.lower().startswith("xsense")]
    assert len(bias) == 1 and bias[0].split()[6] == "ib3_out"
    assert len(sense) == 1 and "IB3" in sense[0].split()
    assert not any("VSSA" in line for line in lines)
    assert bias[0].split()[2] == "0"


def test_vddd_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    with pytest.raises(frontend.SimulationError):
        noise_bench.vddd()


def test_trim_fixture_takes_a_nodeset():
    plain = noise_bench.trim_fixture()
    assert ".nodeset v(cmp)=0" in plain and ".control" not in plain and ".end" not in plain.split()
    mine = noise_bench.trim_fixture({"aout": 0.36, "cmp": 0.02})
    assert ".nodeset v(aout)=0.36 v(cmp)=0.02" in mine
    assert mine.count(".nodeset") == 1


def test_side_by_side_keeps_the_order(monkeypatch):
    monkeypatch.setenv("LORTHERM_JOBS", "1")
    assert frontend.side_by_side(lambda x: 2 * x, [3, 1, 2]) == [6, 2, 4]
    monkeypatch.setenv("LORTHERM_JOBS", "8")
    assert frontend.side_by_side(lambda x: -x, range(5)) == [0, -1, -2, -3, -4]
