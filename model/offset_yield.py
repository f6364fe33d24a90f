import math

import numpy as np

from model.dac import BITS, MIDSCALE, WEIGHTS

LIMIT_MV = 12.0
TRIALS = BITS
KEYS = ("offset_mean_mv", "offset_sigma_mv", "unit_steps_mv", "unit_sigma_mv", "correlation", "half_step_mv",
        "comparator_sigma_mv", "decision_noise_mv", "down_error_mv", "up_error_mv")
SHAPES = {"unit_steps_mv": (BITS,), "unit_sigma_mv": (BITS,), "correlation": (BITS + 1, BITS + 1),
          "down_error_mv": (TRIALS,), "up_error_mv": (TRIALS,)}
# the correlation's rows and columns: the untrimmed offset, then bits 0 to 5
JOINT = BITS + 1
# each is left out in turn to show what it costs
CONTRIBUTORS = ("settling", "comparator_noise", "comparator_offset", "dac_spread")


def trim_search(too_positive, draws=1):
    """The logic's six-trial search. too_positive(code, trial, previous) takes the codes of a trial (half unit on),
    its index from 0 and the decisions of the trial before (None at the first), and returns the decisions."""
    code = np.full(draws, MIDSCALE, dtype=int)
    previous = None
    for trial, bit in enumerate(range(BITS - 1, -1, -1)):
        candidate = code | (1 << bit)
        decision = np.asarray(too_positive(candidate, trial, previous), dtype=bool)
        code = np.where(decision, candidate & ~(1 << bit), candidate)
        previous = decision
    return code


def output_mv(code, half, offset, steps):
    """Output offset (mV) at a code, offset being the output at code 32 with the half unit off, steps one row per draw."""
    code = np.asarray(code)
    bits = (code[:, None] >> np.arange(BITS)) & 1
    midscale = (MIDSCALE >> np.arange(BITS)) & 1
    return offset + np.sum(steps * (bits - midscale), axis=1) - half


def settling_mv(trial, previous, down, up):
    """The lane's error at a strobe, by the direction of the step into it. Both searches reach the first strobe the
    same way, from the wake, so the larger of their two errors is taken there."""
    if previous is None:
        return down[0] if abs(down[0]) >= abs(up[0]) else up[0]
    return np.where(previous, down[trial], up[trial])


def check_params(params):
    if not isinstance(params, dict):
        raise ValueError("params must be a dict")
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ValueError(f"params lack {', '.join(missing)}")
    values = {}
    for key in KEYS:
        try:
            value = np.asarray(params[key], dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"{key} is not numeric: {params[key]!r}") from None
        shape = SHAPES.get(key, ())
        if value.shape != shape:
            raise ValueError(f"{key} must have shape {shape}, found {value.shape}")
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{key} is not finite")
        if (key.endswith("sigma_mv") or key == "decision_noise_mv") and np.any(value < 0):
            raise ValueError(f"{key} is negative")
        values[key] = value
    correlation = values["correlation"]
    if not np.allclose(correlation, correlation.T) or not np.allclose(np.diag(correlation), 1.0):
        raise ValueError("correlation must be symmetric with ones on its diagonal")
    if np.any(np.abs(correlation) > 1.0 + 1e-9) or np.min(np.linalg.eigvalsh(correlation)) < -1e-9:
        raise ValueError("correlation is not a correlation matrix")
    return values


def identity_correlation():
    """The correlation of draws that do not move together."""
    return np.eye(JOINT).tolist()


def joint_draws(values, normal):
    """Untrimmed offsets (one per draw) and steps (one row per draw) with the given means, sigmas and correlation,
    from independent standard normal numbers, one row per draw."""
    eigenvalues, vectors = np.linalg.eigh(values["correlation"])
    root = vectors * np.sqrt(np.clip(eigenvalues, 0.0, None))
    correlated = normal @ root.T
    offset = values["offset_mean_mv"] + values["offset_sigma_mv"] * correlated[:, 0]
    steps = values["unit_steps_mv"] + values["unit_sigma_mv"] * correlated[:, 1:]
    return offset, steps


