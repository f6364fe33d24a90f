"""Offset yield of the wake-up trim over random draws of offset, DAC units and comparator.

The search is that of the offset_cal logic. The code starts at 32 with the
half-LSB unit on, each of six trials sets the next lower bit, and a comparator
decision of 1 (output too positive) drops the trial bit. The half-LSB unit is
released after the last trial, which centres the residual on zero. Raising the
code raises the output.

The untrimmed offset and the six steps are drawn together: their means and sigmas, and the
correlation between them, are those of the bench's mismatch draws. The binary-weighted
sources share one reference, so their steps move together, and drawing them one by one
would open gaps at the carries that no die has.
"""

import math

import numpy as np

BITS = 6
MIDSCALE = 32
LIMIT_MV = 12.0
KEYS = ("offset_mean_mv", "offset_sigma_mv", "unit_steps_mv", "unit_sigma_mv", "correlation", "half_step_mv",
        "comparator_sigma_mv")
# the correlation's rows and columns: the untrimmed offset, then bits 0 to 5
JOINT = BITS + 1


def trim_search(too_positive, draws=1):
    """Six-step search. too_positive(code) takes an array of codes (half unit on) and returns the comparator decisions."""
    code = np.full(draws, MIDSCALE, dtype=int)
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit) if bit < BITS - 1 else code
        decision = np.asarray(too_positive(trial), dtype=bool)
        code = np.where(decision, trial & ~(1 << bit), trial)
    return code


def output_mv(code, half, offset, steps):
    """Output offset (mV) at a code, offset being the output at code 32 with the half unit off, steps one row per draw."""
    code = np.asarray(code)
    bits = (code[:, None] >> np.arange(BITS)) & 1
    midscale = (MIDSCALE >> np.arange(BITS)) & 1
    return offset + np.sum(steps * (bits - midscale), axis=1) - half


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
        shape = (BITS,) if key.startswith("unit_") else (JOINT, JOINT) if key == "correlation" else ()
        if value.shape != shape:
            raise ValueError(f"{key} must have shape {shape}, found {value.shape}")
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{key} is not finite")
        if key.endswith("sigma_mv") and np.any(value < 0):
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


def joint_draws(values, rng, draws):
    """Untrimmed offsets (one per draw) and steps (one row per draw) with the given means, sigmas and correlation."""
    eigenvalues, vectors = np.linalg.eigh(values["correlation"])
    root = vectors * np.sqrt(np.clip(eigenvalues, 0.0, None))
    normal = rng.standard_normal((draws, JOINT)) @ root.T
    offset = values["offset_mean_mv"] + values["offset_sigma_mv"] * normal[:, 0]
    steps = values["unit_steps_mv"] + values["unit_sigma_mv"] * normal[:, 1:]
    return offset, steps


def yield_figures(params, draws=1000, seed=1):
    """Trim each draw and return the yield within 12 mV, the 99.9th percentiles and the arrays behind them."""
    values = check_params(params)
    if isinstance(draws, bool) or not isinstance(draws, (int, np.integer)) or draws < 1:
        raise ValueError(f"draws must be a positive whole number: {draws!r}")
    rng = np.random.default_rng(seed)
    offset, steps = joint_draws(values, rng, draws)
    comparator = rng.normal(0.0, values["comparator_sigma_mv"], draws)
    half = float(values["half_step_mv"])

    # the comparator sees the output with the half unit on, plus its own offset
    code = trim_search(lambda trial: output_mv(trial, half, offset, steps) + comparator > 0.0, draws)
    residual = output_mv(code, 0.0, offset, steps)

    return {
        "yield_pct": float(100.0 * np.mean(np.abs(residual) <= LIMIT_MV)),
        "residual_p999_mv": float(np.percentile(np.abs(residual), 99.9)),
        "untrimmed_p999_mv": float(np.percentile(np.abs(offset), 99.9)),
        "draws": draws,
        "untrimmed_mv": offset,
        "residual_mv": residual,
        "code": code,
    }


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
    axes.set_title(f"{title}, yield {figures['yield_pct']:.1f} % of {figures['draws']}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def unit_sigmas(sigma_per_root_weight_mv):
    """Sigma of each binary-weighted unit, LSB first, for a mismatch that grows with the root of its weight."""
    return [sigma_per_root_weight_mv * math.sqrt(1 << bit) for bit in range(BITS)]
