import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import offset_yield
from model.dac import WEIGHTS

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "offset_search" / "cases.txt"
LINE = re.compile(r"case (\d+) offset (\S+) code (\d+)$")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)$")

UNIT = 7.0
STEPS = [UNIT * weight for weight in WEIGHTS]
IDEAL = {
    "offset_mean_mv": 0.0,
    "offset_sigma_mv": 15.0,
    "unit_steps_mv": STEPS,
    "unit_sigma_mv": offset_yield.unit_sigmas(0.1),
    "correlation": offset_yield.identity_correlation(),
    "half_step_mv": 3.5,
    "comparator_sigma_mv": 2.7,
    "decision_noise_mv": 0.5,
    "down_error_mv": [0.0] * 6,
    "up_error_mv": [0.0] * 6,
}
QUIET = dict(IDEAL, offset_sigma_mv=0.0, unit_sigma_mv=[0.0] * 6, comparator_sigma_mv=0.0, decision_noise_mv=0.0)


def read_cases():
    offsets = []
    for line in CASES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            offsets.append(float(line))
    return offsets


def python_codes(offsets):
    # the logic bench's analog model, in binary steps of the dac; the search does not depend on the weights
    offsets = np.asarray(offsets)
    return offset_yield.trim_search(lambda code, trial, previous: offsets + (code - 31.5 - 0.5) > 0.0, len(offsets))


def single(offset, down=None, up=None, comparator=0.0):
    """Code and residual of one part with the ideal sub-binary DAC, and the codes and decisions of its trials."""
    offset = np.array([offset])
    steps = np.array([STEPS])
    down = np.zeros(6) if down is None else np.asarray(down, dtype=float)
    up = np.zeros(6) if up is None else np.asarray(up, dtype=float)
    trials = []

    def too_positive(code, trial, previous):
        seen = offset_yield.output_mv(code, 3.5, offset, steps) + offset_yield.settling_mv(trial, previous, down, up)
        decision = seen + comparator > 0.0
        trials.append((int(code[0]), bool(decision[0])))
        return decision

    code = offset_yield.trim_search(too_positive)
    return int(code[0]), float(offset_yield.output_mv(code, 0.0, offset, steps)[0]), trials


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
    params = dict(IDEAL, unit_sigma_mv=[0.0] * 6, comparator_sigma_mv=0.0, decision_noise_mv=0.0)
    figures = offset_yield.yield_figures(params, draws=2000, seed=3)
    inside = (figures["untrimmed_mv"] > -UNIT * 23) & (figures["untrimmed_mv"] < UNIT * 20)
    residual = figures["residual_mv"][inside]
    assert np.all(residual <= 3.5 + 1e-9) and np.all(residual > -3.5)
    assert np.mean(residual) == pytest.approx(0.0, abs=0.3)
    assert figures["offset_yield_pct"] == 100.0


def test_every_part_within_the_range_is_trimmed():
    for offset in np.linspace(-UNIT * 23 + 0.1, UNIT * 20 - 0.1, 601):
        assert abs(single(offset)[1]) <= 3.5 + 1e-9


def test_comparator_offset_moves_the_residual_by_its_sign():
    for offset, expected in ((10.0, 3.0), (-10.0, -3.0)):
        figures = offset_yield.yield_figures(dict(QUIET, offset_mean_mv=offset), draws=3)
        assert figures["residual_mv"] == pytest.approx([expected] * 3)

    # a comparator reading 20 mV high nulls the output 20 mV low, so a part fails
    code, residual, _ = single(0.0, comparator=20.0)
    assert code == 24 and residual == pytest.approx(-21.0)
    assert single(0.0)[1] == pytest.approx(0.0)


def test_saturated_draws_fail_the_yield():
    high = offset_yield.yield_figures(dict(QUIET, offset_mean_mv=300.0), draws=4)
    low = offset_yield.yield_figures(dict(QUIET, offset_mean_mv=-300.0), draws=4)
    assert list(high["code"]) == [0] * 4 and list(low["code"]) == [63] * 4
    assert high["residual_mv"][0] == pytest.approx(300.0 - UNIT * 20)
    assert low["residual_mv"][0] == pytest.approx(-300.0 + UNIT * 23)
    assert high["offset_yield_pct"] == 0.0 and low["offset_yield_pct"] == 0.0


