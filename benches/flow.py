#!/usr/bin/env python3
# ==============================================================================
# flow.py   Sequencer through the stock flow, with its slack and routing
# ==============================================================================
"""Run flow/run.sh into the bench's folder and print the flow's figures."""

import os
import resource
import subprocess
import sys
import time

import flow_reports


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(root, "build"))
    work = os.path.join(folder, "flow")
    os.makedirs(work, exist_ok=True)
    log = os.path.join(folder, "flow.log")

    start = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run([os.path.join(root, "flow", "run.sh"), work], cwd=root,
                                stdout=handle, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} s of CPU, {wall:.0f} s wall, log in {log}")

    if result.returncode != 0:
        with open(log) as handle:
            tail = handle.readlines()[-20:]
        print("".join(tail), end="", file=sys.stderr)
        print(f"flow: flow/run.sh exited with {result.returncode}", file=sys.stderr)
        return 1
    try:
        found = flow_reports.figures(work)
    except flow_reports.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
