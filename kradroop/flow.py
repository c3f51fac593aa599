"""Figures of the encoder's run through the stock OpenROAD flow, printed as `name = value` for signoff.

Run from the project root after flow/encoder.sh: python3 -m kradroop.flow [WORK_HOME]
"""

import json
import re
import sys
from pathlib import Path

RUN = Path("sky130hd") / "kd_encoder" / "base"
CORNERS = ("slow", "fast")
PATH_TYPE = {"setup": "max", "hold": "min"}

HEADER = re.compile(r"^== (.+)$", re.M)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
PATH = re.compile(r"^Path Type: (\w+)\s*\nCorner: (\w+)\s*$", re.M)
POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", re.M)


class FlowError(Exception):
    pass


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None


def route_violations(text):
    """DRC violations left after detailed routing, from the router's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON ({error})") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(value) is not int or value < 0:
        raise FlowError(f"route metrics give no violation count (found {value!r})")
    return value


def sections(text):
    """Report text under each `== NAME` line, by name."""
    heads = list(HEADER.finditer(text))
    found = {}
    for head, following in zip(heads, heads[1:] + [None]):
        name = head.group(1).strip()
        if name in found:
            raise FlowError(f"section '{name}' appears twice")
        found[name] = text[head.end():following.start() if following else len(text)]
    return found


def section(found, name):
    if name not in found:
        raise FlowError(f"the report has no section '{name}'")
    return found[name]


def check_units(found):
    if not re.search(r"^\s*time 1ns\s*$", section(found, "units"), re.M):
        raise FlowError("the report's time unit is not 1ns")


def corner_slack(body, check, corner):
    """Least slack of the paths in one corner's report, checked against its path type and corner."""
    paths = PATH.findall(body)
    slacks = SLACK.findall(body)
    if not slacks:
        raise FlowError(f"no slack in the {check} report at the {corner} corner")
    if len(paths) != len(slacks):
        raise FlowError(f"{len(paths)} paths but {len(slacks)} slacks in the {check} report at {corner}")
    for path_type, path_corner in paths:
        if (path_type, path_corner) != (PATH_TYPE[check], corner):
            raise FlowError(f"a {path_type} path at {path_corner} in the {check} report at {corner}")
    values = []
    for text, verdict in slacks:
        value = number(text, f"{check} slack at {corner}")
        if (value < 0) != (verdict == "VIOLATED"):
            raise FlowError(f"{check} slack {value} at {corner} is marked {verdict}")
        values.append(value)
    return min(values)


def worst_slack(found, check):
    """Least slack of one check over the slow and fast corners, in ns."""
    return min(corner_slack(section(found, f"{check} {corner}"), check, corner) for corner in CORNERS)


def total_power_mw(body):
    """Total of OpenSTA's power report, in mW."""
    if "Power (Watts)" not in body:
        raise FlowError("the power report is not in watts")
    rows = POWER_TOTAL.findall(body)
    if len(rows) != 1:
        raise FlowError(f"{len(rows)} total rows in the power report")
    internal, switching, leakage, total = (number(text, "power") for text in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"power total {total} is not the sum of its parts")
    return total * 1e3


def figures(work):
    """route_violations, setup_slack_ns, hold_slack_ns and power_mw of a finished run in `work`."""
    route = (work / "logs" / RUN / "5_2_route.json").read_text()
    found = sections((work / "reports" / RUN / "kd_corners.rpt").read_text())
    check_units(found)
    return {
        "route_violations": route_violations(route),
        "setup_slack_ns": worst_slack(found, "setup"),
        "hold_slack_ns": worst_slack(found, "hold"),
        "power_mw": total_power_mw(section(found, "power typical")),
    }


def main(argv):
    work = Path(argv[1]) if len(argv) > 1 else Path("build/flow")
    try:
        values = figures(work)
    except (FlowError, OSError) as error:
        print(f"encoder flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
