import json
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "sizes"
TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

# device model, key prefix in the technology file, and whether its width is split over fingers
DEVICES = {
    "sg13_lv_nmos": ("nmos", True),
    "sg13_lv_pmos": ("pmos", True),
    "sg13_hv_nmos": ("nmosHV", True),
    "sg13_hv_pmos": ("pmosHV", True),
    "rppd": ("rppd", False),
    "rsil": ("rsil", False),
    "rhigh": ("rhigh", False),
    "cap_cmim": ("cmim", False),
    "npn13g2": ("npn13G2", False),
}


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = 1e6 if match[2] == "meg" else SCALE.get(match[2], 1.0)
    return float(match[1]) * scale


def minimums(tech_path):
    params = json.loads(Path(tech_path).read_text())["techParams"]
    return {key: number(value) for key, value in params.items() if re.search(r"_min(W|L|LW|NX)$", key) and isinstance(value, str)}


def device_lines(path):
    lines = []
    for raw in Path(path).read_text().lower().splitlines():
        line = re.sub(r"\s(;|\$ ).*", "", raw).strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return [line for line in lines if line.startswith("x")]


def violations(path, limits):
    found = []
    for line in device_lines(path):
        words = re.sub(r"\s*=\s*", "=", line).split()
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1] if plain else ""
        if model not in DEVICES:
            continue
        prefix, fingered = DEVICES[model]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        name = f"{Path(path).name}: {words[0]}"
        if prefix == "npn13G2":
            count = number(params.get("nx", "1"))
            if count < limits["npn13G2_minNX"] or count > 10 or count != int(count):
                found.append(f"{name} Nx = {count:g}")
            continue
        if prefix == "cmim":
            for side in ("w", "l"):
                if side not in params:
                    found.append(f"{name} has no {side}")
                elif number(params[side]) < limits["cmim_minLW"] * (1 - 1e-6):
                    found.append(f"{name} {side} = {params[side]}")
            continue
        for side, key in (("w", f"{prefix}_minW"), ("l", f"{prefix}_minL")):
            if side not in params:
                found.append(f"{name} has no {side}")
                continue
            value = number(params[side])
            if side == "w" and fingered:
                value /= number(params.get("ng", "1"))
            if value < limits[key] * (1 - 1e-6):
                found.append(f"{name} {side} = {value * 1e6:.3g} um, minimum {limits[key] * 1e6:.3g} um")
    return found


@pytest.fixture(scope="module")
def limits():
    if not TECH.is_file():
        pytest.fail(f"the kit's PCell technology file is missing: {TECH}")
    return minimums(TECH)


def test_minimums_are_read_from_the_kit(limits):
    assert limits["pmosHV_minL"] == pytest.approx(0.40e-6)
    assert limits["nmosHV_minL"] == pytest.approx(0.45e-6)
    assert limits["rppd_minL"] == pytest.approx(0.50e-6)
    assert limits["cmim_minLW"] == pytest.approx(1.14e-6)


def test_every_device_in_cells_is_at_least_the_minimum(limits):
    cells = sorted((ROOT / "cells").glob("*.spice"))
    assert cells
    found = [problem for cell in cells for problem in violations(cell, limits)]
    assert not found, "\n".join(found)


def test_small_devices_are_found(limits):
    found = violations(CASES / "small.spice", limits)
    assert len(found) == 5, found
    assert any("xp1 l = 0.3 um" in problem for problem in found)
    assert any("xn2 w = 0.2 um" in problem for problem in found)
    assert any("xr1 l = 0.37 um" in problem for problem in found)
    assert any("xc1 w = 1u" in problem for problem in found)
    assert any("xq1 Nx = 12" in problem for problem in found)


def test_a_garbled_size_or_missing_file_fails(limits, tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("xr1 a b vss rppd w=1u l=two\n")
    with pytest.raises(ValueError):
        violations(garbled, limits)
    with pytest.raises(OSError):
        violations(tmp_path / "absent.spice", limits)
    with pytest.raises(OSError):
        minimums(tmp_path / "absent.json")
