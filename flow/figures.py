import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

DESIGN = os.path.join("sky130hd", "wta_decode", "base")

# figure name, metrics file under logs, metric key
FIGURES = [
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws__corner:slow"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws__corner:fast"),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
]


class FigureError(Exception):
    pass


def read_metrics(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise FigureError(f"cannot read {path}: {error}")


def number(metrics, key, path):
    if key not in metrics:
        raise FigureError(f"{path} has no {key}")
    try:
        value = float(metrics[key])
    except (TypeError, ValueError):
        raise FigureError(f"{path}: {key} is {metrics[key]!r}, not a number")
    if not math.isfinite(value):
        raise FigureError(f"{path}: {key} is {value}")
    return value


def figures(work):
    logs = os.path.join(work, "logs", DESIGN)
    reports = os.path.join(work, "reports", DESIGN)

    cache = {}
    values = {}
    for name, file_name, key in FIGURES:
        path = os.path.join(logs, file_name)
        if path not in cache:
            cache[path] = read_metrics(path)
        values[name] = number(cache[path], key, path)

    # The router writes its violation list even when it is empty, and the list
    # must agree with the count in its metrics. Its lines are indented.
    drc_report = os.path.join(reports, "5_route_drc.rpt")
    try:
        with open(drc_report) as handle:
            listed = sum(line.lstrip().startswith("violation type:") for line in handle)
    except OSError as error:
        raise FigureError(f"cannot read {drc_report}: {error}")
    if listed != values["route_violations"]:
        raise FigureError(f"{drc_report} lists {listed} violations, the metrics "
                          f"give {values['route_violations']:g}")
    values["gds_drc_errors"] = gds_drc(os.path.join(work, "drc", "6_final.lyrdb"))
    return values


def gds_drc(path):
    """Errors that the kit's KLayout deck found in the routed GDS."""
    try:
        report = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FigureError(f"cannot read {path}: {error}")
    if report.findtext("top-cell") != "wta_decode":
        raise FigureError(f"{path} checked {report.findtext('top-cell')!r}, not wta_decode")
    if not report.findall("categories/category"):
        raise FigureError(f"{path} holds no rule")
    items = report.find("items")
    if items is None:
        raise FigureError(f"{path} has no items section")
    return float(len(items.findall("item")))


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {int(values['route_violations'])}")
    print(f"gds_drc_errors = {int(values['gds_drc_errors'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
