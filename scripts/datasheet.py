#!/usr/bin/env python3
# ==============================================================================
# datasheet.py   Characteristics tables from one sign-off run
# ==============================================================================
"""Write the datasheet's characteristics table and the README's results.

Reads the rows of both configurations in signoff/ (with the limits they
include) and the figures of one signoff run of each, and writes
doc/characteristics.rst and the results block of README.md. Both name the
run's commit.
"""

import argparse
import csv
import json
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ngspice  # noqa: E402
import measure  # noqa: E402

CORNERS = ("typical", "slow", "fast")

# The drawn cells, each judged alone in a configuration of its own
DRAWN = {"vitora_ring": "ring", "vitora_opamp": "op-amp", "vitora_swdrv": "switch driver",
         "vitora_bias": "bias", "vitora_polmux": "polarity multiplexer",
         "vitora_core": "core"}
README_START = "<!-- results: written by scripts/datasheet.py -->"
README_END = "<!-- end of results -->"


def load_rows(name):
    with open(os.path.join(ROOT, "signoff", name + ".toml"), "rb") as handle:
        own = tomllib.load(handle)
    locked = {}
    if "include" in own:
        with open(os.path.join(ROOT, own["include"]), "rb") as handle:
            locked = tomllib.load(handle)
    return locked.get("spec", []) + own.get("spec", [])


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        return "reported"
    return f"{text} {unit}".strip()


def netlist_source(cells):
    """Source of a transistor figure from the cells that its netlist holds extracted."""
    if not cells:
        return "transistors, schematic"
    extractions = " and ".join(sorted(set(cells.values())))
    leaves = sorted(name for name in cells if name != "vitora_core")
    if "vitora_core" in cells and not leaves:
        return f"transistors; core extracted flat with its blocks, {extractions}"
    names = ", ".join(DRAWN.get(name, name) for name in leaves)
    text = f"transistors; {names} extracted, {extractions}"
    if "vitora_core" in cells:
        text += "; bus loads from the core's extraction"
    return text


def source(run, row, name="vitora"):
    """Where a row's figure comes from: model, schematic or extracted cells."""
    bench = row["figure"].split(".")[0]
    if row["name"] == "model_agreement":
        return "model against transistors"
    if bench == "sequencer":
        return "gate netlist in Icarus" if "gate" in row["figure"] else "RTL in Icarus"
    if bench == "flow":
        return "OpenROAD flow"
    if bench == "seq_gates":
        return "gate netlist, transistors"
    if bench == name:
        return "layout"
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        return "not run"
    for entry in sorted(os.listdir(folder)):
        cells = os.path.join(folder, entry, "cells.spice")
        if os.path.isfile(cells):
            text = netlist_source(ngspice.extracted_cells(cells))
            if bench == "startup_branch":
                text += "; bias schematic"
            return text
    return "not run"


def read_values(run):
    values = {}
    with open(os.path.join(run, "spec", "values.csv")) as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0].rstrip(",")
            polarity = re.search(r"polarity=(\d)", entry["where"])
            key = (entry["row"], corner)
            values.setdefault(key, []).append((polarity.group(1) if polarity else "",
                                               number(entry["value"])))
    return values


def read_status(run):
    """signoff's own status of each row, by the row's description."""
    status = {}
    with open(os.path.join(run, "spec", "table.md")) as handle:
        for line in handle:
            cells = [entry.strip() for entry in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                status[cells[0]] = cells[-1]
    if not status:
        raise ValueError(f"no rows in the table of {run}")
    return status


def number(text):
    value = float(text)
    if value.is_integer() and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.5g}"


def cell(entries):
    if not entries:
        return ""
    entries = sorted(entries)
    if len(entries) == 2 and entries[0][0] == "0" and entries[1][0] == "1":
        return f"{entries[0][1]} / {entries[1][1]}"
    return ", ".join(value for _, value in entries)


def table(run, name="vitora"):
    rows = load_rows(name)
    values = read_values(run)
    status = read_status(run)
    lines = []
    for row in rows:
        corners = [cell(values.get((row["name"], corner), [])) for corner in CORNERS]
        samples = values.get((row["name"], "typical"), [])
        if "samples" in row and "statistic" not in row and samples:
            largest = max((value for _, value in samples), key=lambda text: abs(float(text)))
            corners[0] = f"{largest}, largest of {len(samples)}"
        # signoff labels every figure of a configuration of kind models as
        # schematic, so the Source column reads the run's own netlist instead.
        verdict = status.get(row.get("about", row["name"]), "not run")
        verdict = re.sub(r" on the schematic| on the layout", "", verdict)
        lines.append([row["name"], row.get("about", row["name"]), limit_text(row)] + corners
                     + [source(run, row, name), verdict])
    return lines


