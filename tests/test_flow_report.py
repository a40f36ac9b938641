"""Figures of the gain decoder's flow"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "report.py"
CASES = ROOT / "tests" / "cases"


def run(corners="flow_corners_known.txt", metrics=CASES / "flow_metrics_known.json",
        finish=CASES / "flow_finish_known.rpt", route_metrics=CASES / "flow_route_known.json",
        route_log=CASES / "flow_route_known.txt"):
    command = [sys.executable, str(SCRIPT), "--metrics", str(metrics), "--finish", str(finish),
               "--route-metrics", str(route_metrics), "--route-log", str(route_log),
               "--corners", str(CASES / corners)]
    return subprocess.run(command, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_known_reports():
    done = run()
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["setup_slack_ns_slow"] == pytest.approx(1.2345)
    assert found["setup_slack_ns_fast"] == pytest.approx(2.5)
    assert found["hold_slack_ns_slow"] == pytest.approx(0.8)
    assert found["hold_slack_ns_fast"] == pytest.approx(0.3)
    assert found["setup_slack_ns"] == pytest.approx(1.2345)
    assert found["hold_slack_ns"] == pytest.approx(0.3)
    # the last iteration's count, not the first: 1 routing and 2 antenna nets
    assert found["route_drc"] == 1
    assert found["antenna_nets"] == 2
    assert found["violations"] == 3
    assert found["core_area_um2"] == pytest.approx(6401.2)
    assert found["cell_count"] == 7


def test_worst_corner_in_either_order():
    done = run("flow_corners_reversed.txt")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["setup_slack_ns"] == pytest.approx(1.2345)
    assert found["setup_slack_ns_fast"] == pytest.approx(1.2345)
    assert found["hold_slack_ns"] == pytest.approx(0.3)
    assert found["hold_slack_ns_slow"] == pytest.approx(0.3)


@pytest.mark.parametrize("corners, says", [
    ("flow_corners_garbled.txt", "unparsed"),
    ("flow_corners_short.txt", "no hold slack at the fast corner"),
    ("flow_corners_untimed.txt", "not timed"),
])
def test_bad_corner_lines_fail(corners, says):
    done = run(corners)
    assert done.returncode != 0
    assert says in done.stderr
    assert done.stdout == ""


def test_flow_slack_against_corners(tmp_path):
    # the flow's own worst setup slack must be the worse of the two corners
    metrics = json.loads((CASES / "flow_metrics_known.json").read_text())
    metrics["finish__timing__setup__ws"] = 2.5
    path = tmp_path / "metrics.json"
    path.write_text(json.dumps(metrics))
    done = run(metrics=path)
    assert done.returncode != 0
    assert "differs" in done.stderr


def test_missing_metric_fails(tmp_path):
    metrics = json.loads((CASES / "flow_metrics_known.json").read_text())
    del metrics["finish__timing__hold__ws"]
    path = tmp_path / "metrics.json"
    path.write_text(json.dumps(metrics))
    done = run(metrics=path)
    assert done.returncode != 0
    assert "finish__timing__hold__ws" in done.stderr


def test_route_log_without_antenna_check_fails():
    done = run(route_log=CASES / "flow_route_noantenna.txt")
    assert done.returncode != 0
    assert "antenna check" in done.stderr


def test_garbled_metrics_fail(tmp_path):
    path = tmp_path / "metrics.json"
    path.write_text((CASES / "flow_metrics_known.json").read_text()[:-20])
    done = run(metrics=path)
    assert done.returncode != 0
    assert "not JSON" in done.stderr


def test_missing_report_fails(tmp_path):
    done = run(finish=tmp_path / "6_finish.rpt")
    assert done.returncode != 0
    assert "cannot read" in done.stderr
