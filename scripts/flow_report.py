#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_report.py  figures of the controller's routed flow
# ---------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys

DRC_METRIC = "detailedroute__route__drc_errors"
STA_LINE = re.compile(r"^(check_setup_clean|worst_setup_slack_ns|worst_hold_slack_ns) (\S+)$")

# OpenSTA gives 1e30 as the slack of a check that has no path
NO_PATH = 1e20

FINAL_METRICS = {
    "cell_count": "finish__design__instance__count__stdcell",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "core_area_um2": "finish__design__core__area",
    "die_area_um2": "finish__design__die__area",
}


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None


def metric(data, key, path):
    if key not in data:
        raise ReportError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}")
    return value


# ---------------------------------------------------------------------------
# Detailed-route violations
# ---------------------------------------------------------------------------

# The router's metric and its violation list must agree, so that neither a
# stale list nor a lost metric passes.
def route_violations(metrics_path, drc_path):
    count = metric(read_json(metrics_path), DRC_METRIC, metrics_path)
    if count != int(count) or count < 0:
        raise ReportError(f"{metrics_path}: {DRC_METRIC} is {count}")

    text = read_text(drc_path)
    listed = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if text.strip() and listed == 0:
        raise ReportError(f"{drc_path}: no violation entries in a non-empty report")
    if listed != count:
        raise ReportError(f"{drc_path}: {listed} violations listed, {int(count)} in {metrics_path}")
    return int(count)


# ---------------------------------------------------------------------------
# Slack at one corner
# ---------------------------------------------------------------------------

def corner_slack(path):
    slack = {}
    clean = None
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        match = STA_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}: unread line {line.strip()!r}")
        if match.group(1) == "check_setup_clean":
            clean = match.group(2)
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"{path}: {match.group(1)} is {match.group(2)!r}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise ReportError(f"{path}: {match.group(1)} has no constrained path")
        slack[match.group(1)] = value

    if clean is None:
        raise ReportError(f"{path}: no check_setup_clean")
    if clean != "1":
        raise ReportError(f"{path}: check_setup found unconstrained endpoints or loops")
    for name in ("worst_setup_slack_ns", "worst_hold_slack_ns"):
        if name not in slack:
            raise ReportError(f"{path}: no {name}")
    return slack["worst_setup_slack_ns"], slack["worst_hold_slack_ns"]


def worst_slack(corners):
    if not corners:
        raise ReportError("no corner reports")
    slacks = {name: corner_slack(path) for name, path in corners.items()}
    setup = min(value[0] for value in slacks.values())
    hold = min(value[1] for value in slacks.values())
    return slacks, setup, hold


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def corner_argument(text):
    name, _, path = text.partition("=")
    if not name or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, got {text!r}")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the controller's routed flow")
    parser.add_argument("--route-metrics", required=True, help="5_2_route.json")
    parser.add_argument("--route-drc", required=True, help="5_route_drc.rpt")
    parser.add_argument("--final-metrics", required=True, help="6_report.json")
    parser.add_argument("--sta", type=corner_argument, action="append", default=[],
                        required=True, help="CORNER=PATH of corner_sta.tcl's report")
    parser.add_argument("--flow-seconds", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        violations = route_violations(args.route_metrics, args.route_drc)
        corners = dict(args.sta)
        if len(corners) != len(args.sta):
            raise ReportError("a corner is given twice")
        slacks, setup, hold = worst_slack(corners)
        final = read_json(args.final_metrics)
        design = {name: metric(final, key, args.final_metrics) for name, key in FINAL_METRICS.items()}
    except ReportError as error:
        print(f"flow_report.py: {error}", file=sys.stderr)
        return 1

    print(f"flow_wall_s = {args.flow_seconds:.1f}")
    for name, value in design.items():
        print(f"{name} = {value:g}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
