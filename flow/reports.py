import json
import sys
from pathlib import Path

CORNERS = ("slow", "fast")


def route_violations(path):
    metrics = json.loads(Path(path).read_text())
    return int(metrics["detailedroute__route__drc_errors"])


def worst_slacks(path):
    slack = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        corner, check, value = line.split()
        slack[corner, check] = float(value)
    missing = [(c, k) for c in CORNERS for k in ("setup", "hold") if (c, k) not in slack]
    if missing:
        raise ValueError(f"no slack for {missing}")
    return (min(slack[c, "setup"] for c in CORNERS),
            min(slack[c, "hold"] for c in CORNERS))


def main(work):
    base = Path(work)
    logs = base / "logs/ihp-sg13g2/iw_strobe/base"
    reports = base / "reports/ihp-sg13g2/iw_strobe/base"
    try:
        violations = route_violations(logs / "5_2_route.json")
        setup, hold = worst_slacks(reports / "6_corner_slack.rpt")
    except (OSError, KeyError, ValueError) as error:
        print(f"flow reports unreadable: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
