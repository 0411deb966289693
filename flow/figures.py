"""Figures of a finished OpenROAD-flow-scripts run of the SAR."""

import json
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a metrics object")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: no number for {key}")
    return float(value)


def count(metrics, key, path):
    value = metric(metrics, key, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {key} is not a count")
    return int(value)


def fast_leakage_w(report_path):
    """Total leakage of the power table under 'Corner: fast' in the finish report."""
    try:
        text = Path(report_path).read_text()
    except OSError as error:
        raise ReportError(str(error)) from None

    tables = re.split(r"^Corner: (\S+)\s*$", text, flags=re.M)
    found = [body for name, body in zip(tables[1::2], tables[2::2]) if name == "fast"]
    totals = [re.search(r"^Total((?:\s+\S+){5})\s*$", body, flags=re.M) for body in found]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise ReportError(f"{report_path}: no single power table for the fast corner")

    # columns: internal, switching, leakage, total, share
    try:
        return float(totals[0].group(1).split()[2])
    except ValueError:
        raise ReportError(f"{report_path}: garbled leakage in the fast corner's table") from None


def figures(logs, reports):
    finish_path = Path(logs) / "6_report.json"
    route_path = Path(logs) / "5_2_route.json"
    finish = read_metrics(finish_path)
    route = read_metrics(route_path)

    leakage_w = fast_leakage_w(Path(reports) / "6_finish.rpt")
    if leakage_w < 0:
        raise ReportError("negative leakage")

    return {
        "setup_slack_ns": metric(finish, "finish__timing__setup__ws", finish_path),
        "hold_slack_ns": metric(finish, "finish__timing__hold__ws", finish_path),
        "violations": count(route, "detailedroute__route__drc_errors", route_path)
        + count(route, "detailedroute__antenna__violating__nets", route_path),
        "leakage_nw": leakage_w * 1e9,
    }


def main(arguments):
    if len(arguments) != 2:
        print("usage: figures.py LOG_DIR REPORT_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(*arguments)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    print(f"leakage_nw = {values['leakage_nw']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
