import pytest

from benches import frontend, powerup, startup

DECK = """vsupa vdda_src 0 {vdd}
rsupa vdda_src vdda 10
vsupd vddd_src 0 {vddd}
iref iref 0 {iref}
.tran 20n 850u
.control
"""


def test_powerup_deck_ramps_supplies_and_reference():
    text = powerup.powerup_deck(DECK)
    assert "vsupa vdda_src 0 pwl(0 0 50u {vdd})\n" in text
    assert "vsupd vddd_src 0 pwl(0 0 50u {vddd})\n" in text
    assert "iref iref 0 pwl(0 0 50u {iref})\n" in text
    assert ".tran 20n 850u uic\n.control" in text
    assert "rsupa vdda_src vdda 10\n" in text


def test_powerup_deck_needs_every_line_once():
    with pytest.raises(ValueError, match="vsupd"):
        powerup.powerup_deck(DECK.replace("vsupd vddd_src 0 {vddd}\n", ""))
    with pytest.raises(ValueError):
        powerup.powerup_deck(DECK + "vsupa vdda_src 0 {vdd}\n")


def test_typ_bench_still_has_the_ramped_lines():
    text = powerup.powerup_deck(frontend.body(frontend.ROOT / "benches/typ.sp"))
    assert " uic" in text


def test_startup_settled_variant_matches_the_deck():
    text = frontend.body(frontend.ROOT / "benches/startup.sp")
    for old, new in startup.SETTLED.items():
        assert text.count(old) == 1
        assert "pwl" not in new and "uic" not in new
