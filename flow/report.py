import argparse
import json
import math
import re
import sys
from pathlib import Path

STAGE_DIR = Path("ihp-sg13g2") / "rx_logic" / "base"
CORNERS = ("slow", "fast")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


class ReportError(Exception):
    pass


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def parse_corners(text, source="6_corners.rpt"):
    slack = {}
    unconstrained = None
    for index, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{index}"
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 3 and fields[1] in ("setup_slack_ns", "hold_slack_ns"):
            key = (fields[0], fields[1])
            if key in slack:
                raise ReportError(f"{where}: {fields[0]} {fields[1]} given twice")
            slack[key] = number(fields[2], where)
        elif len(fields) == 2 and fields[0] == "unconstrained_endpoints":
            if unconstrained is not None or not fields[1].isdigit():
                raise ReportError(f"{where}: bad line '{line}'")
            unconstrained = int(fields[1])
        else:
            raise ReportError(f"{where}: unknown line '{line}'")

    # WORST OVER CORNERS
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        missing = [corner for corner in CORNERS if (corner, name) not in slack]
        if missing:
            raise ReportError(f"{source}: no {name} for corner {', '.join(missing)}")
        figures[name] = min(slack[(corner, name)] for corner in CORNERS)
    if unconstrained is None:
        raise ReportError(f"{source}: no unconstrained_endpoints line")
    figures["unconstrained_endpoints"] = unconstrained
    return figures


def parse_route(text, source="5_2_route.json"):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{source}: not JSON ({error.msg})") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{source}: no count of detailedroute__route__drc_errors")
    return value


def check_derate(text, source="6_final.sdc"):
    lines = {re.sub(r"\s+", " ", line.strip()) for line in text.splitlines()}
    for derate in DERATES:
        if derate not in lines:
            raise ReportError(f"{source}: '{derate}' is missing, so the slack is not derated")


def figures(work):
    reports = work / "reports" / STAGE_DIR
    logs = work / "logs" / STAGE_DIR
    results = work / "results" / STAGE_DIR
    check_derate(read(results / "6_final.sdc"), str(results / "6_final.sdc"))
    found = {"route_violations": parse_route(read(logs / "5_2_route.json"), str(logs / "5_2_route.json"))}
    found.update(parse_corners(read(reports / "6_corners.rpt"), str(reports / "6_corners.rpt")))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the rx_logic flow from its final reports.")
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME (build/flow)")
    args = parser.parse_args(argv)
    try:
        found = figures(args.work)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"unconstrained_endpoints = {found['unconstrained_endpoints']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
