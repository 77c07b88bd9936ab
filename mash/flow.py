# =============================================================================
# flow.py   Figures of the routed logic from its reports
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

CORNER_KEYS = ("setup_slack_ns", "hold_slack_ns", "antenna_nets", "unrouted_nets")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def read_corner(path):
    """Figures that flow/report.tcl printed for one corner, as {key: float}."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(rf"(\w+) (\w+) ({NUMBER})", line.strip())
        if match and match.group(2) in CORNER_KEYS:
            key = match.group(2)
            if key in found:
                raise FlowError(f"{path} gives {key} twice")
            found[key] = float(match.group(3))
    missing = [key for key in CORNER_KEYS if key not in found]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return found


def route_violations(path):
    """Violations left by the detailed router, from the last count in its log."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    counts = re.findall(r"Number of violations = (\d+)\.", path.read_text())
    if not counts:
        raise FlowError(f"{path} holds no violation count of the detailed router")
    return int(counts[-1])


def figures(corner_files, route_log):
    corners = [read_corner(path) for path in corner_files]
    if len(corners) < 2:
        raise FlowError("a slow and a fast corner are needed")
    checks = [max(corner[key] for corner in corners) for key in ("antenna_nets", "unrouted_nets")]
    return {
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in corners),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in corners),
        "violations": route_violations(route_log) + int(sum(checks)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mash.flow")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("corners", nargs="+")
    options = parser.parse_args(argv)
    try:
        result = figures(options.corners, options.route_log)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
