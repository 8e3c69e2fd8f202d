#!/usr/bin/env python3
"""Flow figures of the routed trim_sar, from the flow's final reports."""
import json
import os
import sys

BASE = "sky130hd/trim_sar/base"


def metric(path, key):
    with open(path) as f:
        data = json.load(f)
    if key not in data:
        raise KeyError(f"{path} has no {key}")
    return float(data[key])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    work = argv[0] if argv else "build/flow"
    logs = os.path.join(work, "logs", BASE)
    route = os.path.join(logs, "5_2_route.json")
    final = os.path.join(logs, "6_report.json")
    try:
        # the detailed router's DRC errors after its last pass, and its nets left with antenna violations
        drc = metric(route, "detailedroute__route__drc_errors")
        antenna = metric(route, "detailedroute__antenna__violating__nets")
        # the final report step's worst slacks: its session holds the slow and fast corners, with the SPEF
        setup = metric(final, "finish__timing__setup__ws")
        hold = metric(final, "finish__timing__hold__ws")
    except (OSError, ValueError, KeyError) as e:
        sys.exit(f"flow_figures.py: {e}")
    print(f"violations = {int(drc + antenna)}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