def test_a_wrong_early_decision_is_recovered():
    # at 66 mV the second trial sees 3 mV less the half step; 5 mV of settling after a step down turns it
    plain = single(66.0)
    wrong = single(66.0, down=[0, 5, 0, 0, 0, 0])
    assert plain[2][1] == (16, False) and wrong[2][1] == (16, True)
    assert (plain[0], wrong[0]) == (16, 14)
    assert plain[1] == pytest.approx(3.0) and wrong[1] == pytest.approx(3.0)


def test_settling_follows_the_direction_of_the_step():
    # the second trial follows a step down, so an error of a search that steps up has no effect there
    assert single(66.0, up=[0, 5, 0, 0, 0, 0])[:2] == single(66.0)[:2]

    # the last trial follows a step down and cannot be undone
    code, residual, _ = single(66.0, down=[0, 0, 0, 0, 0, -7])
    assert code == 17 and residual == pytest.approx(10.0)
    assert single(66.0, up=[0, 0, 0, 0, 0, -7])[:2] == (16, pytest.approx(3.0))


@pytest.mark.parametrize("down, up", [(4.0, 1.0), (1.0, 4.0)])
def test_first_trial_takes_the_larger_error_of_the_two_searches(down, up):
    # +4 mV turns the first decision at 0 mV; a search that went the other way ends at code 32
    assert single(0.0, down=[down] + [0] * 5, up=[up] + [0] * 5)[0] == 28
    assert single(0.0, down=[1.0] + [0] * 5, up=[-4.0] + [0] * 5)[0] == 32
    assert single(0.0, down=[-4.0] + [0] * 5, up=[1.0] + [0] * 5)[0] == 32


def test_settling_by_direction():
    down = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    up = -down
    previous = np.array([True, False, True])
    assert offset_yield.settling_mv(3, previous, down, up) == pytest.approx([4.0, -4.0, 4.0])
    assert offset_yield.settling_mv(0, None, down, up) == pytest.approx(1.0)


def test_settling_in_the_yield():
    # every part at 66 mV with an error of -7 mV at the last trial ends at 10 mV
    figures = offset_yield.yield_figures(dict(QUIET, offset_mean_mv=66.0, down_error_mv=[0, 0, 0, 0, 0, -7.0]),
                                         draws=5)
    assert figures["residual_mv"] == pytest.approx([10.0] * 5)
    assert figures["residual_p999_mv"] == pytest.approx(10.0)
    assert figures["settling_cost_mv"] == pytest.approx(7.0)
    assert figures["comparator_noise_cost_mv"] == pytest.approx(0.0)


def test_decision_noise_is_drawn_at_every_trial():
    # noise of 1 mV against a part that the search brings within 0.5 mV of a decision moves some codes
    quiet = offset_yield.yield_figures(dict(QUIET, offset_mean_mv=3.0), draws=400, seed=2)
    noisy = offset_yield.yield_figures(dict(QUIET, offset_mean_mv=3.0, decision_noise_mv=1.0), draws=400, seed=2)
    assert len(set(quiet["code"])) == 1
    assert 1 < len(set(noisy["code"])) and 0.0 < noisy["comparator_noise_cost_mv"] <= 7.0
    loud = offset_yield.yield_figures(dict(QUIET, offset_mean_mv=3.0, decision_noise_mv=200.0), draws=400, seed=2)
    assert loud["offset_yield_pct"] < 50.0


def test_contributors_cost_what_leaving_them_out_saves():
    params = dict(IDEAL, down_error_mv=[0.5, 3.0, 2.0, 1.5, 1.0, 6.0], up_error_mv=[0.4, -2.5, -2.0, -1.0, -0.8, -6.0],
                  decision_noise_mv=1.0)
    figures = offset_yield.yield_figures(params, draws=1000, seed=4)
    without = {
        "settling": dict(params, down_error_mv=[0.0] * 6, up_error_mv=[0.0] * 6),
        "comparator_noise": dict(params, decision_noise_mv=0.0),
        "comparator_offset": dict(params, comparator_sigma_mv=0.0),
        "dac_spread": dict(params, unit_sigma_mv=[0.0] * 6),
    }
    whole = offset_yield.yield_figures(params, draws=20000, seed=4)["residual_p999_mv"]
    for name, reduced in without.items():
        expected = whole - offset_yield.yield_figures(reduced, draws=20000, seed=4)["residual_p999_mv"]
        assert figures[f"{name}_cost_mv"] == pytest.approx(expected), name
    assert figures["settling_cost_mv"] > 1.0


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
    {"decision_noise_mv": -0.1},
    {"down_error_mv": [1.0] * 5},
    {"up_error_mv": [1.0] * 5 + [float("nan")]},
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
        with pytest.raises(ValueError):
            offset_yield.yield_figures(IDEAL, cost_draws=draws)


