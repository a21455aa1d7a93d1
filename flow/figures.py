import json
import math
import re
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2") / "lempf_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# the metrics JSON rounds some slacks to the picosecond
AGREEMENT_NS = 0.002

# OpenSTA reports an unconstrained corner as a slack of about 1e30
UNCONSTRAINED_NS = 1e6

CORNER_LINE = re.compile(r"Corner: (\w+)")
SLACK_LINE = re.compile(r"worst (setup|hold) slack (\S+)")


class ReportError(Exception):
    pass


def read_metrics(path, names):
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"missing report {path}")
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}")
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")

    values = {}
    for name in names:
        if name not in metrics:
            raise ReportError(f"{path} has no metric {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: {name} is {value!r}, not a number")
        values[name] = value
    return values


def read_corner_slack(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReportError(f"missing report {path}")

    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue

        match = CORNER_LINE.fullmatch(line)
        if match:
            corner = match.group(1)
            if corner in slacks:
                raise ReportError(f"{path}:{number}: corner {corner} appears twice")
            slacks[corner] = {}
            continue

        match = SLACK_LINE.fullmatch(line)
        if not match:
            raise ReportError(f"{path}:{number}: unparsed line '{line}'")
        if corner is None:
            raise ReportError(f"{path}:{number}: slack before any corner")
        check, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise ReportError(f"{path}:{number}: '{field}' is not a slack")
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ReportError(f"{path}:{number}: {check} slack {field} at {corner} is not of a constrained path")
        if check in slacks[corner]:
            raise ReportError(f"{path}:{number}: {check} slack at {corner} appears twice")
        slacks[corner][check] = value

    for corner in CORNERS:
        for check in CHECKS:
            if check not in slacks.get(corner, {}):
                raise ReportError(f"{path} has no {check} slack at corner {corner}")
    return slacks


def count(path, name, value):
    if not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: {name} is {value!r}, not a count")
    return value


def figures(route_json, finish_json, slack_report):
    drc = "detailedroute__route__drc_errors"
    antenna = "detailedroute__antenna__violating__nets"
    route = read_metrics(route_json, (drc, antenna))
    violations = count(route_json, drc, route[drc]) + count(route_json, antenna, route[antenna])

    slacks = read_corner_slack(slack_report)

    # the flow's own worst slack over both corners must agree with the corner report
    finish = read_metrics(finish_json, ("finish__timing__setup__ws", "finish__timing__hold__ws"))
    for check in CHECKS:
        flow_worst = finish[f"finish__timing__{check}__ws"]
        corner_worst = min(slacks[corner][check] for corner in CORNERS)
        if abs(flow_worst - corner_worst) > AGREEMENT_NS:
            raise ReportError(f"worst {check} slack is {flow_worst} ns in {finish_json} "
                              f"but {corner_worst} ns in {slack_report}")

    result = {"violations": violations}
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = min(slacks[corner][check] for check in CHECKS)
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    work = Path(argv[1])
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    try:
        result = figures(logs / "5_2_route.json", logs / "6_report.json", reports / "6_corner_slack.rpt")
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {result['violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
