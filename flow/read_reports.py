import argparse
import json
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GROUP_HEADER = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)\s*$")
ENDPOINT_ROW = re.compile(rf"\s({NUMBER})\s+\((MET|VIOLATED)\)\s*$")
DESIGN_AREA = re.compile(rf"^Design area ({NUMBER}) um\^2\b")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")

ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class ReportError(Exception):
    pass


def route_violations(text):
    """Routing DRC and antenna violations left by the detailed router."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics have no count {key}")
        total += value
    return total


def worst_slacks(text):
    """Worst setup and hold slack over every path group of a report_checks -format end."""
    worst = {"max_delay/setup": None, "min_delay/hold": None}
    check = None
    for number, line in enumerate(text.splitlines(), 1):
        header = GROUP_HEADER.match(line)
        if header:
            check = header.group(1)
            continue
        if not re.search(r"\((MET|VIOLATED)\)\s*$", line):
            continue
        row = ENDPOINT_ROW.search(line)
        if row is None or check is None:
            raise ReportError(f"line {number} is not an endpoint of a path group: {line.strip()}")
        slack = float(row.group(1))
        if (slack < 0) != (row.group(2) == "VIOLATED"):
            raise ReportError(f"line {number} disagrees with its own verdict: {line.strip()}")
        if worst[check] is None or slack < worst[check]:
            worst[check] = slack
    for check, slack in worst.items():
        if slack is None:
            raise ReportError(f"no {check} path in the timing report")
    return worst["max_delay/setup"], worst["min_delay/hold"]


def design_area(text):
    areas = [float(match.group(1)) for line in text.splitlines() if (match := DESIGN_AREA.match(line))]
    if len(areas) != 1:
        raise ReportError(f"expected one design area, found {len(areas)}")
    return areas[0]


def total_power_mw(text):
    if "(Watts)" not in text:
        raise ReportError("power report does not state its unit in watts")
    totals = [float(match.group(4)) for line in text.splitlines() if (match := POWER_TOTAL.match(line))]
    if len(totals) != 1:
        raise ReportError(f"expected one power total, found {len(totals)}")
    return totals[0] * 1e3


def read(path):
    try:
        with open(path) as report:
            return report.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the skifuse_logic flow")
    parser.add_argument("--route", required=True, help="metrics of the detailed route step (JSON)")
    parser.add_argument("--slow", required=True, help="timing report at the slow corner")
    parser.add_argument("--fast", required=True, help="timing report at the fast corner")
    parser.add_argument("--typical", required=True, help="area and power report at the typical corner")
    args = parser.parse_args(argv)

    try:
        figures = {"route_violations": route_violations(read(args.route))}
        for corner in ("slow", "fast"):
            setup, hold = worst_slacks(read(getattr(args, corner)))
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        typical = read(args.typical)
        figures["logic_area_um2"] = design_area(typical)
        figures["logic_power_mw"] = total_power_mw(typical)
    except ReportError as error:
        print(f"read_reports: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
