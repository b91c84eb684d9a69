import json
from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).parent / "cases"

STA_OUTPUT = """Startpoint: phase.p$_DFF_PN0_ (rising edge-triggered flip-flop clocked by cmp)
            0.099   slack (MET)
setup_slack_fast_ns = 19.7773
hold_slack_fast_ns = 0.0994
"""


def test_route_and_antenna_counts_are_the_last_ones():
    log = (CASES / "flow_route.log").read_text()
    assert flow.route_violations(log) == 2
    assert flow.antenna_violations(log) == 3


def test_route_log_without_counts_fails():
    log = (CASES / "flow_route.log").read_text()
    cut = log.split("[INFO DRT-0199]")[0]
    with pytest.raises(flow.FlowError):
        flow.route_violations(cut)
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(cut)
    # net count without its pin line is a cut-off log too
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(log.replace("[INFO ANT-0001]", "[INFO XXX-0001]"))


def test_density_rules_come_from_the_deck():
    deck = (CASES / "flow_density.lydrc").read_text()
    assert flow.density_rules(deck) == {"AFil.g/g1", "AFil.g2/g3", "GFil.g"}
    with pytest.raises(flow.FlowError):
        flow.density_rules(deck.replace("if $densityRules", "if true"))


def test_drc_report_splits_density_markers():
    report = (CASES / "flow_drc.lyrdb").read_text()
    density = {"AFil.g/g1", "GFil.g"}
    assert flow.drc_violations(report, density) == (3, 1)
    assert flow.drc_violations(report, {"M1.b"}) == (1, 3)


def test_garbled_or_empty_drc_report_fails():
    report = (CASES / "flow_drc.lyrdb").read_text()
    with pytest.raises(flow.FlowError):
        flow.drc_violations(report[: len(report) // 2], set())
    with pytest.raises(flow.FlowError):
        flow.drc_violations("", set())
    with pytest.raises(flow.FlowError):
        flow.drc_violations(report.replace("items>", "things>"), set())
    with pytest.raises(flow.FlowError):
        flow.drc_violations(report.replace("<category>'M1.b'</category>", "<category></category>"), set())


def test_slack_known_answer():
    assert flow.slack(STA_OUTPUT, "fast") == (19.7773, 0.0994)


def test_slack_missing_or_warned_fails():
    with pytest.raises(flow.FlowError):
        flow.slack(STA_OUTPUT, "slow")
    with pytest.raises(flow.FlowError):
        flow.slack(STA_OUTPUT.replace("hold_slack_fast_ns = 0.0994\n", ""), "fast")
    with pytest.raises(flow.FlowError):
        flow.slack(STA_OUTPUT.replace("hold_slack_fast_ns = 0.0994", "hold_slack_fast_ns = INF"), "fast")
    with pytest.raises(flow.FlowError):
        flow.slack(STA_OUTPUT.replace("0.0994", "1e+30"), "fast")
    with pytest.raises(flow.FlowError):
        flow.slack("Warning: There are 9 unconstrained endpoints.\n" + STA_OUTPUT, "fast")


def test_design_figures():
    metrics = {"finish__design__instance__count__stdcell": 157, "finish__design__instance__area__stdcell": 2487.54,
               "finish__design__core__area": 7145.11, "finish__design__die__area": 14684.6}
    figures = flow.design_figures(json.dumps(metrics))
    assert figures["cells"] == 157
    assert figures["cell_area_um2"] == pytest.approx(2487.54)
    del metrics["finish__design__core__area"]
    with pytest.raises(flow.FlowError):
        flow.design_figures(json.dumps(metrics))
    with pytest.raises(flow.FlowError):
        flow.design_figures("{")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "6_drc.lyrdb")


def test_flow_needs_flow_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError):
        flow.flow_home()
