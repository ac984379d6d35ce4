#!/usr/bin/env python3
"""Run the logic through the stock OpenROAD flow on sky130hd and print its violations and slack."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT = ROOT / "flow" / "report.tcl"
WORK = ROOT / "build" / "flow"
FIGURES = ("violations", "setup_slack_ns", "hold_slack_ns")


def make(flow_home, *targets):
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", *targets]
    return subprocess.run(command, capture_output=True, text=True)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        print("error: FLOW_HOME is not set", file=sys.stderr)
        return 1

    # Old results must never be reported
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    flow = make(flow_home)
    (WORK / "flow.log").write_text(flow.stdout + flow.stderr)
    if flow.returncode != 0:
        sys.stderr.write(flow.stdout[-3000:] + flow.stderr[-3000:])
        print(f"error: flow exited with {flow.returncode}", file=sys.stderr)
        return 1

    # make run pipes OpenROAD through tee, so a crash shows only as missing figures
    report = make(flow_home, "run", f"RUN_SCRIPT={REPORT}", "RUN_LOG_NAME_STEM=donresi_report")
    (WORK / "report.log").write_text(report.stdout + report.stderr)
    values = dict(re.findall(r"^(\w+) = (-?[\d.]+)$", report.stdout, re.MULTILINE))
    missing = [name for name in FIGURES if name not in values]
    if report.returncode != 0 or missing:
        sys.stderr.write(report.stdout[-3000:] + report.stderr[-3000:])
        print(f"error: report gave no {', '.join(missing) or 'clean exit'}", file=sys.stderr)
        return 1

    for line in re.findall(r"^corner .*$", report.stdout, re.MULTILINE):
        print(line)
    for name in ("route_drc", "antenna", "electrical"):
        print(f"{name}: {values.get(name, 'not reported')}")
    for name in FIGURES:
        print(f"{name} = {values[name]}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {(usage.ru_utime + usage.ru_stime) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
