import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "logic" / "run.sh"
CASES = Path(__file__).parent / "cases" / "logic_views"
FIGURE = re.compile(r"^(\w+) = (\d+)$", re.MULTILINE)


def run_views(tmp_path, **paths):
    environment = dict(os.environ, LOGIC_WORK=str(tmp_path), **{key: str(value) for key, value in paths.items()})
    result = subprocess.run(["bash", str(SCRIPT)], capture_output=True, text=True, env=environment)
    return result.returncode, dict(FIGURE.findall(result.stdout)), result.stderr


def test_every_view_prints_its_figures(tmp_path):
    status, figures, stderr = run_views(tmp_path)
    assert status == 0, stderr
    assert set(figures) == {f"{view}{name}" for view in ("", "synthesis_", "routed_")
                            for name in ("failures", "unknown_outputs", "listed_misses")}


@pytest.mark.parametrize("paths, lost", [
    ({"LOGIC_ROUTED": "missing.v"}, ("synthesis_", "routed_")),
    ({"LOGIC_CELLS": "nokit"}, ("synthesis_", "routed_")),
    ({"LOGIC_ROUTED": CASES / "garbled_routed.v"}, ("routed_",)),
    ({"LOGIC_ROUTED": CASES / "stopping_routed.v"}, ("routed_",)),
])
def test_a_view_that_cannot_run_fails_without_figures(tmp_path, paths, lost):
    paths = {key: value if isinstance(value, Path) else tmp_path / value for key, value in paths.items()}
    status, figures, stderr = run_views(tmp_path, **paths)
    assert status != 0
    assert "failures" in figures and "unknown_outputs" in figures
    assert not [name for name in figures if name.startswith(lost)]
    assert "logic bench:" in stderr
