import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import wide_space  # noqa: E402

METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)


def two_lines(layer, first_width, second_width, space, run, second_layer=None):
    """Two vertical lines side by side, the second to the right of the first, in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lines")
    cell.shapes(layout.layer(*layer)).insert(db.DBox(0.0, 0.0, first_width, run))
    x = first_width + space
    cell.shapes(layout.layer(*(second_layer or layer))).insert(db.DBox(x, 0.0, x + second_width, run))
    return wide_space.errors(layout, cell)


def test_drawn_case_of_two_wide_metal2_lines():
    # an emitter strip 1.85 um wide beside a drop 2.46 um wide, 0.215 um apart along 1.555 um: the plain
    # Metal2 space (0.21 um) holds and Mn.e does not
    found = two_lines(METAL2, 1.85, 2.46, 0.215, 1.555)
    assert found == ["M2.e: 0.215 um against 0.24 um at (1.957, 0.777)"]


def test_wide_metal2_lines_at_the_rule_pass():
    assert two_lines(METAL2, 1.85, 2.46, 0.24, 1.555) == []


def test_one_wide_line_is_enough():
    assert [line.split(":")[0] for line in two_lines(METAL2, 0.2, 0.4, 0.22, 2.0)] == ["M2.e"]
    assert [line.split(":")[0] for line in two_lines(METAL2, 0.4, 0.2, 0.22, 2.0)] == ["M2.e"]


def test_lines_at_0_39_um_are_not_wide():
    assert two_lines(METAL2, 0.39, 0.39, 0.22, 2.0) == []


def test_run_of_one_um_is_not_over_the_rule():
    assert two_lines(METAL2, 0.5, 0.5, 0.22, 1.0) == []
    assert len(two_lines(METAL2, 0.5, 0.5, 0.22, 1.1)) == 1


def test_metal1_threshold_and_space():
    assert [line.split(":")[0] for line in two_lines(METAL1, 0.31, 0.31, 0.21, 1.5)] == ["M1.e"]
    assert two_lines(METAL1, 0.31, 0.31, 0.22, 1.5) == []
    assert two_lines(METAL1, 0.3, 0.3, 0.21, 1.5) == []


def test_metal3_is_checked_on_its_own_layer():
    assert [line.split(":")[0] for line in two_lines(METAL3, 0.5, 0.5, 0.22, 2.0)] == ["M3.e"]
    assert two_lines(METAL2, 0.5, 0.5, 0.22, 2.0, second_layer=METAL3) == []


def test_lines_ten_um_wide_need_0_6_um():
    found = two_lines(METAL2, 10.5, 10.5, 0.5, 11.0)
    assert [line.split(":")[0] for line in found] == ["M2.f"]
    assert two_lines(METAL2, 10.5, 10.5, 0.6, 11.0) == []


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        wide_space.check(tmp_path / "nothing.gds")
    with pytest.raises(FileNotFoundError):
        wide_space.main([str(tmp_path / "nothing.gds")])
    assert wide_space.main([]) == 1


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 4)
    with pytest.raises(RuntimeError):
        wide_space.check(path)


def test_layout_without_metal_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(ValueError):
        wide_space.check(path)


@pytest.mark.parametrize("stage", ["tia_input", "tia_gain", "tia_output"])
def test_drawn_stage_keeps_the_space_beside_wide_metal(stage):
    # needs build/gds from make layout, which make test runs first
    assert wide_space.check(ROOT / "build" / "gds" / f"{stage}.gds") == []