def trim(values, normal, comparator, noise, leave_out=None):
    """Residual offsets after the search, with one contributor left out if named."""
    if leave_out == "dac_spread":
        values = dict(values, unit_sigma_mv=np.zeros(BITS))
    offset, steps = joint_draws(values, normal)
    comparator = comparator * (leave_out != "comparator_offset") * values["comparator_sigma_mv"]
    noise = noise * (leave_out != "comparator_noise") * values["decision_noise_mv"]
    down = values["down_error_mv"] * (leave_out != "settling")
    up = values["up_error_mv"] * (leave_out != "settling")
    half = float(values["half_step_mv"])

    # the comparator sees the output with the half unit on, not yet settled, plus its own offset and noise
    def too_positive(code, trial, previous):
        seen = output_mv(code, half, offset, steps) + settling_mv(trial, previous, down, up)
        return seen + comparator + noise[:, trial] > 0.0

    code = trim_search(too_positive, len(offset))
    return offset, output_mv(code, 0.0, offset, steps), code


def _drawn(draws, seed):
    # every contributor is drawn in the same order whichever is left out, so that they share their parts
    rng = np.random.default_rng(seed)
    return rng.standard_normal((draws, JOINT)), rng.standard_normal(draws), rng.standard_normal((draws, TRIALS))


def yield_figures(params, draws=1000, seed=1, cost_draws=20000):
    """Trim each draw and return the yield within 12 mV, the 99.9th percentiles and the arrays behind them, and
    what each contributor costs: the rise of the residual's 99.9th percentile that it makes, over cost_draws
    draws, since the percentile of 1,000 draws moves by about a millivolt from one seed to the next."""
    values = check_params(params)
    for count in (draws, cost_draws):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
            raise ValueError(f"draws must be a positive whole number: {count!r}")

    offset, residual, code = trim(values, *_drawn(draws, seed))
    figures = {
        "offset_yield_pct": float(100.0 * np.mean(np.abs(residual) <= LIMIT_MV)),
        "residual_p999_mv": float(np.percentile(np.abs(residual), 99.9)),
        "untrimmed_p999_mv": float(np.percentile(np.abs(offset), 99.9)),
        "draws": draws,
        "untrimmed_mv": offset,
        "residual_mv": residual,
        "code": code,
    }

    many = _drawn(cost_draws, seed)
    whole = float(np.percentile(np.abs(trim(values, *many)[1]), 99.9))
    for name in CONTRIBUTORS:
        without = trim(values, *many, leave_out=name)[1]
        figures[f"{name}_cost_mv"] = whole - float(np.percentile(np.abs(without), 99.9))
    return figures


def plot_offsets(path, figures, title="Output offset over draws"):
    """Write a PNG histogram of the output offset before and after trim."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    before = figures["untrimmed_mv"]
    after = figures["residual_mv"]
    reach = max(float(np.max(np.abs(before))), float(np.max(np.abs(after))), LIMIT_MV)
    edges = np.linspace(-reach, reach, 81)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.hist(before, bins=edges, alpha=0.6, label="before trim")
    axes.hist(after, bins=edges, alpha=0.8, label="after trim")
    for limit in (-LIMIT_MV, LIMIT_MV):
        axes.axvline(limit, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("differential output offset (mV)")
    axes.set_ylabel("draws")
    share = 100.0 * np.mean(np.abs(after) <= LIMIT_MV)
    axes.set_title(f"{title}, {share:.1f} % of {after.size} within {LIMIT_MV:g} mV", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def unit_sigmas(sigma_per_root_weight_mv):
    """Sigma of each bit's step, bit 0 first, for a mismatch that grows with the root of its weight."""
    return [sigma_per_root_weight_mv * math.sqrt(weight) for weight in WEIGHTS]
