#!/usr/bin/env python3
"""Figures of the logic's flow run: worst slacks of its timing reports and the violations after routing."""

import argparse
import json
import math
import sys
from pathlib import Path

CODES = ("0", "15")
CHECKS = ("max", "min")
GROUPS = ("all", "clk", "pair_rise", "pair_fall")
ROUTE_METRIC = "detailedroute__route__drc_errors"
# a slack this large is the timer's infinity: no path was timed
LARGEST_SLACK_NS = 1e4


class FigureError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{what} {path} can't be read: {error.strerror}") from None


def read_timing(path, corner):
    """{(code, check, group): slack in ns} of one corner's report, every entry present once."""
    lines = [line.split() for line in read_text(path, "timing report").splitlines() if line.strip()]
    if not lines or lines[0] != ["corner", corner]:
        raise FigureError(f"{path} is not the report of corner {corner}")
    if lines[-1] != ["end"]:
        raise FigureError(f"{path} ends early")
    slacks = {}
    for words in lines[1:-1]:
        if len(words) != 5 or words[0] != "code":
            raise FigureError(f"{path}: unreadable line '{' '.join(words)}'")
        key = tuple(words[1:4])
        if key[0] not in CODES or key[1] not in CHECKS or key[2] not in GROUPS:
            raise FigureError(f"{path}: unexpected entry '{' '.join(words)}'")
        if key in slacks:
            raise FigureError(f"{path}: code {key[0]} {key[1]} {key[2]} appears twice")
        if words[4] == "none":
            raise FigureError(f"{path}: no path was timed for code {key[0]} {key[1]} {key[2]}")
        try:
            value = float(words[4])
        except ValueError:
            raise FigureError(f"{path}: slack '{words[4]}' is not a number") from None
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FigureError(f"{path}: slack {words[4]} for code {key[0]} {key[1]} {key[2]} is no timed path")
        slacks[key] = value
    missing = [" ".join(key) for key in ((c, k, g) for c in CODES for k in CHECKS for g in GROUPS)
               if key not in slacks]
    if missing:
        raise FigureError(f"{path} lacks code {', '.join(missing)}")
    return slacks


def worst_slacks(reports):
    """Worst setup and hold slack over every corner's report."""
    setup = min(value for slacks in reports for (_, check, _), value in slacks.items() if check == "max")
    hold = min(value for slacks in reports for (_, check, _), value in slacks.items() if check == "min")
    return setup, hold


def route_violations(metrics_path, report_path):
    """Violations after detailed routing, from the flow's metrics, which the router's report must agree with."""
    try:
        metrics = json.loads(read_text(metrics_path, "route metrics"))
    except json.JSONDecodeError:
        raise FigureError(f"{metrics_path} is not JSON") from None
    count = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FigureError(f"{metrics_path} has no count {ROUTE_METRIC}")
    listed = sum(line.startswith("violation type:") for line in read_text(report_path, "route report").splitlines())
    if listed != count:
        raise FigureError(f"{report_path} lists {listed} violations, the metrics {count}")
    return count


def read_pins(path, prefix=""):
    """{(instance, pin): (cell, net, port)} of a pin list, instances without the prefix."""
    pins = {}
    for number, line in enumerate(read_text(path, "pin list").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 5:
            raise FigureError(f"{path}:{number}: unreadable line '{line}'")
        instance, cell, pin, net, port = words
        if prefix:
            if not instance.startswith(prefix):
                raise FigureError(f"{path}:{number}: {instance} is outside {prefix}")
            instance = instance[len(prefix):]
        if (instance, pin) in pins:
            raise FigureError(f"{path}:{number}: {instance}/{pin} appears twice")
        pins[(instance, pin)] = (cell, net, port)
    if not pins:
        raise FigureError(f"{path} lists no pin")
    return pins


def check_kept(netlist, placed):
    """Every cell of the netlist placed as it is: same cells, and pins that share a net there share one here."""
    if missing := sorted({instance for instance, _ in netlist} - {instance for instance, _ in placed}):
        raise FigureError(f"cells missing after the flow: {', '.join(missing)}")
    if extra := sorted({instance for instance, _ in placed} - {instance for instance, _ in netlist}):
        raise FigureError(f"cells added to phasegen by the flow: {', '.join(extra)}")
    for key, (cell, net, port) in sorted(netlist.items()):
        if key not in placed:
            raise FigureError(f"{key[0]}/{key[1]} is missing after the flow")
        placed_cell, placed_net, placed_ports = placed[key]
        if placed_cell != cell:
            raise FigureError(f"{key[0]} is {placed_cell} after the flow, not {cell}")
        if placed_net == "-":
            raise FigureError(f"{key[0]}/{key[1]} is left unconnected")
        # an output must drive its port itself
        if port.startswith("output:") and port.split(":", 1)[1] not in placed_ports.split(","):
            raise FigureError(f"{key[0]}/{key[1]} no longer drives port {port.split(':', 1)[1]}")

    def groups(pins):
        nets = {}
        for key, (_, net, _) in pins.items():
            nets.setdefault(net, set()).add(key)
        return nets

    original = {net: keys for net, keys in groups(netlist).items() if not net.startswith("constant")}
    kept = groups({key: placed[key] for key in netlist})
    for net, keys in sorted(original.items()):
        placed_net = placed[min(keys)][1]
        if kept[placed_net] != keys:
            raise FigureError(f"phasegen's net {net} is split or joined after the flow "
                              f"({len(keys)} pins before, {len(kept[placed_net])} on {placed_net})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs="+", required=True, metavar="CORNER=REPORT",
                        help="timing report of each corner")
    parser.add_argument("--route-metrics", required=True, type=Path, help="the flow's metrics of detailed routing")
    parser.add_argument("--route-report", required=True, type=Path, help="the router's violation report")
    parser.add_argument("--netlist-pins", required=True, type=Path, help="phasegen's pins before the flow")
    parser.add_argument("--placed-pins", required=True, type=Path, help="phasegen's pins after the flow")
    parser.add_argument("--prefix", default="generator.", help="phasegen's instance path after the flow")
    arguments = parser.parse_args(argv)
    try:
        reports = []
        for entry in arguments.timing:
            corner, separator, path = entry.partition("=")
            if not separator or not corner or not path:
                raise FigureError(f"'{entry}' is not CORNER=REPORT")
            reports.append(read_timing(path, corner))
        setup, hold = worst_slacks(reports)
        violations = route_violations(arguments.route_metrics, arguments.route_report)
        check_kept(read_pins(arguments.netlist_pins), read_pins(arguments.placed_pins, arguments.prefix))
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
