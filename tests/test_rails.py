import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rails  # noqa: E402
from rails import Route  # noqa: E402


@pytest.mark.parametrize("entry", rails.ROUTES, ids=lambda entry: f"{entry.stage}: {entry.name}")
def test_listed_route_holds_its_current(entry):
    assert entry.current_ma > 0.3
    assert rails.faults(entry) == []


def test_route_names_are_unique():
    keys = [(entry.stage, entry.name) for entry in rails.ROUTES]
    assert len(keys) == len(set(keys))


def test_every_drawn_route_is_listed():
    script = (ROOT / "layout" / "draw_stages.py").read_text()
    drawn = set(re.findall(r'sized\(\s*"([^"]+)"', script))
    drawn |= set(re.findall(r'\(\s*"(sink bus [^"]+)"', script))
    drawn |= set(re.findall(r'"((?:tail )?sink (?:collector riser|emitter to its resistor|resistor to vss))"', script))
    listed = {entry.name for entry in rails.ROUTES}
    assert drawn
    assert drawn <= listed


def test_narrow_rail_fails():
    # the drawing's old 0.3 um Metal3 supply route under a 5 mA emitter
    found = rails.faults(Route("tia_input", "q1 emitter", 5.0, "Metal3", 0.3, "Via2", 1))
    assert len(found) == 2


def test_width_limits():
    assert rails.width_limit("Metal1", 0.3) == pytest.approx(0.36)
    assert rails.width_limit("Metal1", 2.0) == pytest.approx(2.0)
    assert rails.width_limit("Metal2", 0.25) == pytest.approx(0.6)
    assert rails.width_limit("Metal4", 1.5) == pytest.approx(3.0)
    assert rails.width_limit("TopMetal1", 2.0) == pytest.approx(30.0)


def test_margin_sits_between_current_and_limit():
    # 1 mA on 1.3 um of Metal1 holds, on 1.0 um it does not, and 1.0 um holds 0.8 mA
    assert rails.faults(Route("s", "a", 1.0, "Metal1", 1.3)) == []
    assert rails.faults(Route("s", "b", 1.0, "Metal1", 1.0)) != []
    assert rails.faults(Route("s", "c", 0.8, "Metal1", 1.0)) == []


def test_cut_counts():
    assert rails.cuts_for(1.0, "Via1") == 4
    assert rails.cuts_for(3.0, "Via1") == 10
    assert rails.cuts_for(3.0, "TopVia1") == 3
    assert rails.cuts_for(1.0, "Cont") == 5
    assert rails.faults(Route("s", "d", 1.0, "Metal2", 4.0, "Via1", 3)) != []
    assert rails.faults(Route("s", "e", 1.0, "Metal2", 4.0, "Via1", 4)) == []


def test_unknown_layer_fails():
    with pytest.raises(KeyError):
        rails.faults(Route("s", "f", 1.0, "Metal9", 4.0))
    with pytest.raises(KeyError):
        rails.faults(Route("s", "g", 1.0, "Metal2", 4.0, "Via9", 4))


def test_unknown_route_fails():
    with pytest.raises(KeyError):
        rails.route("tia_gain", "no such route")
