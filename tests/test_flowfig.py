"""Tests of dun_tcam.flowfig, the figures of the wrapper's stock flow.

Known answers on small files written here: a KLayout report with two geometry findings (one of
multiplicity 2 counts 2) and one density finding; routing metrics with 3 DRC errors and 1
antenna net; timing logs whose slacks and counts are known. Missing, empty and garbled inputs
must fail.
"""
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from dun_tcam import flowfig  # noqa: E402

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space or notch = 0.18</description></category>
  <category><name>M2.j/k</name><description>Global Metal2 density [%] = 35.00 .. 60.00</description></category>
  <category><name>V1.a</name><description>Min. and max. Via1 width = 0.19</description></category>
 </categories>
 <items>
{items}
 </items>
</report-database>
"""


def item(cat, mult=1):
    return (f"  <item><category>'{cat}'</category><multiplicity>{mult}</multiplicity>"
            f"<values><value>box: (0,0;1,1)</value></values></item>")


def write(path, text):
    path.write_text(text)
    return str(path)


def sta_log(setup, hold, slew=0, cap=0, fanout=0):
    return (f"[INFO ODB-0227] noise\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"
            f"max_slew_violations = {slew}\nmax_cap_violations = {cap}\n"
            f"max_fanout_violations = {fanout}\n")


@pytest.fixture
def good(tmp_path):
    lyrdb = write(tmp_path / "drc.lyrdb",
                  LYRDB.format(items="\n".join([item("M1.b", 2), item("M2.j/k"), item("V1.a")])))
    route = write(tmp_path / "route.json", json.dumps({
        "detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1,
        "detailedroute__route__drc_errors__iter:0": 99}))
    slow = write(tmp_path / "slow.log", sta_log(4.25, 0.5, slew=1))
    fast = write(tmp_path / "fast.log", sta_log(5.0, -0.125, fanout=2))
    return route, lyrdb, slow, fast


def test_drc_counts_split_geometry_from_density(good):
    _, lyrdb, _, _ = good
    assert flowfig.drc_counts(lyrdb) == (3, 1)


def test_clean_report_counts_zero(tmp_path):
    lyrdb = write(tmp_path / "clean.lyrdb", LYRDB.format(items=""))
    assert flowfig.drc_counts(lyrdb) == (0, 0)


def test_figures_known_answer(good):
    route, lyrdb, slow, fast = good
    out = dict(flowfig.figures(route, lyrdb, [("slow", slow), ("fast", fast)]))
    assert out["drc_errors"] == 3
    assert out["antenna_nets"] == 1
    assert out["drv_violations"] == 3
    assert out["klayout_drc"] == 3
    assert out["density_findings"] == 1
    assert out["route_violations"] == 3 + 1 + 3 + 3
    # each corner keeps its own slacks: a swap of corners or of setup and hold shows
    assert out["setup_slack_slow_ns"] == 4.25 and out["hold_slack_slow_ns"] == 0.5
    assert out["setup_slack_fast_ns"] == 5.0 and out["hold_slack_fast_ns"] == -0.125


def test_cli_prints_figures(good):
    route, lyrdb, slow, fast = good
    r = subprocess.run([sys.executable, "-m", "dun_tcam.flowfig", "--route", route, "--lyrdb", lyrdb,
                        "--sta", f"slow={slow}", "--sta", f"fast={fast}"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "route_violations = 10" in r.stdout.splitlines()
    assert "hold_slack_fast_ns = -0.1250" in r.stdout.splitlines()


@pytest.mark.parametrize("bad", ["missing", "empty", "garbled", "nokey", "negative", "fraction"])
def test_bad_route_metrics_fail(good, tmp_path, bad):
    _, lyrdb, slow, fast = good
    route = str(tmp_path / "r.json")
    text = {"missing": None, "empty": "", "garbled": "{drc: ",
            "nokey": json.dumps({"detailedroute__route__drc_errors": 0}),
            "negative": json.dumps({"detailedroute__route__drc_errors": -1,
                                    "detailedroute__antenna__violating__nets": 0}),
            "fraction": json.dumps({"detailedroute__route__drc_errors": 0.5,
                                    "detailedroute__antenna__violating__nets": 0})}[bad]
    if text is not None:
        write(tmp_path / "r.json", text)
    with pytest.raises(flowfig.FlowFigureError):
        flowfig.figures(route, lyrdb, [("slow", slow), ("fast", fast)])


@pytest.mark.parametrize("bad", ["missing", "empty", "garbled", "norules", "unknown_rule"])
def test_bad_drc_report_fails(tmp_path, bad):
    path = tmp_path / "d.lyrdb"
    text = {"missing": None, "empty": "", "garbled": "<report-database><items>",
            "norules": "<report-database><categories/><items/></report-database>",
            "unknown_rule": LYRDB.format(items=item("X9.z"))}[bad]
    if text is not None:
        path.write_text(text)
    with pytest.raises(flowfig.FlowFigureError):
        flowfig.drc_counts(str(path))


@pytest.mark.parametrize("text", [
    "",
    sta_log(1.0, 0.5).replace("hold_slack_ns = 0.5\n", ""),
    sta_log("INF", 0.5),
    sta_log(1e30, 0.5),
    sta_log(1.0, "nan"),
    sta_log(1.0, 0.5, slew=1.5),
])
def test_bad_timing_log_fails(tmp_path, text):
    path = write(tmp_path / "sta.log", text)
    with pytest.raises(flowfig.FlowFigureError):
        flowfig.sta_figures(path)


def test_cli_fails_without_figures(tmp_path, good):
    route, lyrdb, slow, _ = good
    r = subprocess.run([sys.executable, "-m", "dun_tcam.flowfig", "--route", route, "--lyrdb", lyrdb,
                        "--sta", f"slow={slow}", "--sta", f"fast={tmp_path / 'none.log'}"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0
    assert " = " not in r.stdout
