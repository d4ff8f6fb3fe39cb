"""Route violations and each corner's worst slack from the flow's reports."""
import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


def main(work):
    base = Path(work)
    route = base / "logs/sky130hd/maksin_ctrl/base/5_2_route.json"
    slack_report = base / "reports/sky130hd/maksin_ctrl/base/6_corner_slack.rpt"

    violations = json.loads(route.read_text())["detailedroute__route__drc_errors"]
    if not isinstance(violations, int):
        raise ValueError(f"route violations read as {violations!r}")

    slack = {}
    for line in slack_report.read_text().splitlines():
        corner, check, value = line.split()
        slack[corner, check] = float(value)

    # A corner with no timed path reads as a huge slack, which would pass unseen.
    figures = [("route_violations", str(violations))]
    for corner in CORNERS:
        for check in CHECKS:
            value = slack[corner, check]
            if not math.isfinite(value) or abs(value) > 1000:
                raise ValueError(f"{check} slack at {corner} read as {value}")
            figures.append((f"{check}_slack_{corner}_ns", f"{value:.4f}"))

    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (OSError, KeyError, ValueError) as error:
        print(f"read_reports: {error}", file=sys.stderr)
        sys.exit(1)
