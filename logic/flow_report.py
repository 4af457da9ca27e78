# Control logic flow reports
import argparse
import json
import math
import re
import sys
from pathlib import Path

# The slack of each corner is read from 6_corners.rpt, which the flow's final
# step writes (logic/flow/final_report.tcl) with the flow's own extraction
# loaded, and its worst must agree with the flow's final report, 6_finish.rpt.
# The DRC and antenna counts are the detailed router's own metrics, and the
# unrouted nets are counted in 6_corners.rpt.
FLOW = Path("build/flow")
DESIGN = "sky130hd/halrail_ctrl/base"
CORNERS = ("slow", "fast")
CHECKS = (("setup", "max"), ("hold", "min"))
ROUTE_METRICS = (("drc_errors", "detailedroute__route__drc_errors"),
                 ("antenna_nets", "detailedroute__antenna__violating__nets"))
# The flow's report prints two decimals, the corners' report three.
AGREEMENT_NS = 0.006

SECTION = re.compile(r"^=+\n(finish [^\n]*)\n-+\n(.*?)(?=^=+\n|\Z)", re.MULTILINE | re.DOTALL)
GROUP = re.compile(r"(max|min)_delay/(setup|hold) group \S+")
ENDPOINT = re.compile(r"\S.*?\s(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(\S+) \((MET|VIOLATED)\)")
PATH_SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")


class ReportError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def sections(path):
    # Split a report into its titled sections
    found = {}
    for title, body in SECTION.findall(read_text(path)):
        if title in found:
            raise ReportError(f"{path}: section '{title}' appears twice")
        found[title] = body
    if not found:
        raise ReportError(f"{path}: no report section found")
    return found


def section(found, path, title):
    if title not in found:
        raise ReportError(f"{path}: section '{title}' is missing")
    return found[title]


def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is {text}")
    return value


def endpoint_slack(body, path, title):
    # Worst slack of a report_checks -format end section. Every line other
    # than a heading must be a path, so that a garbled one is not passed over.
    slacks = []
    for line in map(str.strip, body.splitlines()):
        if not line or line.startswith(("Required", "Endpoint", "---")) or GROUP.fullmatch(line):
            continue
        match = ENDPOINT.fullmatch(line)
        if not match:
            raise ReportError(f"{path}: unreadable line in '{title}': {line}")
        slacks.append(number(match[3], path, "slack"))
    if not slacks:
        raise ReportError(f"{path}: section '{title}' has no path")
    return min(slacks)


def read_corners(path):
    # Worst setup and hold slack of each corner, and the unrouted nets
    found = sections(path)
    figures = {}
    for corner in CORNERS:
        for check, delay in CHECKS:
            title = f"finish report_checks -path_delay {delay} -corner {corner}"
            figures[f"{check}_slack_{corner}_ns"] = endpoint_slack(section(found, path, title), path, title)
    body = section(found, path, "finish unrouted nets")
    match = re.fullmatch(r"unrouted nets (\S+)", body.strip())
    if not match:
        raise ReportError(f"{path}: section 'finish unrouted nets' holds no count")
    figures["unrouted_nets"] = count(match[1], path, "unrouted nets")
    return figures


def read_finish(path):
    # Worst setup and hold slack over both corners, from the flow's own report
    found = sections(path)
    title = "finish report_worst_slack"
    match = re.fullmatch(r"worst slack max (\S+)", section(found, path, title).strip())
    if not match:
        raise ReportError(f"{path}: section '{title}' holds no worst slack")
    setup = number(match[1], path, "worst setup slack")
    title = "finish report_checks -path_delay min"
    body = section(found, path, title)
    slacks = [number(match[1], path, "hold slack") for match in map(PATH_SLACK.match, body.splitlines()) if match]
    if not slacks:
        raise ReportError(f"{path}: section '{title}' has no slack line")
    if len(slacks) != len(re.findall(r"^Startpoint:", body, re.MULTILINE)):
        raise ReportError(f"{path}: section '{title}' has a path without a readable slack")
    return {"setup": setup, "hold": min(slacks)}


def count(text, path, what):
    value = number(text, path, what)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {what} is {text}, not a count")
    return int(value)


def read_route(path):
    # DRC errors and antenna violations left by the detailed router
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"cannot parse {path}: {error}") from None
    figures = {}
    for name, key in ROUTE_METRICS:
        if key not in metrics:
            raise ReportError(f"{path}: {key} is missing")
        if isinstance(metrics[key], bool) or not isinstance(metrics[key], (int, float)):
            raise ReportError(f"{path}: {key} is {metrics[key]!r}, not a number")
        figures[name] = count(str(metrics[key]), path, key)
    return figures


def figures(flow):
    reports = flow / "reports" / DESIGN
    progress(f"reading {reports / '6_corners.rpt'}")
    corners = read_corners(reports / "6_corners.rpt")
    progress(f"reading {reports / '6_finish.rpt'}")
    worst = read_finish(reports / "6_finish.rpt")
    route_log = flow / "logs" / DESIGN / "5_2_route.json"
    progress(f"reading {route_log}")
    route = read_route(route_log)

    # worst of the corners, checked against the flow's own figure
    result = {}
    for check, _ in CHECKS:
        value = min(corners[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
        if abs(value - worst[check]) > AGREEMENT_NS:
            raise ReportError(f"worst {check} slack of the corners, {value:.3f} ns, differs from the flow's final report, {worst[check]:.2f} ns")
        result[f"{check}_slack_ns"] = value
        for corner in CORNERS:
            result[f"{check}_slack_{corner}_ns"] = corners[f"{check}_slack_{corner}_ns"]
    result["violations"] = route["drc_errors"] + route["antenna_nets"] + corners["unrouted_nets"]
    result["drc_errors"] = route["drc_errors"]
    result["antenna_nets"] = route["antenna_nets"]
    result["unrouted_nets"] = corners["unrouted_nets"]
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the figures of halrail_ctrl's flow reports")
    parser.add_argument("--flow", type=Path, default=FLOW, help="the flow's WORK_HOME")
    options = parser.parse_args(arguments)
    if not options.flow.is_dir():
        raise ReportError(f"{options.flow} is missing: run make flow")
    for name, value in figures(options.flow).items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow_report: error: {error}", file=sys.stderr)
        sys.exit(1)
