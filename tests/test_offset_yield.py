import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import offset_yield

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "offset_search" / "cases.txt"
LINE = re.compile(r"case (\d+) offset (\S+) code (\d+)$")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)$")

IDEAL = {
    "offset_mean_mv": 0.0,
    "offset_sigma_mv": 15.0,
    "unit_steps_mv": [7.0 * (1 << bit) for bit in range(6)],
    "unit_sigma_mv": offset_yield.unit_sigmas(0.1),
    "correlation": offset_yield.identity_correlation(),
    "half_step_mv": 3.5,
    "comparator_sigma_mv": 2.7,
}


def read_cases():
    offsets = []
    for line in CASES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            offsets.append(float(line))
    return offsets


def python_codes(offsets):
    # the logic bench's analog model, in steps of the dac
    offsets = np.asarray(offsets)
    return offset_yield.trim_search(lambda code: offsets + (code - 31.5 - 0.5) > 0.0, len(offsets))


def logic_codes(tmp_path, cases=CASES):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the logic bench cannot run")
    image = tmp_path / "cases.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/logic/offset_cal_cases_tb.sv"),
                    str(ROOT / "rtl/offset_cal.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+cases={cases}"], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    codes, count = {}, None
    for line in run.stdout.splitlines():
        match = LINE.match(line)
        if match:
            codes[int(match.group(1))] = (float(match.group(2)), int(match.group(3)))
        elif line.startswith("cases = "):
            count = int(line.split("=")[1])
        elif not FINISH.match(line):
            pytest.fail(f"unparsed line from the logic bench: {line!r}")
    assert count is not None and sorted(codes) == list(range(count))
    return [codes[index] for index in range(count)]


def test_search_matches_the_logic(tmp_path):
    offsets = read_cases()
    logic = logic_codes(tmp_path)
    assert len(logic) == len(offsets)
    assert [value for value, _ in logic] == pytest.approx(offsets, abs=1e-6)
    python = python_codes(offsets)
    mismatched = [(offset, int(mine), code) for offset, mine, (_, code) in zip(offsets, python, logic) if mine != code]
    assert not mismatched


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(pytest.fail.Exception):
        logic_codes(tmp_path)


def test_garbled_case_stops_the_bench(tmp_path):
    with pytest.raises(AssertionError, match="unparsed case line"):
        logic_codes(tmp_path, CASES.parent / "garbled.txt")


def test_cases_cover_both_signs_and_both_ends():
    codes = python_codes(read_cases())
    offsets = np.array(read_cases())
    assert np.any(offsets > 0) and np.any(offsets < 0)
    assert 0 in codes and 63 in codes


def test_search_known_codes():
    # offset + code - 32 <= 0 for the highest code in range
    assert list(python_codes([-0.4, 0.0, 0.5, 7.8, -9.1, 31.0, 40.0, -40.0])) == [32, 32, 31, 24, 41, 1, 0, 63]


def test_ideal_trim_leaves_half_a_step():
    params = dict(IDEAL, unit_sigma_mv=[0.0] * 6, comparator_sigma_mv=0.0)
    figures = offset_yield.yield_figures(params, draws=2000, seed=3)
    inside = np.abs(figures["untrimmed_mv"]) < 7.0 * 31
    residual = figures["residual_mv"][inside]
    assert np.all(residual <= 3.5 + 1e-9) and np.all(residual > -3.5)
    assert np.mean(residual) == pytest.approx(0.0, abs=0.3)
    assert figures["yield_pct"] == 100.0


def test_comparator_offset_moves_the_residual_by_its_sign():
    base = dict(IDEAL, offset_sigma_mv=0.0, unit_sigma_mv=[0.0] * 6, comparator_sigma_mv=0.0)
    for offset, expected in ((10.0, 3.0), (-10.0, -3.0)):
        figures = offset_yield.yield_figures(dict(base, offset_mean_mv=offset), draws=3)
        assert figures["residual_mv"] == pytest.approx([expected] * 3)

    # a comparator reading 20 mV high nulls the output 20 mV low, so a draw fails
    params = dict(base, comparator_sigma_mv=1e-9)
    plain = offset_yield.yield_figures(params, draws=1)
    code = offset_yield.trim_search(lambda trial: offset_yield.output_mv(trial, 3.5, np.zeros(1),
                                                                         np.array([IDEAL["unit_steps_mv"]])) + 20.0 > 0)
    residual = offset_yield.output_mv(code, 0.0, np.zeros(1), np.array([IDEAL["unit_steps_mv"]]))
    assert plain["residual_mv"][0] == pytest.approx(0.0, abs=1e-6)
    assert list(code) == [29] and residual[0] == pytest.approx(-21.0)


def test_saturated_draws_fail_the_yield():
    params = dict(IDEAL, offset_mean_mv=300.0, offset_sigma_mv=0.0, unit_sigma_mv=[0.0] * 6, comparator_sigma_mv=0.0)
    high = offset_yield.yield_figures(params, draws=4)
    low = offset_yield.yield_figures(dict(params, offset_mean_mv=-300.0), draws=4)
    assert list(high["code"]) == [0] * 4 and list(low["code"]) == [63] * 4
    assert high["residual_mv"][0] == pytest.approx(300.0 - 7.0 * 32)
    assert low["residual_mv"][0] == pytest.approx(-300.0 + 7.0 * 31)
    assert high["yield_pct"] == 0.0 and low["yield_pct"] == 0.0


