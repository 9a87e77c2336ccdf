#!/usr/bin/env python3
import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
DESIGN = "rf_ctrl"
CORNERS = {"slow", "fast"}

# The text report prints slacks to 0.01 ns, and the metrics keep the full figure.
ROUNDING_NS = 0.006

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
WORST_LINE = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)\s*$")
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$")


class ReportError(Exception):
    pass


# TEXT REPORT
def sections(text):
    """Splits an ORFS report into its titled sections."""
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("=====") and index + 2 < len(lines) and lines[index + 2].startswith("-----"):
            title = lines[index + 1].strip()
            body = []
            for following in lines[index + 3:]:
                if following.startswith("====="):
                    break
                body.append(following)
            found[title] = body
    return found


def path_slacks(body, kind):
    """Slack and corner of every path that a report_checks section prints."""
    paths = []
    corner = None
    for line in body:
        match = CORNER_LINE.match(line)
        if match:
            corner = match.group(1)
            continue
        match = SLACK_LINE.match(line)
        if not match:
            continue
        slack = float(match.group(1))
        # OpenSTA prints a miss of under 5 ps as -0.00 (VIOLATED).
        if slack < 0 if match.group(2) == "MET" else slack > 0:
            raise ReportError(f"{kind} slack {slack} is marked {match.group(2)}")
        if corner not in CORNERS:
            raise ReportError(f"{kind} path of {slack} ns is timed at corner {corner}, not slow or fast")
        paths.append((slack, corner))
        corner = None
    return paths


def finish_slacks(text, stage="finish"):
    """Worst setup and hold slack (ns) of the final report, each with the corner of its path."""
    found = sections(text)
    setup_title = f"{stage} report_checks -path_delay max"
    hold_title = f"{stage} report_checks -path_delay min"
    worst_title = f"{stage} report_worst_slack"
    for title in (setup_title, hold_title, worst_title):
        if title not in found:
            raise ReportError(f"no section '{title}'")

    setup = path_slacks(found[setup_title], "setup")
    hold = path_slacks(found[hold_title], "hold")
    if not hold:
        raise ReportError("the report holds no hold path")
    worst = {}
    for line in found[worst_title]:
        match = WORST_LINE.match(line)
        if match:
            worst[match.group(1)] = float(match.group(2))
    if "max" not in worst:
        raise ReportError("the worst-slack section gives no setup figure")

    # Latch inputs that borrow time may be the worst setup endpoints and print no path.
    setup_path = min(setup, key=lambda item: item[0]) if setup else (worst["max"], None)
    setup_worst = min(worst["max"], setup_path[0])
    setup_corner = setup_path[1] if setup_path[0] == setup_worst else None
    hold_worst = min(hold, key=lambda item: item[0])
    if "min" in worst and worst["min"] < hold_worst[0]:
        hold_worst = (worst["min"], None)
    return {"setup": (setup_worst, setup_corner), "hold": hold_worst}


# METRICS
def metric(metrics, key):
    if key not in metrics:
        raise ReportError(f"metrics lack {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ReportError(f"metric {key} is {value!r}")
    return float(value)


def agree(name, text_ns, metric_ns):
    if abs(text_ns - metric_ns) > ROUNDING_NS:
        raise ReportError(f"{name} slack is {text_ns} ns in the report and {metric_ns} ns in the metrics")


# ROUTE
def drc_count(text):
    """Violations that the detailed router leaves in its DRC report (empty when clean)."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"unexpected line in the DRC report: {line.strip()}")
    return count


# READING A RUN
def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    needed = [reports / "6_finish.rpt", logs / "6_report.json", reports / "5_route_drc.rpt", logs / "5_2_route.json"]
    for path in needed:
        if not path.is_file():
            raise ReportError(f"missing {path}")
    finish_text, finish_json, drc_text, route_json = needed

    slacks = finish_slacks(finish_text.read_text())
    try:
        finish_metrics = json.loads(finish_json.read_text())
        route_metrics = json.loads(route_json.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"unreadable metrics: {error}") from error
    setup = metric(finish_metrics, "finish__timing__setup__ws")
    hold = metric(finish_metrics, "finish__timing__hold__ws")
    agree("setup", slacks["setup"][0], setup)
    agree("hold", slacks["hold"][0], hold)

    violations = drc_count(drc_text.read_text())
    routed = metric(route_metrics, "detailedroute__route__drc_errors")
    if routed != violations:
        raise ReportError(f"the DRC report lists {violations} violations and the router counted {routed:g}")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations,
            "setup_corner": slacks["setup"][1], "hold_corner": slacks["hold"][1]}


# FLOW
def run_flow(work, threads):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    # The stock Makefile does not follow the SDC or this configuration, so every run starts clean.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={threads}", "all"]
    start = time.monotonic()
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result.returncode, wall, usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    default_work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "flow"
    parser.add_argument("--work", type=pathlib.Path, default=default_work)
    parser.add_argument("--threads", type=int, default=2)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args()
    work = args.work.resolve()

    if not args.reports_only:
        code, wall, cpu = run_flow(work, args.threads)
        print(f"flow took {wall:.0f} s of wall time and {cpu:.0f} s of CPU on {args.threads} threads")
        if code != 0:
            tail = (work / "make.log").read_text().splitlines()[-20:]
            print("\n".join(tail))
            print(f"the flow stopped with code {code}; log in {work / 'make.log'}")
            return 1

    try:
        result = figures(work)
    except ReportError as error:
        print(f"flow reports: {error}")
        return 1
    for check in ("setup", "hold"):
        corner = result[f"{check}_corner"]
        print(f"worst {check} path: {corner + ' corner' if corner else 'no path printed'}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
