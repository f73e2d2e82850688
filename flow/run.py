#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py : controller through the OpenROAD flow, routing and slack
# ------------------------------------------------------------------------------

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent

CONFIG       = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
WORK         = ROOT / "build" / "flow"
DESIGN       = "sky130hd/pa_ctrl/base"
CORNERS      = ("slow", "fast")
DELAYS       = ("max", "min")

FLOW_SECONDS  = 900
SLACK_SECONDS = 120
CORES         = 4

ROUTE_LINE   = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
SECTION_LINE = re.compile(r"^== corner (\S+) path_delay (\S+)\s*$")
SLACK_LINE   = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
END_LINE     = "== end"


class FlowError(RuntimeError):
    """A step failed or a report could not be read."""


# ==============================================================================
# Reports
# ==============================================================================

def route_violations(text):
    """Violations left by the last detailed-routing iteration."""
    counts = [int(match.group(1)) for match in map(ROUTE_LINE.search, text.splitlines()) if match]
    if not counts:
        raise FlowError("no 'Number of violations' line in the routing log")
    return counts[-1]


def corner_slacks(text):
    """Worst slack of the max and min reports at each corner, in ns."""
    sections = {}
    current = None
    ended = False
    for line in text.splitlines():
        section = SECTION_LINE.match(line)
        if section:
            current = (section.group(1), section.group(2))
            if current in sections:
                raise FlowError(f"corner {current[0]} {current[1]} reported twice")
            sections[current] = []
            continue
        if line.strip() == END_LINE:
            ended = True
            current = None
            continue
        if current is None or "slack" not in line:
            continue
        slack = SLACK_LINE.match(line)
        if not slack:
            raise FlowError(f"unreadable slack line: {line.strip()!r}")
        sections[current].append(float(slack.group(1)))

    if not ended:
        raise FlowError("the slack report did not finish")
    worst = {}
    for corner in CORNERS:
        values = []
        for delay in DELAYS:
            found = sections.get((corner, delay))
            if not found:
                raise FlowError(f"no {delay} path at corner {corner}")
            values.extend(found)
        worst[corner] = min(values)
    return worst


SIZE_KEYS = {
    "cells":           "finish__design__instance__count__stdcell",
    "cell_area_um2":   "finish__design__instance__area__stdcell",
    "registers":       "finish__design__instance__count__class:sequential_cell",
    "utilization_pct": "finish__design__instance__utilization",
}


def design_size(text):
    """Cell count, cell area, registers and utilisation from the finish report."""
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable finish report: {error}") from None
    size = {}
    for name, key in SIZE_KEYS.items():
        value = report.get(key) if isinstance(report, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"the finish report has no number under {key}")
        size[name] = 100.0 * value if name == "utilization_pct" else value
    return size


# ==============================================================================
# Flow
# ==============================================================================

def flow_makefile():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    return pathlib.Path(flow_home) / "Makefile"


def make(targets, seconds, log, extra=()):
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(CORES))
    command = ["make", "-f", str(flow_makefile()), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", *extra, *targets]
    try:
        result = subprocess.run(command, cwd=WORK, env=environment, capture_output=True,
                                text=True, timeout=seconds)
    except FileNotFoundError:
        raise FlowError("make is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"make {' '.join(targets)} ran past {seconds} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} exited {result.returncode}, see {log}\n{output[-2000:]}")
    return output


def read_report(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def run_flow():
    flow_makefile()
    for path in (CONFIG, SLACK_SCRIPT, ROOT / "rtl" / "pa_ctrl.sv", ROOT / "flow" / "pa_ctrl.sdc"):
        if not path.is_file():
            raise FlowError(f"missing {path.relative_to(ROOT)}")

    # every run starts from the RTL
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / stage / DESIGN, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    make(["finish"], FLOW_SECONDS, WORK / "flow.log")
    seconds = time.monotonic() - start

    results = WORK / "results" / DESIGN
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    violations = route_violations(read_report(WORK / "logs" / DESIGN / "5_2_route.log"))

    size = design_size(read_report(WORK / "logs" / DESIGN / "6_report.json"))

    report = make(["run"], SLACK_SECONDS, WORK / "slack.log", [f"RUN_SCRIPT={SLACK_SCRIPT}"])
    slacks = corner_slacks(report)
    return violations, slacks, seconds, size


def main():
    try:
        violations, slacks, seconds, size = run_flow()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow_seconds = {seconds:.0f}")
    print(f"cells = {size['cells']:.0f}")
    print(f"registers = {size['registers']:.0f}")
    print(f"cell_area_um2 = {size['cell_area_um2']:.1f}")
    print(f"utilization_pct = {size['utilization_pct']:.1f}")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.3f}")
    print(f"slack_fast_ns = {slacks['fast']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
