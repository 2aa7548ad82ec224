#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)", re.MULTILINE)
MAX_BORROW = re.compile(r"^\s*max time borrow\s+(-?\d+(?:\.\d+)?)", re.MULTILINE)
ACTUAL_BORROW = re.compile(r"^\s*actual time borrow\s+(-?\d+(?:\.\d+)?)", re.MULTILINE)
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
ANTENNA = re.compile(r"\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations")


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path}: report not found")
    return path.read_text(errors="replace")


# SLACK

def path_slacks(text, name):
    """Slack of every path in an OpenSTA report_checks report, in ns.

    A path into a latch that borrows time reports zero slack. Its margin is the borrow it
    still has left before the latch closes, so that is taken in place of the zero.
    """
    blocks = [block for block in re.split(r"^Startpoint:", text, flags=re.MULTILINE)[1:] if block.strip()]
    if not blocks:
        raise FlowError(f"{name}: no path in the report")
    slacks = []
    for block in blocks:
        found = SLACK.findall(block)
        if len(found) != 1:
            raise FlowError(f"{name}: a path without exactly one slack line")
        slack = float(found[0][0])
        allowed, actual = MAX_BORROW.findall(block), ACTUAL_BORROW.findall(block)
        if allowed or actual:
            if len(allowed) != 1 or len(actual) != 1:
                raise FlowError(f"{name}: time borrowing without both its maximum and its actual borrow")
            if slack == 0:
                slack = float(allowed[0]) - float(actual[0])
        slacks.append(slack)
    return slacks


def worst_reported(text, name):
    """{(check, corner): slack} from the worst_slack lines of figures.tcl."""
    worst = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[0] not in ("setup", "hold") or words[1] not in CORNERS:
            raise FlowError(f"{name}: unexpected line {line!r}")
        try:
            worst[(words[0], words[1])] = float(words[2])
        except ValueError:
            raise FlowError(f"{name}: {words[2]!r} is not a number") from None
    return worst


def slack_figures(reports):
    worst = worst_reported(read(reports / "inibit_worst.rpt"), "inibit_worst.rpt")
    figures = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            name = f"inibit_{check}_{corner}.rpt"
            if (check, corner) not in worst:
                raise FlowError(f"inibit_worst.rpt: no {check} slack at the {corner} corner")
            slack = min(path_slacks(read(reports / name), name))
            tool = worst[(check, corner)]
            # The timer's own worst slack bounds the paths' figure from below, and equals it
            # wherever no latch borrows.
            if slack < tool - 1e-3 or (check == "hold" and abs(slack - tool) > 1e-3):
                raise FlowError(f"{name}: worst path slack {slack} ns disagrees with the timer's {tool} ns")
            figures[(check, corner)] = slack
    return figures


# VIOLATIONS

def violations(logs):
    text = read(logs / "5_2_route.log")
    routed = ROUTE_VIOLATIONS.findall(text)
    if not routed:
        raise FlowError("5_2_route.log: no violation count from the detailed router")
    antenna = {}
    for count, kind in ANTENNA.findall(text):
        antenna[kind] = int(count)
    if set(antenna) != {"net", "pin"}:
        raise FlowError("5_2_route.log: no antenna check after detailed routing")
    return int(routed[-1]), antenna["net"] + antenna["pin"]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the controller flow's worst setup and hold slack over the slow and fast "
                    "corners and its violations after detailed routing.")
    parser.add_argument("work", help="ORFS work folder of the run (build/flow/orfs)")
    parser.add_argument("--platform", default="sky130hd")
    parser.add_argument("--design", default="inibit_ctrl")
    args = parser.parse_args(argv)

    work = Path(args.work)
    reports = work / "reports" / args.platform / args.design / "base"
    logs = work / "logs" / args.platform / args.design / "base"
    try:
        if not work.is_dir():
            raise FlowError(f"{work}: no flow run here (make flow)")
        slacks = slack_figures(reports)
        routed, antenna = violations(logs)
    except FlowError as error:
        print(f"flow_figures: error: {error}", file=sys.stderr)
        return 1

    for (check, corner), slack in sorted(slacks.items()):
        print(f"note: {check} slack at the {corner} corner {slack:.4f} ns")
    print(f"note: detailed routing violations {routed}, antenna violations {antenna}")
    print(f"setup_slack_ns = {min(slacks[('setup', corner)] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks[('hold', corner)] for corner in CORNERS):.4f}")
    print(f"violations = {routed + antenna}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
