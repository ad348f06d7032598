# ==============================================================================
# flow_reports.py   Slack and routing figures from the flow's reports
# ==============================================================================
"""Figures of the stock flow, read from the metrics that the flow writes.

The flow's text reports round slack to 10 ps, so a path that misses by 4 ps
prints -0.00; its metrics keep six digits, and the figures come from those.
"""

import json
import math
import os

RUN = os.path.join("ihp-sg13g2", "vitora_seq", "base")

# Figure, metrics file under logs/, and the flow's key
FIGURES = (
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
)


class ReportError(ValueError):
    pass


def read_metric(path, key):
    """The last value the flow wrote under key in one metrics file.

    A key can be written more than once, as when the router runs again after
    antenna repair, and the last entry is the final one.
    """
    if not os.path.isfile(path):
        raise ReportError(f"{path} is missing")
    with open(path) as handle:
        text = handle.read()
    try:
        pairs = json.loads(text, object_pairs_hook=list)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} line {error.lineno} cannot be read: {error.msg}") from None
    if not isinstance(pairs, list):
        raise ReportError(f"{path} holds no metrics")
    values = [value for name, value in pairs if name == key]
    if not values:
        raise ReportError(f"{path} has no {key}")
    value = values[-1]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path} gives {key} as {value!r}, not a number")
    return value


def figures(work):
    """Setup and hold slack in ns, worst over the flow's corners, and the
    router's violation count, from a flow run in the folder work."""
    logs = os.path.join(work, "logs", RUN)
    found = {}
    for name, report, key in FIGURES:
        found[name] = read_metric(os.path.join(logs, report), key)
    count = found["route_violations"]
    if count != int(count) or count < 0:
        raise ReportError(f"route violations read as {count}")
    found["route_violations"] = int(count)
    return found
