#!/usr/bin/env python3
# ============================================================================
#  seq_flow.py    sequencer through the stock OpenROAD flow
# ============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "tyrsleep_seq"
VARIANT = "base"
THREADS = 2
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Report parsing
# ----------------------------------------------------------------------------

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
SLACK_LINE = re.compile(r"^corner\s+(\S+)\s+(\S+)\s+worst_slack\s+(\S+)\s*$")


def route_violations(log_text):
    """Violations after the last detailed routing iteration of the route log."""
    counts = []
    for line in log_text.splitlines():
        match = VIOLATIONS.match(line.strip())
        if match:
            number = match.group(1).rstrip(".")
            if not number.isdigit():
                raise ReportError(f"unreadable violation count: {line.strip()}")
            counts.append(int(number))
    if not counts:
        raise ReportError("route log has no violation count")
    if ROUTE_DONE not in log_text:
        raise ReportError("route log ends before detailed routing completed")
    return counts[-1]


def drc_report_violations(report_text):
    """Entries of the detailed router's final DRC report (empty when clean)."""
    entries = 0
    for line in report_text.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ReportError(f"unparsed line in DRC report: {line.strip()}")
    return entries


def corner_slack(report_text):
    """Worst of setup and hold slack, in ns, for each corner of the report."""
    slack = {}
    for line in report_text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise ReportError(f"unparsed line in corner report: {line.strip()}")
        corner, check, value = match.groups()
        if check not in ("setup", "hold"):
            raise ReportError(f"unknown check {check} in corner report")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"unreadable slack: {line.strip()}") from None
        if number != number or abs(number) > 1e6:
            raise ReportError(f"slack out of range: {line.strip()}")
        slack.setdefault(corner, {})[check] = number
    for corner in CORNERS:
        checks = slack.get(corner, {})
        for check in ("setup", "hold"):
            if check not in checks:
                raise ReportError(f"corner report lacks {check} at {corner}")
    return {corner: min(slack[corner].values()) for corner in CORNERS}


# ----------------------------------------------------------------------------
#  Flow run
# ----------------------------------------------------------------------------

def fail(message):
    print(f"seq_flow: {message}", file=sys.stderr)
    sys.exit(1)


def work_home():
    base = os.environ.get("SIGNOFF_DIR")
    return Path(base).resolve() if base else ROOT / "build" / "flow"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow")

    # stale results would let a failed run read an old report
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={THREADS}",
        "finish",
    ]
    log_path = work / "flow.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"seq_flow: flow took {cpu:.0f} s of CPU in {wall:.0f} s, log in {log_path}")
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"flow exited with status {status}")


def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text(errors="replace")


def main():
    work = work_home()
    run_flow(work)

    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    try:
        violations = route_violations(read(logs / "5_2_route.log"))
        listed = drc_report_violations(read(reports / "5_route_drc.rpt"))
        if listed != violations:
            raise ReportError(f"route log gives {violations} violations, DRC report {listed}")
        slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    except ReportError as error:
        fail(str(error))

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    main()