def goals(run, origin):
    """The goals' figures, printed by signoff without a bound."""
    with open(os.path.join(run, "report.json")) as handle:
        report = json.load(handle)
    lines = []
    for name, entry in report["checks"]["goals"]["figures"].items():
        lines.append([name, "State sigma over held-mean sigma, stretch", "at least 10",
                      f"{entry['value']:.5g}", "", "", origin, "recorded (stretch)"])
    return lines


def printed(run, bench, corner, name):
    """A figure as a bench printed it, from its run folder at polarity 0."""
    for folder in (f"{corner}_polarity_0", corner):
        log = os.path.join(run, "spec", bench, folder, "command.log")
        if os.path.isfile(log):
            with open(log) as handle:
                found = re.findall(rf"^{name} = (\S+)$", handle.read(), re.M)
            if len(found) != 1:
                raise ValueError(f"{log} prints {name} {len(found)} times")
            return number(found[0])
    return ""


def supply(run, origin):
    """Supply current at each corner, which only typical limits."""
    corners = [printed(run, "gain", corner, "idd_ua") for corner in CORNERS]
    return [["idd_by_corner", "Analog supply current at each corner", "reported uA"]
            + corners + [origin, "reported"]]


def layout_checks(run, name, rows=()):
    """DRC and LVS of a drawn cell, and its area where no row of its own gives it."""
    with open(os.path.join(run, "report.json")) as handle:
        report = json.load(handle)
    short = name.replace("vitora_", "")
    lines = []
    for check, about in (("drc", f"Kit DRC of the drawn {DRAWN[name]}"),
                         ("lvs", f"LVS of the drawn {DRAWN[name]}")):
        items = report["checks"][check]["items"]
        text = "; ".join(item["text"] for item in items)
        verdict = "met" if all(item["status"] == "pass" for item in items) else "missed"
        lines.append([f"{short}_{check}", about, "clean" if check == "drc" else "match",
                      text, "", "", "layout", verdict])
    area = report["figures"].get(f"{name}.area_um2")
    if area is not None and f"{short}_area" not in {line[0] for line in rows}:
        lines.append([f"{short}_area", f"Area of the drawn {DRAWN[name]}", "reported um2",
                      number(str(area)), "", "",
                      "layout", "reported"])
    return lines


def all_rows(run_root):
    """Every row of every configuration, the goals and the drawn cells' layout checks."""
    main = os.path.join(run_root, "vitora")
    origin = source(main, {"name": "gain_error", "figure": "gain.gain_err_pct"})
    lines = table(main) + supply(main, origin) + goals(main, origin)
    for name in DRAWN:
        run = os.path.join(run_root, name)
        rows = table(run, name)
        lines += rows + layout_checks(run, name, rows)
    return lines


HEADER = ["Row", "Description", "Limit", "Typical", "Slow", "Fast", "Source", "Status"]


def rst(lines, commit):
    out = [f".. Written by scripts/datasheet.py from the signoff run of commit {commit}.",
           "",
           ".. list-table::",
           "   :header-rows: 1",
           "   :widths: 12 30 12 12 12 12 14 8",
           ""]
    for number, entries in enumerate([HEADER] + lines):
        for index, entry in enumerate(entries):
            out.append(f"   {'* -' if index == 0 else '  -'} {entry}")
    return "\n".join(out) + "\n"


def markdown(lines, commit):
    out = [README_START,
           f"Figures of the signoff run of commit {commit}; polarity 0 / 1 where a row has both.",
           "",
           "| " + " | ".join(HEADER[:1] + HEADER[2:]) + " |",
           "|" + "---|" * (len(HEADER) - 1)]
    for entries in lines:
        out.append("| " + " | ".join(entries[:1] + entries[2:]) + " |")
    out.append(README_END)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("commit", help="commit that the run was made on")
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff"),
                        help="signoff's output folder, holding vitora and vitora_ring")
    args = parser.parse_args(argv)
    try:
        lines = all_rows(args.run)
    except (OSError, KeyError, ValueError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(ROOT, "doc", "characteristics.rst"), "w") as handle:
        handle.write(rst(lines, args.commit))
    readme = os.path.join(ROOT, "README.md")
    with open(readme) as handle:
        text = handle.read()
    if README_START not in text or README_END not in text:
        print("datasheet: README.md has no results block", file=sys.stderr)
        return 1
    start = text.index(README_START)
    end = text.index(README_END) + len(README_END)
    with open(readme, "w") as handle:
        handle.write(text[:start] + markdown(lines, args.commit) + text[end:])
    print("wrote doc/characteristics.rst and the results of README.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
