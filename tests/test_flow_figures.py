# ==========================================================================
# test_flow_figures.py    figures of the sequencer's ORFS run
# ==========================================================================

import json
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, parse_output
from flow import flow_figures
from flow.flow_figures import STAGE, FlowError


# --------------------------------------------------------------------------
# Run folders
# --------------------------------------------------------------------------

def run_folder(tmp_path, corners="flow_corners.rpt", drc="flow_route_drc.rpt",
               metrics="flow_route.json"):
    """A WORK_HOME holding the three files that the figures come from."""
    reports = tmp_path / "reports" / STAGE
    logs = tmp_path / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / corners, reports / "6_corners.rpt")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / metrics, logs / "5_2_route.json")
    return tmp_path


def corners_file(run):
    return run / "reports" / STAGE / "6_corners.rpt"


def drc_file(run):
    return run / "reports" / STAGE / "5_route_drc.rpt"


def metrics_file(run):
    return run / "logs" / STAGE / "5_2_route.json"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def refused(run, pattern):
    with pytest.raises(FlowError, match=pattern):
        flow_figures.figures(run)


def command(run):
    return subprocess.run([sys.executable, "flow/flow_figures.py", str(run)],
                          cwd=ROOT, capture_output=True, text=True)


# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

def test_known_report(tmp_path):
    values, slack, counts = flow_figures.figures(run_folder(tmp_path))
    assert values["violations"] == 3
    assert values["setup_slack_ns"] == pytest.approx(1.25)
    assert values["hold_slack_ns"] == pytest.approx(0.08)
    assert slack["slow"] == pytest.approx((1.25, 0.42))
    assert counts == (3, 0)


def test_worst_of_swapped_corners(tmp_path):
    values, _, counts = flow_figures.figures(run_folder(tmp_path, corners="flow_corners_swapped.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(-0.35)
    assert values["hold_slack_ns"] == pytest.approx(-0.02)
    assert values["violations"] == 5
    assert counts == (3, 2)


@pytest.mark.parametrize("first", ["slow", "fast"])
def test_worst_in_either_order(tmp_path, first):
    run = run_folder(tmp_path)
    rows = {"slow": "slow   0.7000   0.0500\n", "fast": "fast   0.3000   0.1500\n"}
    second = "fast" if first == "slow" else "slow"
    corners_file(run).write_text("corner setup_ns hold_ns\n" + rows[first] + rows[second]
                                 + "unrouted 0\n")
    values, _, _ = flow_figures.figures(run)
    assert values["setup_slack_ns"] == pytest.approx(0.3)
    assert values["hold_slack_ns"] == pytest.approx(0.05)


def test_clean_route(tmp_path):
    run = run_folder(tmp_path)
    drc_file(run).write_text("")
    metrics_file(run).write_text(json.dumps({flow_figures.DRC_KEY: 0}))
    values, _, _ = flow_figures.figures(run)
    assert values["violations"] == 0


def test_command_prints_three_figures(tmp_path):
    result = command(run_folder(tmp_path, corners="flow_corners_swapped.rpt"))
    assert result.returncode == 0, result.stderr
    figures = dict(
        (name.strip(), float(value))
        for name, value in (line.split("=") for line in result.stdout.splitlines() if "=" in line))
    assert figures == pytest.approx({"violations": 5, "setup_slack_ns": -0.35, "hold_slack_ns": -0.02})


# --------------------------------------------------------------------------
# Missing and garbled reports
# --------------------------------------------------------------------------

@pytest.mark.parametrize("path", [corners_file, drc_file, metrics_file])
def test_missing_file(tmp_path, path):
    run = run_folder(tmp_path)
    path(run).unlink()
    refused(run, "file missing")


@pytest.mark.parametrize("old, new, pattern", [
    ("corner       setup_ns", "corner       setup", "header"),
    ("fast           2.5000       0.0800\n", "", "corner fast missing"),
    ("fast           2.5000", "slow           2.5000", "corner slow appears twice"),
    ("fast ", "typical ", "names corner typical"),
    ("0.0800", "0.08x0", "not numeric"),
    ("0.0800", "nan", "not finite"),
    ("2.5000", "1e30", "no constrained path"),
    ("0.0800", "0.0800 0.1", "has 4 fields"),
    ("unrouted            0\n", "", "unrouted count missing"),
    ("unrouted            0", "unrouted            none", "unrouted count"),
])
def test_garbled_corners(tmp_path, old, new, pattern):
    run = run_folder(tmp_path)
    edit(corners_file(run), old, new)
    refused(run, pattern)


def test_cut_corners(tmp_path):
    run = run_folder(tmp_path)
    corners_file(run).write_text(corners_file(run).read_text()[:-1])
    refused(run, "truncated")


def test_empty_corners(tmp_path):
    run = run_folder(tmp_path)
    corners_file(run).write_text("")
    refused(run, "file empty")


@pytest.mark.parametrize("text, pattern", [
    ('{"detailedroute__route__drc_errors": 3', "not JSON"),
    ('{"detailedroute__route__net": 67}', "metric detailedroute__route__drc_errors missing"),
    ('{"detailedroute__route__drc_errors": "3"}', "not a count"),
    ('{"detailedroute__route__drc_errors": -1}', "not a count"),
    ('[3]', "missing"),
])
def test_garbled_metrics(tmp_path, text, pattern):
    run = run_folder(tmp_path)
    metrics_file(run).write_text(text)
    refused(run, pattern)


def test_report_disagrees_with_metric(tmp_path):
    run = run_folder(tmp_path)
    drc_file(run).write_text("")
    refused(run, "0 violations listed, but the metric gives 3")


def test_command_refuses_quietly(tmp_path):
    run = run_folder(tmp_path)
    corners_file(run).unlink()
    result = command(run)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("flow_figures.py: error: 6_corners.rpt: file missing")