def test_percentiles_and_seed():
    first = offset_yield.yield_figures(IDEAL, draws=1000, seed=1)
    again = offset_yield.yield_figures(IDEAL, draws=1000, seed=1)
    assert first["residual_p999_mv"] == again["residual_p999_mv"]
    assert first["untrimmed_p999_mv"] == pytest.approx(np.percentile(np.abs(first["untrimmed_mv"]), 99.9))
    assert 15.0 * 2.5 < first["untrimmed_p999_mv"] < 15.0 * 4.0


@pytest.mark.parametrize("change", [
    {"offset_sigma_mv": None},
    {"unit_steps_mv": [7.0] * 5},
    {"unit_sigma_mv": "wide"},
    {"half_step_mv": float("nan")},
    {"comparator_sigma_mv": -1.0},
    {"offset_mean_mv": float("inf")},
    {"correlation": np.eye(6).tolist()},
    {"correlation": "wide"},
    {"correlation": (np.eye(7) + np.triu(np.full((7, 7), 0.3), 1)).tolist()},
    {"correlation": (np.full((7, 7), -0.5) + 1.5 * np.eye(7)).tolist()},
    {"correlation": (2.0 * np.eye(7)).tolist()},
])
def test_bad_params_raise(change):
    params = dict(IDEAL, **change)
    with pytest.raises(ValueError):
        offset_yield.yield_figures(params)


def test_missing_key_and_bad_draws_raise():
    params = dict(IDEAL)
    del params["half_step_mv"]
    with pytest.raises(ValueError):
        offset_yield.yield_figures(params)
    for draws in (0, -5, 2.5, "10"):
        with pytest.raises(ValueError):
            offset_yield.yield_figures(IDEAL, draws=draws)


def test_plot_writes_a_png(tmp_path):
    path = tmp_path / "offsets.png"
    offset_yield.plot_offsets(path, offset_yield.yield_figures(IDEAL, draws=200))
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def scaled_steps_params(correlation):
    # every step 5 % high or low at one sigma, the offset spread wide so that draws land near the carry at code 32
    return dict(IDEAL, offset_sigma_mv=60.0, unit_sigma_mv=[0.05 * step for step in IDEAL["unit_steps_mv"]],
                comparator_sigma_mv=0.0, correlation=correlation)


def test_steps_that_move_together_leave_no_gap_at_the_carry():
    together = np.eye(7)
    together[1:, 1:] = 1.0
    figures = offset_yield.yield_figures(scaled_steps_params(together.tolist()), draws=2000, seed=5)
    inside = np.abs(figures["untrimmed_mv"]) < 0.8 * 7.0 * 31
    # one scale for all steps keeps the residual within half of the scaled step
    assert np.max(np.abs(figures["residual_mv"][inside])) <= 0.5 * 7.0 * 1.25
    apart = offset_yield.yield_figures(scaled_steps_params(offset_yield.identity_correlation()), draws=2000, seed=5)
    inside = np.abs(apart["untrimmed_mv"]) < 0.8 * 7.0 * 31
    assert np.max(np.abs(apart["residual_mv"][inside])) > 2.0 * 7.0


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_correlation_keeps_its_sign(sign):
    correlation = np.eye(7)
    correlation[0, 6] = correlation[6, 0] = sign
    params = dict(IDEAL, unit_sigma_mv=[0.0] * 5 + [10.0], correlation=correlation.tolist())
    values = offset_yield.check_params(params)
    offset, steps = offset_yield.joint_draws(values, np.random.default_rng(2), 500)
    assert np.allclose((steps[:, 5] - IDEAL["unit_steps_mv"][5]) / 10.0, sign * offset / 15.0)
    assert np.allclose(steps[:, :5], IDEAL["unit_steps_mv"][:5])


def test_bench_parameters_keep_the_order_and_sign_of_the_draws():
    from model.bench import yield_parameters
    from model.dac import OffsetDac

    # four draws: bit 5 rises with the offset, bit 0 falls with it, the other bits stay put
    offsets_v = np.array([-0.02, -0.01, 0.01, 0.02])
    base = np.array([7.0 * (1 << bit) for bit in range(6)]) * 1e-3
    draws = []
    for offset in offsets_v:
        steps = base.copy()
        steps[5] += 0.5 * offset
        steps[0] -= 0.1 * offset
        if offset == 0.01:
            steps[1:5] += 1e-4  # unequal values so that no other column is constant
        draws.append(OffsetDac(steps, -3.5e-3, 0.441, offset))
    params = yield_parameters(draws, [1.0, -1.0, 2.0, -2.0])
    correlation = np.array(params["correlation"])
    assert correlation.shape == (7, 7)
    assert correlation[0, 6] == pytest.approx(1.0) and correlation[6, 0] == pytest.approx(1.0)
    assert correlation[0, 1] == pytest.approx(-1.0)
    assert params["offset_mean_mv"] == pytest.approx(0.0, abs=1e-9)
    assert params["offset_sigma_mv"] == pytest.approx(np.std(offsets_v * 1e3, ddof=1))
    assert params["unit_sigma_mv"][5] == pytest.approx(0.5 * params["offset_sigma_mv"])
    assert params["half_step_mv"] == pytest.approx(3.5)
    assert offset_yield.yield_figures(params, draws=50)["draws"] == 50
