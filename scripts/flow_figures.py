"""Routing violations and the worst setup and hold slack of the sequencer from the flow's logs."""

import argparse
import re
import sys
from pathlib import Path


class FlowError(Exception):
    pass


def violations(route_log):
    """The detailed router's last count, which is the routed design's."""
    counts = re.findall(r"Number of violations = (\d+)\b", route_log)
    if not counts:
        raise FlowError("no violation count in the routing log")
    return int(counts[-1])


def corner_slack(slack_log):
    """Setup and hold slack in ns of one corner, as flow/slack.tcl prints them."""
    slack = []
    for name in ("corner_setup_slack_ns", "corner_hold_slack_ns"):
        values = re.findall(rf"^{name} = (\S+)\s*$", slack_log, flags=re.M)
        if len(values) != 1:
            raise FlowError(f"{len(values)} '{name}' lines")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"'{name} = {values[0]}' is not a number") from None
        # OpenSTA reports a huge or infinite slack when no path is timed
        if not abs(value) < 1e6:
            raise FlowError(f"'{name} = {values[0]}' times no path")
        slack.append(value)
    return tuple(slack)


def worst(corners):
    if not corners:
        raise FlowError("no corner")
    return min(setup for setup, _ in corners), min(hold for _, hold in corners)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("route_log", type=Path)
    parser.add_argument("slack_logs", type=Path, nargs="+", help="one log of flow/slack.tcl for each corner")
    args = parser.parse_args(argv)
    try:
        count = violations(args.route_log.read_text())
        setup, hold = worst([corner_slack(log.read_text()) for log in args.slack_logs])
    except (FlowError, OSError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {count}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
