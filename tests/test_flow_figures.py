import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402

FINAL = {
    "finish__timing__setup__ws__corner:slow": 9.2652,
    "finish__timing__hold__ws__corner:fast": 0.0946,
}
ROUTE = {"detailedroute__route__drc_errors": 0}

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>{top}</top-cell>
 <categories>
  <category><name>m1.1</name></category>
 </categories>
 <items>{items}
 </items>
</report-database>
"""
ITEM = "\n  <item><category>'m1.1'</category><cell>wta_decode</cell></item>"

VIOLATION = """  violation type: Short
    srcs: net12 net40
    bbox = ( 20.1, 31.3 ) - ( 20.3, 31.5 ) on Layer met1
"""


def build(tmp_path, final=FINAL, route=ROUTE, drc="", gds=LYRDB.format(top="wta_decode", items="")):
    logs = tmp_path / "logs" / figures.DESIGN
    reports = tmp_path / "reports" / figures.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if final is not None:
        (logs / "6_report.json").write_text(json.dumps(final))
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    if gds is not None:
        (tmp_path / "drc").mkdir()
        (tmp_path / "drc" / "6_final.lyrdb").write_text(gds)
    return str(tmp_path)


# GOOD RUNS

def test_clean_run(tmp_path):
    values = figures.figures(build(tmp_path))
    assert values == {"setup_slack_ns": 9.2652, "hold_slack_ns": 0.0946, "route_violations": 0,
                      "gds_drc_errors": 0}


def test_indented_violations_are_counted(tmp_path):
    work = build(tmp_path, route={"detailedroute__route__drc_errors": 2}, drc=VIOLATION * 2)
    assert figures.figures(work)["route_violations"] == 2


def test_gds_drc_errors_are_counted(tmp_path):
    work = build(tmp_path, gds=LYRDB.format(top="wta_decode", items=ITEM * 3))
    assert figures.figures(work)["gds_drc_errors"] == 3


def test_cli_prints_four_figures(tmp_path, capsys):
    assert figures.main(["figures.py", build(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 9.2652", "hold_slack_ns = 0.0946", "route_violations = 0",
        "gds_drc_errors = 0"]


# FAILED RUNS

@pytest.mark.parametrize("parts", [
    {"final": None},
    {"route": None},
    {"drc": None},
    {"gds": None},
    {"gds": "<report-database>"},
    {"gds": LYRDB.format(top="other", items="")},
    {"gds": LYRDB.format(top="wta_decode", items="").replace("<items>", "").replace("</items>", "")},
])
def test_missing_report_fails(tmp_path, parts):
    with pytest.raises(figures.FigureError):
        figures.figures(build(tmp_path, **parts))


@pytest.mark.parametrize("final", [
    {"finish__timing__setup__ws__corner:slow": 9.2652},
    dict(FINAL, **{"finish__timing__hold__ws__corner:fast": "N/A"}),
    dict(FINAL, **{"finish__timing__hold__ws__corner:fast": float("nan")}),
])
def test_unread_metric_fails(tmp_path, final):
    with pytest.raises(figures.FigureError):
        figures.figures(build(tmp_path, final=final))


def test_garbled_metrics_fail(tmp_path):
    work = build(tmp_path)
    with open(os.path.join(work, "logs", figures.DESIGN, "6_report.json"), "w") as handle:
        handle.write('{"finish__timing__setup__ws__corner:slow": ')
    with pytest.raises(figures.FigureError):
        figures.figures(work)


def test_report_and_metrics_must_agree(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.figures(build(tmp_path, drc=VIOLATION))


def test_cli_fails_without_a_run(tmp_path, capsys):
    assert figures.main(["figures.py", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
    assert figures.main(["figures.py"]) == 2
