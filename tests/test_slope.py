import pytest

from benches import slope

NETLIST = """.subckt sense VDDA VSSA VC1 VC2 VQ2
XC1 VC1 VSSA cap_cmim w=44.7u l=44.7u m=1
XC2a VC2 VQ2 cap_cmim w=44.7u l=44.7u m=1
XC2b VQ2 VC2 cap_cmim w=31.6u l=31.6u m=1
XCD2 VQ2 VSSA cap_cmim w=63.2u l=63.2u m=1
.ends
.subckt other A B
XC9 A B cap_cmim w=5u l=5u m=1
.ends
"""


def raw(**changes):
    values = {"slope_vc1": 0.97 * 100e-9 / 3e-12, "slope_vc2": 1.01 * 100e-9 / 30e-12,
              "hold_vc1": 100.3e-9, "hold_vc2": 100.1e-9, "ib3_t1": 100e-9, "ib3_t2": 100e-9,
              "along_vc1": 0.5e-9, "along_vc2": 0.42e-9, "c_vc1": 3e-12, "c_vc2": 30e-12}
    values.update(changes)
    return values


def test_units_in_either_orientation(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert slope.units(path, "sense", "VC2", "VQ2") == ["xc2a", "xc2b"]
    assert slope.units(path, "sense", "VC1", "VSSA") == ["xc1"]
    with pytest.raises(ValueError):
        slope.units(path, "sense", "VC1", "VQ2")
    with pytest.raises(ValueError):
        slope.units(path, "mux", "VC1", "VSSA")


def test_capacitance_lines_sum_every_unit(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    lines = slope.capacitance_lines(path)
    assert "let c_vc1 = @c.xsense.xc1.c1[capacitance]" in lines
    assert "let c_vc2 = @c.xsense.xc2a.c1[capacitance] + @c.xsense.xc2b.c1[capacitance]" in lines


def test_figures_known_answer():
    result = slope.figures(raw())
    assert result["slope_vc1_ratio"] == pytest.approx(0.97, rel=1e-9)
    assert result["slope_vc2_ratio"] == pytest.approx(1.01, rel=1e-9)
    assert result["leak_vc1_pct"] == pytest.approx(0.3, rel=1e-6)
    assert result["leak_vc2_pct"] == pytest.approx(0.1, rel=1e-6)
    assert result["leak_vc1_ramp_pct"] == pytest.approx(0.5, rel=1e-9)
    assert result["leak_vc2_ramp_pct"] == pytest.approx(0.42, rel=1e-9)
    assert result["leak_cross_diff_pct"] == pytest.approx(0.2, rel=1e-6)
    assert result["leak_diff_pct"] == pytest.approx(0.08, rel=1e-6)
    assert result["c_vc1_pf"] == pytest.approx(100.3e-9 / (0.97 * 100e-9 / 3e-12) * 1e12, rel=1e-9)
    assert result["c_ratio"] == pytest.approx(result["c_vc2_pf"] / result["c_vc1_pf"])


def test_leakage_out_of_a_ramp_is_negative():
    result = slope.figures(raw(hold_vc1=99.8e-9, along_vc1=-0.2e-9))
    assert result["leak_vc1_pct"] == pytest.approx(-0.2, rel=1e-6)
    assert result["leak_vc1_ramp_pct"] == pytest.approx(-0.2, rel=1e-9)
    assert result["leak_diff_pct"] == pytest.approx(0.62, rel=1e-6)


def test_difference_is_the_same_in_both_orders():
    one = slope.figures(raw(along_vc1=0.5e-9, along_vc2=0.42e-9, hold_vc1=100.3e-9, hold_vc2=100.1e-9))
    other = slope.figures(raw(along_vc1=0.42e-9, along_vc2=0.5e-9, hold_vc1=100.1e-9, hold_vc2=100.3e-9))
    assert one["leak_diff_pct"] == pytest.approx(other["leak_diff_pct"])
    assert one["leak_cross_diff_pct"] == pytest.approx(other["leak_cross_diff_pct"])
    assert one["leak_diff_pct"] > 0


def test_missing_or_unphysical_values_fail():
    values = raw()
    del values["along_vc2"]
    with pytest.raises(ValueError):
        slope.figures(values)
    with pytest.raises(ValueError):
        slope.figures(raw(ib3_t2=0.0))
    with pytest.raises(ValueError):
        slope.figures(raw(slope_vc1=-1.0))
