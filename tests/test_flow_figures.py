import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flow import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "flow_figures"


def test_known_answer():
    assert figures.figures(CASES) == {
        "violations": 6, "setup_slack_ns": -0.125, "hold_slack_ns": 0.25,
        "max_slew_violations": 4, "max_capacitance_violations": 5, "max_fanout_violations": 7}


def test_printed_figures():
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(CASES)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 6", "setup_slack_ns = -0.1250", "hold_slack_ns = 0.2500",
        "max_slew_violations = 4", "max_capacitance_violations = 5", "max_fanout_violations = 7"]


def copy_with(tmp_path, stage, key, value):
    for path in CASES.glob("*.json"):
        shutil.copy(path, tmp_path)
    path = tmp_path / f"{stage}.json"
    metrics = json.loads(path.read_text())
    if value is None:
        del metrics[key]
        path.write_text(json.dumps(metrics))
    else:
        path.write_text(json.dumps(metrics).replace(json.dumps(key) + ": " + json.dumps(metrics[key]),
                                                    json.dumps(key) + ": " + value))
    return tmp_path


@pytest.mark.parametrize("stage, key, value", [
    ("6_report", "finish__timing__drv__max_slew", None),
    ("6_report", "finish__timing__drv__max_cap", None),
    ("6_report", "finish__timing__drv__max_fanout", None),
    ("6_report", "finish__timing__setup__ws", None),
    ("5_2_route", "detailedroute__route__net__unrouted", None),
    ("6_report", "finish__timing__drv__max_fanout", "NaN"),
    ("6_report", "finish__timing__drv__max_cap", "true"),
    ("6_report", "finish__timing__drv__max_slew", "2.5"),
    ("6_report", "finish__timing__drv__max_slew", "-1"),
    ("6_report", "finish__timing__hold__ws", "\"0.1\""),
])
def test_missing_or_garbled_metric_fails(tmp_path, stage, key, value):
    with pytest.raises(ValueError, match=key):
        figures.figures(copy_with(tmp_path, stage, key, value))


def test_missing_or_broken_report_fails(tmp_path):
    shutil.copy(CASES / "5_2_route.json", tmp_path)
    with pytest.raises(ValueError, match="6_report.json"):
        figures.figures(tmp_path)
    (tmp_path / "6_report.json").write_text("{\"finish__timing__setup__ws\": ")
    with pytest.raises(ValueError, match="6_report.json"):
        figures.figures(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
