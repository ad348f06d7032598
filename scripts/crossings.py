#!/usr/bin/env python3
# ==============================================================================
# crossings.py   Short benches at the corner crossings, outside CI
# ==============================================================================
"""Run the short benches at every corner crossing and write their tables.

Each run is benches/crossing.py on the schematic leaf blocks, two at a time.
The text table holds every printed figure and, for each row whose figure the
bench prints, whether the figure is inside the row's limits. The exit status
is 1 if any run failed or any row was missed.
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from crossing import write_cells  # noqa: E402

CONFIG = "signoff/vitora.toml"

# ------------------------------------------------------------------------------
# Crossings and benches
# ------------------------------------------------------------------------------

# name, process, temperature, vdda, vddl, passives
# The sf and fs crossings at 3.6 V with 1.08 V run cold, where the level
# shifter is hardest; those at 3.0 V with 1.32 V run hot, where headroom is
# least and leakage most.
CROSSINGS = [
    ("ss_hot",       "ss", 150, 3.0, 1.08, "wcs"),
    ("ff_cold",      "ff", -40, 3.6, 1.32, "bcs"),
    ("ff_hot_3v0",   "ff", 150, 3.0, 1.32, "bcs"),
    ("sf_3v6",       "sf", -40, 3.6, 1.08, "typ"),
    ("fs_3v6",       "fs", -40, 3.6, 1.08, "typ"),
    ("sf_3v0",       "sf", 150, 3.0, 1.32, "typ"),
    ("fs_3v0",       "fs", 150, 3.0, 1.32, "typ"),
    ("ss_bcs",       "ss", -40, 3.0, 1.08, "bcs"),
    ("ff_wcs",       "ff", 150, 3.6, 1.32, "wcs"),
]

# name, deck, post command
BENCHES = [
    ("held",    "benches/held.sp",    "python3 benches/held.py --post"),
    ("loop",    "benches/loop.sp",    None),
    ("startup", "benches/startup.sp", None),
    ("opamp",   "benches/opamp.sp",   None),
    ("switch",  "benches/switch.sp",  None),
    ("polmux",  "benches/polmux.sp",  None),
]

# figures of the short table, by bench
SUMMARY = {
    "opamp":   ["dc_gain_db", "ugf_mhz", "pm_follower_deg"],
    "switch":  ["dead_min_ns", "dead_max_ns"],
    "startup": ["settle_err_pct", "unpowered_closed"],
    "polmux":  ["ron_kohm"],
    "loop":    ["pm_deg"],
    "held":    ["mean_err_pct"],
}

FIGURE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*$")

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------


def load_rows():
    """Rows with a limit on one bench figure, from the configuration and its includes."""
    rows = []
    pending = [CONFIG]
    while pending:
        with open(os.path.join(ROOT, pending.pop()), "rb") as handle:
            config = tomllib.load(handle)
        includes = config.get("include", [])
        pending += [includes] if isinstance(includes, str) else includes
        for row in config.get("spec", []):
            if "samples" in row or "statistic" in row:
                continue
            if "min" not in row and "max" not in row:
                continue
            bench, _, figure = row["figure"].partition(".")
            rows.append({"name": row["name"], "bench": bench, "figure": figure,
                         "min": row.get("min"), "max": row.get("max")})
    return rows


def judge(row, figures):
    """'met', 'missed' or 'not printed' for one row."""
    value = figures.get(row["figure"])
    if value is None or math.isnan(value):
        return "not printed"
    if row["min"] is not None and value < row["min"]:
        return "missed"
    if row["max"] is not None and value > row["max"]:
        return "missed"
    return "met"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def run(crossing, bench, netlist, out):
    name, process, temp, vdd, vddl, passives = crossing
    bench_name, deck, post = bench
    folder = os.path.join(out, name, bench_name)
    os.makedirs(folder, exist_ok=True)
    command = [sys.executable, os.path.join(ROOT, "benches", "crossing.py"), deck,
               "--process", process, "--temp", str(temp), "--vdd", str(vdd),
               "--vddl", str(vddl), "--passives", passives]
    if post:
        command += ["--post", post]
    environment = dict(os.environ, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=folder)
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    with open(os.path.join(folder, "stdout.txt"), "w") as handle:
        handle.write(result.stdout)
    with open(os.path.join(folder, "stderr.txt"), "w") as handle:
        handle.write(result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = math.nan
    error = ""
    if result.returncode != 0:
        error = (result.stderr.strip().splitlines() or [f"exit {result.returncode}"])[-1]
        log = os.path.join(folder, "crossing.log")
        if os.path.exists(log):
            with open(log) as handle:
                stops = [line.strip() for line in handle if "too small" in line.lower()]
            if stops:
                error += "; " + stops[0][-120:]
    return {"crossing": name, "bench": bench_name, "ok": result.returncode == 0,
            "error": error, "figures": figures}


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------


def conditions(crossing):
    _, process, temp, vdd, vddl, passives = crossing
    return f"{process}, {temp:g} C, {vdd:.1f} V, vddl {vddl:.2f} V, passives {passives}"


def text_table(results, rows, commit):
    lines = [f"Short benches at the corner crossings, schematic, commit {commit}", ""]
    for crossing in CROSSINGS:
        lines.append(f"{crossing[0]}: {conditions(crossing)}")
        for bench in BENCHES:
            result = results[(crossing[0], bench[0])]
            state = "ran" if result["ok"] else f"FAILED: {result['error']}"
            lines.append(f"  {bench[0]}: {state}")
            for key, value in result["figures"].items():
                lines.append(f"    {key} = {value:g}")
            for row in rows:
                if row["bench"] == bench[0]:
                    lines.append(f"    row {row['name']}: {judge(row, result['figures'])}")
        lines.append("")
    return "\n".join(lines)


def cell(result, rows):
    if not result["ok"]:
        stop = re.search(r"Timestep too small; time = (\S+),", result["error"])
        if stop:
            return f"run failed: timestep too small at {float(stop.group(1)) * 1e6:.2f} us"
        return "run failed"
    shown = []
    for key in SUMMARY[result["bench"]]:
        value = result["figures"].get(key)
        shown.append(f"{key} {value:.4g}" if value is not None else f"{key} missing")
    missed = [row["name"] for row in rows
              if row["bench"] == result["bench"] and judge(row, result["figures"]) != "met"]
    if missed:
        shown.append("missed: " + ", ".join(missed))
    return ", ".join(shown)


def rst_table(results, rows, commit):
    lines = [f"Short benches at the corner crossings on the schematic (scripts/crossings.py,",
             f"commit {commit}).", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Crossing", "     - Conditions"]
    lines += [f"     - {bench[0]}" for bench in BENCHES]
    for crossing in CROSSINGS:
        lines.append(f"   * - {crossing[0]}")
        lines.append(f"     - {conditions(crossing)}")
        for bench in BENCHES:
            lines.append(f"     - {cell(results[(crossing[0], bench[0])], rows)}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "crossings"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    os.makedirs(args.out, exist_ok=True)
    netlist = write_cells(ROOT, args.out, "cells.sp")
    rows = load_rows()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run, crossing, bench, netlist, args.out)
                   for crossing in CROSSINGS for bench in BENCHES]
        for future in concurrent.futures.as_completed(futures):
            result = future.result()
            results[(result["crossing"], result["bench"])] = result
            print(f"{result['crossing']} {result['bench']}: "
                  f"{'ran' if result['ok'] else 'FAILED ' + result['error']}", flush=True)

    with open(os.path.join(args.out, "crossings.txt"), "w") as handle:
        handle.write(text_table(results, rows, commit) + "\n")
    with open(os.path.join(args.out, "crossings.rst"), "w") as handle:
        handle.write(rst_table(results, rows, commit))

    failed = [key for key, result in results.items() if not result["ok"]]
    missed = [(key, row["name"]) for key, result in results.items() for row in rows
              if row["bench"] == key[1] and judge(row, result["figures"]) != "met"]
    print(f"{len(results)} runs, {len(failed)} failed, {len(missed)} rows missed; "
          f"tables in {args.out}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
