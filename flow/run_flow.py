#!/usr/bin/env python3
"""Band-search logic through the stock ORFS flow on sky130hd, then its violations and worst slack."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
CORES = 2
FLOW_MINUTES = 30
SESSION_MINUTES = 5
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def single_number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one {what}, found {len(found)}")
    return float(found[0])


def corner_slacks(text):
    setup = single_number(text, rf"^worst slack max ({NUMBER})\s*$", "worst setup slack")
    hold = single_number(text, rf"^worst slack min ({NUMBER})\s*$", "worst hold slack")
    return setup, hold


def worst_slacks(corners):
    if not corners:
        raise FlowError("no corner was timed")
    setup = min(slacks[0] for slacks in corners.values())
    hold = min(slacks[1] for slacks in corners.values())
    return setup, hold


def route_violations(text):
    try:
        metrics = json.loads(text, object_pairs_hook=lambda pairs: pairs)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from error

    # The key comes once for each detailed_route call, and antenna repair can route again, so the
    # last one is the final route.
    counts = [value for key, value in metrics if key == "detailedroute__route__drc_errors"]
    if not counts or type(counts[-1]) is not int or counts[-1] < 0:
        raise FlowError("route metrics hold no final DRC count")
    return counts[-1]


def antenna_violations(text):
    return int(single_number(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna net count"))


def run(command, log, minutes, environment=None):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                    env=environment, timeout=60 * minutes)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{command[0]} ran past {minutes} minutes, see {log}") from error
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return read_text(log)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

    # stock flow
    start = time.monotonic()
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}",
         f"NUM_CORES={CORES}", "finish"], work / "orfs.log", FLOW_MINUTES)
    flow_seconds = time.monotonic() - start

    results = orfs / "results/sky130hd/vco_band_search/base"
    final = {
        "FINAL_ODB": str(results / "6_final.odb"),
        "FINAL_SPEF": str(results / "6_final.spef"),
        "FLOW_SDC": str(FLOW / "vco_band_search.sdc"),
        "ANTENNA_REPORT": str(work / "antennas.rpt"),
    }
    for key in ("FINAL_ODB", "FINAL_SPEF"):
        if not Path(final[key]).is_file():
            raise FlowError(f"the flow left no {final[key]}")

    # violations
    drc = route_violations(read_text(orfs / "logs/sky130hd/vco_band_search/base/5_2_route.json"))
    text = run(["openroad", "-exit", "-no_init", str(FLOW / "antennas.tcl")], work / "antennas.log",
               SESSION_MINUTES, {**os.environ, **final})
    antennas = antenna_violations(text)

    # one timing session for each corner
    corners = {}
    for corner, library in CORNERS.items():
        environment = {**os.environ, **final, "CORNER_LIBERTY": str(liberty / library)}
        text = run(["openroad", "-exit", "-no_init", str(FLOW / "corner_timing.tcl")],
                   work / f"timing_{corner}.log", SESSION_MINUTES, environment)
        corners[corner] = corner_slacks(text)
    setup, hold = worst_slacks(corners)

    print(f"* flow run time {flow_seconds:.0f} s, work in {work}")
    print(f"* routing DRC {drc}, antenna nets {antennas}")
    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"* {corner} corner: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"violations = {drc + antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