def test_plot_writes_a_png(tmp_path):
    path = tmp_path / "offsets.png"
    offset_yield.plot_offsets(path, offset_yield.yield_figures(IDEAL, draws=200))
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def scaled_steps_params(correlation):
    # every step 10 % high or low at one sigma, the offset spread wide so that draws land across the range
    return dict(QUIET, offset_sigma_mv=50.0, unit_sigma_mv=[0.1 * step for step in STEPS], correlation=correlation)


def test_steps_that_move_together_leave_no_gap():
    together = np.eye(7)
    together[1:, 1:] = 1.0
    figures = offset_yield.yield_figures(scaled_steps_params(together.tolist()), draws=2000, seed=5)
    inside = (figures["untrimmed_mv"] > -0.8 * UNIT * 23) & (figures["untrimmed_mv"] < 0.8 * UNIT * 20)
    # one scale s for all steps leaves the residual between 3.5 mV and one scaled step below it, s within 1.4
    assert np.max(np.abs(figures["residual_mv"][inside])) <= UNIT * 1.4 - 3.5
    apart = offset_yield.yield_figures(scaled_steps_params(offset_yield.identity_correlation()), draws=2000, seed=5)
    inside = (apart["untrimmed_mv"] > -0.8 * UNIT * 23) & (apart["untrimmed_mv"] < 0.8 * UNIT * 20)
    assert np.max(np.abs(apart["residual_mv"][inside])) > 2 * UNIT


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_correlation_keeps_its_sign(sign):
    correlation = np.eye(7)
    correlation[0, 6] = correlation[6, 0] = sign
    params = dict(IDEAL, unit_sigma_mv=[0.0] * 5 + [10.0], correlation=correlation.tolist())
    values = offset_yield.check_params(params)
    offset, steps = offset_yield.joint_draws(values, np.random.default_rng(2).standard_normal((500, 7)))
    assert np.allclose((steps[:, 5] - IDEAL["unit_steps_mv"][5]) / 10.0, sign * offset / 15.0)
    assert np.allclose(steps[:, :5], IDEAL["unit_steps_mv"][:5])


def test_bench_parameters_keep_the_order_and_sign_of_the_draws():
    from model.bench import yield_parameters
    from model.dac import OffsetDac

    # four draws: bit 5 rises with the offset, bit 0 falls with it, the other bits stay put
    offsets_v = np.array([-0.02, -0.01, 0.01, 0.02])
    base = np.array(STEPS) * 1e-3
    draws = []
    for offset in offsets_v:
        steps = base.copy()
        steps[5] += 0.5 * offset
        steps[0] -= 0.1 * offset
        if offset == 0.01:
            steps[1:5] += 1e-4  # unequal values so that no other column is constant
        draws.append(OffsetDac(steps, -3.5e-3, 0.441, offset))
    step = {"down_error_mv": [1.0, 2.0, 3.0, 4.0, 5.0, 6.0], "up_error_mv": [-1.0, -2.0, -3.0, -4.0, -5.0, -6.0]}
    params = yield_parameters(draws, [1.0, -1.0, 2.0, -2.0], 0.25, step, 3.5)
    correlation = np.array(params["correlation"])
    assert correlation.shape == (7, 7)
    assert correlation[0, 6] == pytest.approx(1.0) and correlation[6, 0] == pytest.approx(1.0)
    assert correlation[0, 1] == pytest.approx(-1.0)
    assert params["offset_mean_mv"] == pytest.approx(0.0, abs=1e-9)
    assert params["offset_sigma_mv"] == pytest.approx(np.std(offsets_v * 1e3, ddof=1))
    assert params["unit_sigma_mv"][5] == pytest.approx(0.5 * params["offset_sigma_mv"])
    assert params["half_step_mv"] == pytest.approx(3.5)
    assert params["decision_noise_mv"] == pytest.approx(0.25)
    assert params["down_error_mv"] == [1.0, 2.0, 3.0, 4.0, 5.0, 6.0] and params["up_error_mv"][5] == -6.0
    assert offset_yield.yield_figures(params, draws=50)["draws"] == 50
