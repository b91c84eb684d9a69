"""Slope bench: each ramp's slope against IB3/C, and the leakage into each ramp near its crossing."""

import os
import re
from pathlib import Path

from . import frontend

RAMPS = {"vc1": ("VC1", "VSSA", "t1"), "vc2": ("VC2", "VQ2", "t2")}
RAW = ("slope_vc1", "slope_vc2", "hold_vc1", "hold_vc2", "ib3_t1", "ib3_t2", "along_vc1", "along_vc2", "c_vc1", "c_vc2")


def units(netlist, cell, plus, minus):
    """Instance names of the cell's cap_cmim between two nets, in either orientation."""
    text = Path(netlist).read_text()
    body = re.search(rf"(?ims)^\.subckt {cell}\b(.*?)^\.ends", text)
    if not body:
        raise ValueError(f"no .subckt {cell} in {netlist}")
    names = []
    for name, nodes in re.findall(r"(?im)^(x\S+)\s+(\S+\s+\S+)\s+cap_cmim\b", body[1]):
        if {node.lower() for node in nodes.split()} == {plus.lower(), minus.lower()}:
            names.append(name.lower())
    if not names:
        raise ValueError(f"no cap_cmim between {plus} and {minus} in {cell}")
    return names


def capacitance_lines(netlist):
    """Control lines that print C1 and C2 as the kit's model gives them at this corner."""
    lines = []
    for ramp, (plus, minus, _) in RAMPS.items():
        terms = " + ".join(f"@c.xsense.{name}.c1[capacitance]" for name in units(netlist, "sense", plus, minus))
        lines.append(f"let c_{ramp} = {terms}")
    lines.append("print c_vc1 c_vc2")
    return lines


def figures(raw):
    """Slope ratios, leakage in % of IB3 near the crossing and along the ramp, and the capacitance ratio.

    D sees each ramp's leakage averaged over the ramp, so the difference of those means is the
    figure that is judged. VC1 spans 0 V to VBE1, where its junctions and gate overlaps leak
    more at the low end, while VC2 stays within dVBE of VBE1.
    """
    missing = [name for name in RAW if name not in raw]
    if missing:
        raise ValueError(f"the slope run printed no {', '.join(missing)}")
    result = {}
    for ramp, (_, _, phase) in RAMPS.items():
        ib3, slope, hold = abs(raw[f"ib3_{phase}"]), raw[f"slope_{ramp}"], raw[f"hold_{ramp}"]
        if not (ib3 > 0 and slope > 0 and hold > 0):
            raise ValueError(f"{ramp}: IB3 {ib3:g} A, slope {slope:g} V/s and hold current {hold:g} A must be positive")
        result[f"slope_{ramp}_ratio"] = slope * raw[f"c_{ramp}"] / ib3
        result[f"leak_{ramp}_pct"] = 100 * (hold - ib3) / ib3
        result[f"leak_{ramp}_ramp_pct"] = 100 * raw[f"along_{ramp}"] / ib3
        result[f"c_{ramp}_pf"] = 1e12 * hold / slope
    result["leak_cross_diff_pct"] = abs(result["leak_vc1_pct"] - result["leak_vc2_pct"])
    result["leak_diff_pct"] = abs(result["leak_vc1_ramp_pct"] - result["leak_vc2_ramp_pct"])
    result["c_ratio"] = result["c_vc2_pf"] / result["c_vc1_pf"]
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/slope"))
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = frontend.body(frontend.ROOT / "benches/slope.sp")
    if text.count("* capacitances\n") != 1:
        raise ValueError("benches/slope.sp must have exactly one '* capacitances' line")
    text = text.replace("* capacitances\n", "\n".join(capacitance_lines(netlist)) + "\n")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    raw = frontend.run(f"* slope at {corner}\n{frontend.header()}{text}", folder, "slope")
    print(f"ib3_na = {raw['ib3_t1'] * 1e9:.4f}")
    print(f"c1_drawn_pf = {raw['c_vc1'] * 1e12:.4f}")
    print(f"c2_drawn_pf = {raw['c_vc2'] * 1e12:.4f}")
    for name, value in figures(raw).items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    frontend.command(main, "slope")
