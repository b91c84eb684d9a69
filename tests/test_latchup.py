import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from benches import latchup

ROOT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).parent / "faults"


def write_gds(path, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um; returns the path of a one-cell GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (number, datatype), x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(latchup.ACTIV, x1, y1, x2, y2), (latchup.PSD, x1, y1, x2, y2)]


def test_a_long_strip_is_judged_at_each_part(tmp_path):
    # one N+ strip from 2 to 32 um beside a tie at 0 to 1 um: the shape reaches the tie,
    # but its far end lies 31 um away
    gds = write_gds(tmp_path / "strip.gds", tie(0, 0, 1, 1) + [(latchup.ACTIV, 2, 0, 32, 1)])
    worst, far = latchup.check(gds)
    assert worst == pytest.approx(31.0, abs=0.05)
    assert len(far) == 1
    assert far[0].left == pytest.approx(21.0, abs=0.05)
    assert far[0].right == pytest.approx(32.0)


def test_within_the_limit_passes(tmp_path):
    gds = write_gds(tmp_path / "near.gds", tie(0, 0, 1, 1) + [(latchup.ACTIV, 10, 0, 11, 1)])
    worst, far = latchup.check(gds)
    assert worst == pytest.approx(10.0, abs=0.05)
    assert far == []


def test_the_distance_is_measured_round_a_corner(tmp_path):
    # 15 um across and 15 um up: 21.2 um away, though each axis is within 20 um
    shapes = tie(0, 0, 1, 1) + [(latchup.ACTIV, 16, 16, 17, 17)]
    gds = write_gds(tmp_path / "corner.gds", shapes)
    worst, far = latchup.check(gds)
    assert worst == pytest.approx(15 * 2 ** 0.5 + 2 ** 0.5, abs=0.05)
    assert len(far) == 1


def test_diffusion_in_nwell_and_ties_in_nwell_do_not_count(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(latchup.ACTIV, 5, 0, 6, 1)]
    # far N+ inside NWell is a well tie, not a substrate part
    shapes += [(latchup.ACTIV, 60, 0, 61, 1), (latchup.NWELL, 59, -1, 62, 2)]
    # p+ inside NWell is no substrate tie
    shapes += tie(40, 0, 41, 1) + [(latchup.NWELL, 39, -1, 42, 2)]
    shapes += [(latchup.ACTIV, 45, 0, 46, 1)]
    worst, far = latchup.check(write_gds(tmp_path / "wells.gds", shapes))
    assert len(far) == 1
    assert far[0].left == pytest.approx(45.0)
    assert worst == pytest.approx(45.0, abs=0.05)


def test_a_layout_that_cannot_be_judged_fails(tmp_path):
    with pytest.raises(latchup.LatchupError, match="no substrate tie"):
        latchup.check(write_gds(tmp_path / "notie.gds", [(latchup.ACTIV, 0, 0, 1, 1)]))
    with pytest.raises(latchup.LatchupError, match="no N\\+ diffusion"):
        latchup.check(write_gds(tmp_path / "nonactiv.gds", tie(0, 0, 1, 1)))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(latchup.LatchupError, match="cannot read"):
        latchup.check(garbled)
    assert latchup.main([str(garbled)]) == 2


def test_missing_ties_in_the_drawn_core_are_caught(tmp_path):
    """tests/faults/core_nmos_ties_missing.patch applied to a copy of the core's script."""
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "core.tcl", tmp_path / "layout" / "core.tcl")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / "core_nmos_ties_missing.patch")],
                   cwd=tmp_path, check=True, capture_output=True)
    subprocess.run(["make", "-f", str(ROOT / "mk" / "layout.mk"), "layout"],
                   cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, check=True)
    gds = tmp_path / "build" / "layout" / "core.gds"
    worst, far = latchup.check(gds)
    assert len(far) == 1
    assert worst == pytest.approx(20.43, abs=0.02)
    assert latchup.main([str(gds)]) == 1
