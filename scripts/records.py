# ==============================================================================
# records.py   Shared set-up of the records made outside CI
# ==============================================================================
"""Corners, run folders and tables of the records made outside CI.

The blocks are the schematic leaf cells, as in the crossing runs.
"""

import concurrent.futures
import csv
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crossing  # noqa: E402
import measure  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "vitora.limits.toml")
OUT = os.path.join(ROOT, "build", "records")

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------


def corners(path=LIMITS):
    """The specification's corners as name: (process, temp, vdd, vddl, passives)."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    found = {}
    for corner in config.get("corner", []):
        try:
            found[corner["name"]] = (corner["process"], float(corner["temp"]),
                                     float(corner["vdd"]), float(corner["params"]["vddl"]),
                                     corner.get("res", "typ"))
        except (KeyError, TypeError, ValueError) as error:
            raise measure.MeasureError(f"corner {corner.get('name')} in {path}: {error}") from error
    return found


def conditions(process, temp, vdd, vddl, passives):
    return f"{process}, {temp:g} C, {vdd:g} V, vddl {vddl:g} V, passives {passives}"


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------


def prepare(folder, process, temp, vdd, vddl, passives, polarity=0):
    """Header, schematic cells and .spiceinit in folder; returns the run's environment."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    lines = crossing.corner(process, temp, vdd, vddl, passives, crossing.spice_options(ROOT))
    with open(header, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    netlist = crossing.write_cells(ROOT, folder)
    return dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=header,
                SIGNOFF_NETLIST=netlist, SIGNOFF_POLARITY=str(polarity),
                SIGNOFF_VDD=str(vdd), SIGNOFF_VDDL=str(vddl), SIGNOFF_TEMP=str(temp))


def run_command(command, environment, log):
    """Run one command in the project root; returns its exit code and output."""
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    return result.returncode, result.stdout


def run_all(tasks, jobs=2):
    """Call each task in a pool of jobs threads; returns the results in task order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda task: task(), tasks))


def commit():
    """Short commit of the worktree, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    if not head:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + ("-dirty" if dirty else "")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------


def write_csv(path, comment, columns, rows):
    """A CSV file whose first line is a comment naming the run that made it."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)
