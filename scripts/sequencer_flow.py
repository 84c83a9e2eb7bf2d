#!/usr/bin/env python3
# ============================================================================
# sequencer_flow.py  stock OpenROAD flow on the sequencer, with its figures
# ============================================================================

import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
CORNERS = ("slow", "fast")
DESIGN_PATH = os.path.join("ihp-sg13g2", "sequencer", "base")
TIMEOUT_S = 600

# The corners' worst slack may differ from the flow's own figure only by
# the rounding of its 4-digit reports.
AGREEMENT_NS = 0.0002

DRC_LINES = re.compile(r"violation type: .+|\t(srcs|comment): .*|\tbbox = .+")


class FlowError(Exception):
    pass


# ============================================================================
# Reports
# ============================================================================
def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: no such report")
    with open(path) as handle:
        return handle.read()


def read_paths(path, corner):
    """Path type and slack of every path in a report_checks report of one corner."""
    text = read_text(path)
    head, *blocks = re.split(r"^Startpoint:", text, flags=re.MULTILINE)
    if head.strip():
        raise FlowError(f"{path}: unexpected text before the first path: {head.strip()[:60]!r}")
    if not blocks:
        raise FlowError(f"{path}: no timing path")

    paths = []
    for block in blocks:
        kinds = re.findall(r"^Path Type: (\S+)\s*$", block, re.MULTILINE)
        corners = re.findall(r"^Corner: (\S+)\s*$", block, re.MULTILINE)
        slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", block, re.MULTILINE)
        if len(kinds) != 1 or kinds[0] not in ("max", "min"):
            raise FlowError(f"{path}: a path without a max or min type")
        if corners != [corner]:
            raise FlowError(f"{path}: a path of corner {corners} in the report of {corner}")
        if len(slacks) != 1:
            raise FlowError(f"{path}: a path with {len(slacks)} slack lines")
        try:
            slack = float(slacks[0])
        except ValueError:
            raise FlowError(f"{path}: slack '{slacks[0]}' is not a number") from None
        if not math.isfinite(slack):
            raise FlowError(f"{path}: slack '{slacks[0]}' is not finite")
        paths.append((kinds[0], slack))
    return paths


def corner_slacks(reports, corner):
    """Worst setup and hold slack (ns) at one corner."""
    paths = read_paths(os.path.join(reports, f"6_finish_{corner}.rpt"), corner)
    worst = {}
    for kind in ("max", "min"):
        slacks = [slack for path_kind, slack in paths if path_kind == kind]
        if not slacks:
            raise FlowError(f"{corner}: no {kind} path in its report")
        worst[kind] = min(slacks)
    return worst["max"], worst["min"]


def count_violations(path):
    """Violations in the detailed router's DRC report, empty when clean."""
    count = 0
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        if not DRC_LINES.fullmatch(line):
            raise FlowError(f"{path}: unread line {line[:60]!r}")
        if line.startswith("violation type: "):
            count += 1
    return count


def read_metric(path, key):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: no such metrics file")
    try:
        with open(path) as handle:
            value = json.load(handle)[key]
    except (ValueError, KeyError, TypeError):
        raise FlowError(f"{path}: no readable {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}")
    return value


# ============================================================================
# Figures
# ============================================================================
def figures(work):
    """Worst slacks over both corners and the routing violations of one run."""
    reports = os.path.join(work, "reports", DESIGN_PATH)
    logs = os.path.join(work, "logs", DESIGN_PATH)

    slacks = {corner: corner_slacks(reports, corner) for corner in CORNERS}
    result = {
        "setup_slack_ns": min(setup for setup, _ in slacks.values()),
        "hold_slack_ns":  min(hold for _, hold in slacks.values()),
    }

    # cross-check with the flow's own worst slacks
    final = os.path.join(logs, "6_report.json")
    for name, key in (("setup_slack_ns", "finish__timing__setup__ws"),
                      ("hold_slack_ns",  "finish__timing__hold__ws")):
        metric = read_metric(final, key)
        if abs(metric - result[name]) > AGREEMENT_NS:
            raise FlowError(f"{name}: {result[name]} from the corners, {metric} in {key}")

    violations = read_metric(os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors")
    counted = count_violations(os.path.join(reports, "5_route_drc.rpt"))
    if violations != counted:
        raise FlowError(f"route violations: {violations} in the metrics, {counted} in the DRC report")
    result["route_violations"] = counted
    return result, slacks


# ============================================================================
# Flow
# ============================================================================
def run_flow(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = os.environ["FLOW_HOME"]

    # Old results would let make skip every step.
    for folder in ("objects", "logs", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)

    command = ["make", "-f", os.path.join(flow_home, "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
    log = os.path.join(work, "flow.log")
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            status = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"flow timed out after {TIMEOUT_S} s, see {log}") from None
    if status != 0:
        raise FlowError(f"flow exited with {status}, see {log}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")))
    os.makedirs(work, exist_ok=True)
    try:
        cpu = run_flow(work)
        result, slacks = figures(work)
    except (FlowError, OSError) as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")

    for corner, (setup, hold) in slacks.items():
        print(f"sequencer_flow: {corner} setup {setup:.4f} ns, hold {hold:.4f} ns", file=sys.stderr)
    print(f"sequencer_flow: {cpu:.0f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
