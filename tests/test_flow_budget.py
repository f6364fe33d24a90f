import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "flow_budget"
BUDGET = re.compile(r"^set comparator_loop (\S+)[ \t]*$", re.MULTILINE)


def sdc_budget(path):
    found = BUDGET.findall(path.read_text())
    if len(found) != 1:
        raise ValueError(f"{path.name} sets comparator_loop {len(found)} times")
    return float(found[0])


def row_limit(path):
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row.get("name") == "comparator_loop"]
    if len(rows) != 1:
        raise ValueError(f"{path.name} has {len(rows)} rows named comparator_loop")
    row = rows[0]
    if row.get("figure") != "comparator.path_ns" or row.get("corners") != ["ss"] or "max" not in row:
        raise ValueError(f"{path.name}: comparator_loop is not a limit on comparator.path_ns at ss")
    return float(row["max"])


def budgets_agree(sdc, rows):
    return sdc_budget(sdc) == row_limit(rows)


def test_committed_budget_is_the_row_limit():
    assert budgets_agree(ROOT / "flow" / "offset_cal.sdc", ROOT / "signoff" / "tia.toml")


def test_known_answers():
    assert sdc_budget(CASES / "budget.sdc") == 3.33
    assert row_limit(CASES / "rows.toml") == 3.33
    assert budgets_agree(CASES / "budget.sdc", CASES / "rows.toml")


@pytest.mark.parametrize("sdc, rows", [("wider.sdc", "rows.toml"), ("budget.sdc", "wider.toml")])
def test_unequal_budgets_disagree(sdc, rows):
    assert not budgets_agree(CASES / sdc, CASES / rows)


@pytest.mark.parametrize("sdc, rows", [
    ("missing.sdc", "rows.toml"),
    ("garbled.sdc", "rows.toml"),
    ("budget.sdc", "missing.toml"),
    ("budget.sdc", "no_max.toml"),
])
def test_missing_or_garbled_budget_fails(sdc, rows):
    with pytest.raises(ValueError):
        budgets_agree(CASES / sdc, CASES / rows)
