#!/usr/bin/env python3
"""Stock ORFS flow of the logic: routing violations and worst slack over the slow and fast corners."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "build" / "flow"
PART = Path("asap7") / "amadco_logic" / "base"


def fail(message):
    sys.exit(f"flow: {message}")


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")


def metric(table, key, path):
    if key not in table:
        fail(f"{key} missing from {path}")
    return float(table[key])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "flow"))
    folder.mkdir(parents=True, exist_ok=True)

    # stale reports must never be read as this run's
    for kind in ("logs", "reports", "results", "objects"):
        shutil.rmtree(FLOW / kind / PART, ignore_errors=True)

    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        try:
            done = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=3 * 3600)
        except subprocess.TimeoutExpired:
            fail("did not finish in 3 h")
    minutes = (time.monotonic() - start) / 60
    if done.returncode != 0:
        fail(f"make exited with {done.returncode}; see {folder / 'flow.log'}")

    logs = FLOW / "logs" / PART
    reports = FLOW / "reports" / PART

    route_path = logs / "5_2_route.json"
    violations = metric(read_json(route_path), "detailedroute__route__drc_errors", route_path)
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        fail(f"{drc_report} missing")
    listed = len(re.findall(r"violation type", drc_report.read_text(), re.I))
    violations = max(violations, listed)

    final_path = logs / "6_report.json"
    final = read_json(final_path)
    setup_ps = metric(final, "finish__timing__setup__ws", final_path)
    hold_ps = metric(final, "finish__timing__hold__ws", final_path)

    # both corners must have been timed, and the text report must agree
    finish = reports / "6_finish.rpt"
    if not finish.is_file():
        fail(f"{finish} missing")
    text = finish.read_text()
    for corner in ("slow", "fast"):
        if f"Corner: {corner}" not in text:
            fail(f"no {corner} corner in {finish}")
    worst = re.findall(r"^worst slack max (\S+)$", text, re.M)
    if len(worst) != 1 or abs(float(worst[0]) - setup_ps) > 0.01:
        fail(f"worst setup slack in {finish} ({worst}) does not match {final_path} ({setup_ps})")

    print(f"route_violations = {violations:.6g}")
    print(f"setup_slack_ns = {setup_ps / 1000:.6g}")
    print(f"hold_slack_ns = {hold_ps / 1000:.6g}")
    print(f"wall_minutes = {minutes:.6g}")


if __name__ == "__main__":
    main()
