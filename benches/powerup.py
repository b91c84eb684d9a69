"""make powerup: the typ bench powered up from 0 V beside the same bench from its operating point."""

import os
import re
from pathlib import Path

from . import frontend

RAMP = "50u"

# Each pattern must match exactly once in benches/typ.sp, whose transient settings may change.
POWERUP = (
    (r"(?m)^(vsupa\s+vdda_src\s+0\s+)\{vdd\}[ \t]*$", rf"\1pwl(0 0 {RAMP} {{vdd}})"),
    (r"(?m)^(vsupd\s+vddd_src\s+0\s+)\{vddd\}[ \t]*$", rf"\1pwl(0 0 {RAMP} {{vddd}})"),
    (r"(?m)^(iref\s+iref\s+0\s+)\{iref\}[ \t]*$", rf"\1pwl(0 0 {RAMP} {{iref}})"),
    (r"(?m)^(\.tran[ \t]+[^\n]*?)[ \t]*$", r"\1 uic"),
)


def powerup_deck(text):
    """The typ bench with its supplies and reference ramped from 0 V and every node starting at 0 V."""
    for pattern, new in POWERUP:
        text, count = re.subn(pattern, new, text, count=0)
        if count != 1:
            raise ValueError(f"benches/typ.sp: {count} lines match {pattern!r}, expected one")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/powerup"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    text = frontend.body(frontend.ROOT / "benches/typ.sp")
    decks = {"powerup": powerup_deck(text), "settled": text}
    runs = frontend.side_by_side(
        lambda name: frontend.run(f"* typ {name} at {corner}\n{frontend.header()}{decks[name]}", folder / name, "typ"),
        decks)
    for name, values in zip(decks, runs):
        if "trim_code" not in values or "cal_cycles" not in values:
            raise ValueError(f"the {name} run printed no trim_code or cal_cycles")
        duty = frontend.duty(folder / name, 8)
        print(f"code_{name} = {values['trim_code']:g}")
        print(f"cal_cycles_{name} = {values['cal_cycles']:g}")
        print(f"d_{name}_pct = {duty['d_pct']:.4f}")
    print(f"code_diff = {abs(runs[0]['trim_code'] - runs[1]['trim_code']):g}")
    return 0


if __name__ == "__main__":
    frontend.command(main, "powerup")
