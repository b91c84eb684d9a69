"""Flow bench: the logic through the stock ORFS flow, then its violations and derated slack."""

import json
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from . import frontend

ROOT = frontend.ROOT
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "lortherm_logic"
CORES = 2
MINUTES = 15
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
DENSITY_BLOCK = re.compile(r"^if \$densityRules\n(.*?)^end$", re.M | re.S)
RULE_NAME = re.compile(r'\.output\("([^"]+)"')


class FlowError(frontend.SimulationError):
    pass


def flow_home():
    try:
        return Path(os.environ["FLOW_HOME"])
    except KeyError:
        raise FlowError("FLOW_HOME is not set: it must point at ORFS's flow folder") from None


def stage_folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / "base"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow(work, minutes=MINUTES):
    """Synthesis to the final report and the flow's own DRC, from a clean work folder."""
    work = Path(work)
    home = flow_home()
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # The flow's `make lvs` is left out: as installed it runs no LVS at all, and with the
    # platform's deck named it stops because the deck loads no layout.
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work.resolve()}", f"NUM_CORES={CORES}", "finish", "drc"]
    log = work / "flow.log"
    try:
        with log.open("w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow ran past {minutes} minutes; see {log}") from None
    if done.returncode:
        tail = "\n".join(read(log).rstrip().split("\n")[-15:])
        raise FlowError(f"make stopped with exit code {done.returncode}; see {log}\n{tail}")


# flow's logs and reports
def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise FlowError(f"no {what} count in the log")
    return int(found[-1])


def route_violations(text):
    """Detailed-route DRC violations after the last pass, from 5_2_route.log."""
    return last_count(ROUTE_VIOLATIONS, text, "detailed-route violation")


def antenna_violations(text):
    """Nets that break the antenna rule at the last check_antennas of 5_2_route.log."""
    last_count(ANTENNA_PINS, text, "antenna pin")
    return last_count(ANTENNA_NETS, text, "antenna net")


def density_rules(deck):
    """Names of the deck's density rules, which it runs only under $densityRules."""
    blocks = DENSITY_BLOCK.findall(deck)
    names = {name for block in blocks for name in RULE_NAME.findall(block)}
    if not names:
        raise FlowError("the DRC deck has no density rules under $densityRules")
    return names


def drc_violations(report, density):
    """Markers in the flow's KLayout report, split into (other rules, density rules)."""
    try:
        root = ElementTree.fromstring(report)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report cannot be read ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the DRC report has no list of items")
    counts = [0, 0]
    for item in items.findall("item"):
        category = item.findtext("category", "").strip().strip("'")
        if not category:
            raise FlowError("a DRC marker has no rule name")
        counts[category in density] += int(item.findtext("multiplicity", "1"))
    return tuple(counts)


def design_figures(metrics):
    """Cell count and areas from the final report's metrics."""
    try:
        data = json.loads(metrics)
        return {
            "cells": int(data["finish__design__instance__count__stdcell"]),
            "cell_area_um2": float(data["finish__design__instance__area__stdcell"]),
            "core_area_um2": float(data["finish__design__core__area"]),
            "die_area_um2": float(data["finish__design__die__area"]),
        }
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the final metrics cannot be read ({error!r})") from None


# derated slack
def slack(output, corner):
    """Setup and hold slack that flow/sta.tcl printed for one corner."""
    trouble = [line for line in output.split("\n") if re.match(r"\s*(warning|error)\b", line, re.I)]
    if trouble:
        raise FlowError(f"sta at {corner}: {trouble[0].strip()}")
    values = {key: float(number) for key, number in frontend.VALUE.findall(output)}
    try:
        pair = values[f"setup_slack_{corner}_ns"], values[f"hold_slack_{corner}_ns"]
    except KeyError as missing:
        raise FlowError(f"sta at {corner} printed no {missing.args[0]}") from None
    # OpenSTA gives 1e30 where no path is timed
    if max(abs(value) for value in pair) > 1e6:
        raise FlowError(f"sta at {corner} timed no path")
    return pair


def run_sta(results, corner, folder):
    """OpenSTA on the routed netlist and its SPEF, with this corner's Liberty alone."""
    liberty = flow_home() / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    for path in (liberty, results / "6_final.v", results / "6_final.spef"):
        read(path)
    environment = dict(os.environ, FLOW_CORNER=corner, FLOW_LIBERTY=str(liberty),
                       FLOW_NETLIST=str(results / "6_final.v"), FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_SDC=str(FLOW / "constraint.sdc"))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")],
                              env=environment, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise FlowError(f"sta at {corner} ran past 10 minutes") from None
    output = done.stdout + done.stderr
    (Path(folder) / f"sta_{corner}.log").write_text(output)
    if done.returncode:
        raise FlowError(f"sta at {corner} stopped with exit code {done.returncode}; see sta_{corner}.log")
    return slack(output, corner)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    run_flow(folder)

    logs = stage_folder(folder, "logs")
    reports = stage_folder(folder, "reports")
    results = stage_folder(folder, "results")

    # violations
    route_log = read(logs / "5_2_route.log")
    read(reports / "drt_antennas.log")
    routing = route_violations(route_log)
    antenna = antenna_violations(route_log)
    # The deck's density rules judge a die's fill over tiles of 800 um, which the top level
    # meets, not a block of about 120 um. Their markers are printed but not counted.
    deck = read(flow_home() / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc")
    drc, density = drc_violations(read(reports / "6_drc.lyrdb"), density_rules(deck))

    # slack
    setup, hold = {}, {}
    for corner in LIBERTY:
        setup[corner], hold[corner] = run_sta(results, corner, folder)

    for name, value in design_figures(read(logs / "6_report.json")).items():
        print(f"{name} = {value:g}")
    print(f"route_violations = {routing}")
    print(f"drc_violations = {drc}")
    print(f"drc_density_markers = {density}")
    print(f"antenna_violations = {antenna}")
    print(f"violations = {routing + drc + antenna}")
    for corner in LIBERTY:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    return 0


if __name__ == "__main__":
    frontend.command(main, "flow")
