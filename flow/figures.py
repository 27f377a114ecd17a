# ==============================================================================
# figures.py   Routing violations and worst slacks of a flow run
# ==============================================================================

import json
import sys
from pathlib import Path

RUN = Path("ihp-sg13g2/hq_cal/base")
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path} is missing or unreadable: {error}") from None


def number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path} has no number under {key}")
    return value


def figures(work):
    """The flow's figures, worst over both Liberty corners, from the folder given as WORK_HOME."""
    work = Path(work)
    logs, reports = work / "logs" / RUN, work / "reports" / RUN

    route_path = logs / "5_2_route.json"
    route = read_json(route_path)
    violations = number(route, "detailedroute__route__drc_errors", route_path)

    # The flow's slack metrics are the worst over every corner that it
    # loaded, so the timing report must show both corners.
    final_path = logs / "6_report.json"
    final = read_json(final_path)
    setup = number(final, "finish__timing__setup__ws", final_path)
    hold = number(final, "finish__timing__hold__ws", final_path)
    report_path = reports / "6_finish.rpt"
    try:
        report = report_path.read_text()
    except OSError as error:
        raise FlowError(f"{report_path} is missing: {error}") from None
    for corner in CORNERS:
        if f"Corner: {corner}" not in report:
            raise FlowError(f"{report_path} shows no path at the {corner} corner")

    return {"route_violations": int(violations), "setup_slack_ns": float(setup), "hold_slack_ns": float(hold)}


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except FlowError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
