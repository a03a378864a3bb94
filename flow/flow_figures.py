#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

DRV_COUNTS = ("setup", "hold", "max slew", "max fanout", "max cap")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def route_violations(metrics_path):
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError:
        raise ReportError(f"{metrics_path} is not JSON")
    counts = {}
    for key, label in (("detailedroute__route__drc_errors", "routing DRC"),
                       ("detailedroute__antenna__violating__nets", "antenna nets")):
        value = metrics.get(key)
        if not isinstance(value, int):
            raise ReportError(f"{metrics_path} has no {key}")
        counts[label] = value
    return counts


def timing_violations(report_path):
    text = read_text(report_path)
    counts = {}
    for name in DRV_COUNTS:
        found = re.findall(rf"^{name} violation count (\d+)\s*$", text, re.M)
        if not found:
            raise ReportError(f"{report_path} has no {name} violation count")
        counts[name] = int(found[-1])
    return counts


def corner_slack(report_path, corners):
    slack = {}
    for line in read_text(report_path).splitlines():
        fields = line.split()
        if len(fields) != 3:
            raise ReportError(f"{report_path}: unreadable line '{line}'")
        corner, check, value = fields
        try:
            slack[(corner, check)] = float(value)
        except ValueError:
            raise ReportError(f"{report_path}: unreadable slack '{value}'")
    # A corner with no timed path reports a huge slack, which would hide a missing constraint
    for corner in corners:
        for check in ("setup", "hold"):
            value = slack.get((corner, check))
            if value is None or abs(value) > 1e6:
                raise ReportError(f"{report_path} has no {check} slack at {corner}")
    return slack


def clock_gate_violations(netlist_path, port):
    # The clock port may drive one pin only, on the AND cell that gates it with EN
    users = []
    text = read_text(netlist_path)
    instances = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S)
    for cell, instance, pins in instances:
        for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", pins):
            if net.strip() == port:
                users.append((cell, instance, pin))
    if not users:
        raise ReportError(f"{netlist_path} does not use {port}")
    return 0 if len(users) == 1 and re.match(r"sky130_fd_sc_hd__and2_\d+$", users[0][0]) else 1


def main():
    parser = argparse.ArgumentParser(description="Read violations and slack from an ORFS run.")
    parser.add_argument("logs")
    parser.add_argument("reports")
    parser.add_argument("results")
    parser.add_argument("--corners", default="slow fast")
    args = parser.parse_args()
    corners = args.corners.split()

    try:
        counts = route_violations(Path(args.logs) / "5_2_route.json")
        counts.update(timing_violations(Path(args.reports) / "6_finish.rpt"))
        slack = corner_slack(Path(args.reports) / "6_corner_slack.rpt", corners)
        counts["CLK gate"] = clock_gate_violations(Path(args.results) / "6_final.v", "CLK")
    except ReportError as error:
        print(f"flow report missing or unreadable: {error}", file=sys.stderr)
        return 1

    for label, count in counts.items():
        print(f"{label:>14}: {count}")
    for (corner, check), value in sorted(slack.items()):
        print(f"{corner:>6} {check:<5} slack {value:8.3f} ns")
    print(f"violations = {sum(counts.values())}")
    print(f"slack_ns = {min(slack.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
