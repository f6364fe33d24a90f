import math

import numpy as np

SPAN = 31
PRECURSORS = 4
POINTS_PER_UI = 64
LEVELS = 2048
THRESHOLDS = 161
FLOOR = 1e-300
CONTOURS = (1e-3, 1e-6, 1e-9, 1e-12)


def _finite_number(value, name, low=None, low_open=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {number}")
    if low is not None and (number < low or (low_open and number == low)):
        raise ValueError(f"{name} is out of range: {number}")
    return number


def check_inputs(time, pulse, noise_rms_v, ui, ber):
    """Return time and pulse as float arrays, or raise ValueError."""
    if time is None or pulse is None:
        raise ValueError("time and pulse are both needed")
    try:
        time = np.asarray(time, dtype=float)
        pulse = np.asarray(pulse, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"time or pulse is not numeric: {error}") from None
    if time.ndim != 1 or pulse.ndim != 1 or time.size != pulse.size or time.size < 2:
        raise ValueError(f"time and pulse must be vectors of one length, found {time.shape} and {pulse.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pulse))):
        raise ValueError("time or pulse holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise steadily")
    ui = _finite_number(ui, "ui", 0.0, low_open=True)
    _finite_number(noise_rms_v, "noise_rms_v", 0.0)
    ber = _finite_number(ber, "ber", 0.0, low_open=True)
    if ber >= 0.5:
        raise ValueError(f"ber is out of range: {ber}")
    if time[-1] - time[0] < ui:
        raise ValueError("the pulse record is shorter than one UI")
    return time, pulse


def q_function(x):
    """Gaussian tail probability, from the erfc fit in Numerical Recipes in C, section 6.2, whose fractional error is below 1.2e-7."""
    x = np.asarray(x, dtype=float) / math.sqrt(2.0)
    t = 1.0 / (1.0 + 0.5 * np.abs(x))
    poly = -1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 + t * (
        -0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 + t * (
            -0.82215223 + t * 0.17087277))))))))
    with np.errstate(under="ignore"):
        tail = t * np.exp(-x * x + poly)
    return 0.5 * np.where(x >= 0, tail, 2.0 - tail)


def peak_time(time, pulse):
    return float(time[int(np.argmax(pulse))])


def cursors(time, pulse, moment, ui=40e-12, span=SPAN, precursors=PRECURSORS):
    """Samples of the pulse one UI apart, the main cursor at moment and at index precursors. The pulse is zero outside its record."""
    offsets = (np.arange(span) - precursors) * ui
    return np.interp(moment + offsets, time, pulse, left=0.0, right=0.0)


def outer_cursors(time, pulse, moment, ui=40e-12, span=SPAN, precursors=PRECURSORS):
    """Samples one UI apart within the record but outside the span of cursors(), on both sides."""
    before = moment - ui * np.arange(precursors + 1, int((moment - time[0]) / ui) + 1)
    after = moment + ui * np.arange(span - precursors, int((time[-1] - moment) / ui) + 1)
    return np.interp(np.concatenate([before, after]), time, pulse)


def tail_statistics(values):
    """Mean and variance of a sum of cursors, each 0 or its value with equal chance."""
    values = np.asarray(values, dtype=float)
    return float(np.sum(values) / 2), float(np.sum(values ** 2) / 4)


def isi_distribution(values, main_index=PRECURSORS, levels=LEVELS):
    """Interference of every cursor but the main one, as (voltages, probabilities).

    Every pattern of the bits within the span occurs in PRBS-31, so each cursor is 0 or its value with equal
    chance, and the distribution is the convolution of those two-point distributions.

    The voltages lie on a grid of sum(|h|) / levels, so a single cursor lands
    exactly and the rounding of many cursors stays within half a step each.
    """
    others = np.delete(np.asarray(values, dtype=float), main_index)
    total = float(np.sum(np.abs(others)))
    if total == 0.0:
        return np.zeros(1), np.ones(1)
    step = total / levels
    shifts = np.rint(others / step).astype(int)
    low = int(np.sum(np.minimum(shifts, 0)))
    high = int(np.sum(np.maximum(shifts, 0)))
    probability = np.zeros(high - low + 1)
    probability[-low] = 1.0
    for shift in shifts:
        if shift == 0:
            continue
        moved = np.zeros_like(probability)
        if shift > 0:
            moved[shift:] = probability[:-shift]
        else:
            moved[:shift] = probability[-shift:]
        probability = 0.5 * (probability + moved)

    # mass below 1e-30 cannot move a ratio of 1e-12
    keep = probability > 1e-30
    voltages = (np.arange(low, high + 1) * step)[keep]
    return voltages, probability[keep]


def error_ratio(main, voltages, probabilities, thresholds, noise_rms_v, shift=0.0):
    """Bit error ratio for each threshold: half the chance that a one falls below it plus half that a zero lies above it.

    shift moves ones and zeros alike, for the mean of the cursors left out of the distribution."""
    thresholds = np.atleast_1d(np.asarray(thresholds, dtype=float))
    ones = main + voltages + shift
    zeros = voltages + shift
    if noise_rms_v == 0.0:
        # a level exactly at the threshold counts as an error, so an eye of zero height is closed
        one_low = (ones[None, :] <= thresholds[:, None]) @ probabilities
        zero_high = (zeros[None, :] >= thresholds[:, None]) @ probabilities
    else:
        one_low = q_function((ones[None, :] - thresholds[:, None]) / noise_rms_v) @ probabilities
        zero_high = q_function((thresholds[:, None] - zeros[None, :]) / noise_rms_v) @ probabilities
    return 0.5 * (one_low + zero_high)


def check_beyond(beyond):
    try:
        mean, variance = (float(value) for value in beyond)
    except (TypeError, ValueError):
        raise ValueError(f"beyond must be a mean and a variance: {beyond!r}") from None
    if not (math.isfinite(mean) and math.isfinite(variance)) or variance < 0.0:
        raise ValueError(f"beyond must be a finite mean and a variance at or above zero: {beyond!r}")
    return mean, variance


def _levels_at(time, pulse, moment, ui, noise_rms_v, beyond=(0.0, 0.0)):
    # the cursors past the span, and those past the record in beyond, are many and small, so their sum is taken
    # as a gaussian of its own mean and variance
    values = cursors(time, pulse, moment, ui)
    voltages, probabilities = isi_distribution(values)
    mean, variance = tail_statistics(outer_cursors(time, pulse, moment, ui))
    sigma = math.sqrt(noise_rms_v ** 2 + variance + beyond[1])
    return values[PRECURSORS], voltages, probabilities, mean + beyond[0], sigma


def ber_grid(time, pulse, noise_rms_v, ui=40e-12, ber=1e-12, points_per_ui=POINTS_PER_UI, thresholds=THRESHOLDS,
             beyond=(0.0, 0.0)):
    """BER over phase and threshold. Returns phases (UI from the pulse peak), thresholds (V) and log10 BER, one row a phase."""
    time, pulse = check_inputs(time, pulse, noise_rms_v, ui, ber)
    beyond = check_beyond(beyond)
    noise_rms_v = float(noise_rms_v)
    peak = peak_time(time, pulse)
    phases = np.arange(-points_per_ui, points_per_ui + 1) / points_per_ui
    rows = [_levels_at(time, pulse, peak + phase * ui, ui, noise_rms_v, beyond) for phase in phases]
    low = min(min(0.0, voltages[0] + shift) for _, voltages, _, shift, _ in rows)
    high = max(max(0.0, main + voltages[-1] + shift) for main, voltages, _, shift, _ in rows)
    if high <= low:
        high = low + 1e-6
    levels = np.linspace(low, high, thresholds)
    log_ber = np.array([np.log10(np.maximum(error_ratio(main, voltages, probabilities, levels, sigma, shift), FLOOR))
                        for main, voltages, probabilities, shift, sigma in rows])
    return phases, levels, log_ber


def _longest_run(flags):
    best = start = 0
    best_start = -1
    run = 0
    for index, flag in enumerate(flags):
        if flag:
            if run == 0:
                start = index
            run += 1
            if run > best:
                best, best_start = run, start
        else:
            run = 0
    return best, best_start


def horizontal_opening(phases, log_ber, ber):
    """Longest run of phases at or below ber for the best threshold, in UI, and the phase at its middle."""
    step = phases[1] - phases[0]
    open_points = log_ber <= math.log10(ber)
    runs = [_longest_run(column) for column in open_points.T]
    count, start = max(runs, key=lambda run: run[0])
    if count == 0:
        return 0.0, None
    return float(count * step), float(phases[start] + 0.5 * (count - 1) * step)


def vertical_opening(main, voltages, probabilities, noise_rms_v, ber, points=4001, shift=0.0):
    """Span of thresholds (V) with BER at or below ber, found on a fine grid and refined between its points."""
    low = float(voltages[0]) + shift
    high = float(main + voltages[-1]) + shift
    if noise_rms_v > 0.0:
        low -= 8.0 * noise_rms_v
        high += 8.0 * noise_rms_v
    if high <= low:
        return 0.0
    levels = np.linspace(low, high, points)
    log_ber = np.log10(np.maximum(error_ratio(main, voltages, probabilities, levels, noise_rms_v, shift), FLOOR))
    target = math.log10(ber)
    count, start = _longest_run(log_ber <= target)
    if count == 0:
        return 0.0
    stop = start + count - 1

    # edges where the ratio crosses the target, between grid points
    def crossing(inside, outside):
        if noise_rms_v == 0.0:
            return levels[inside]
        fraction = (target - log_ber[inside]) / (log_ber[outside] - log_ber[inside])
        return levels[inside] + fraction * (levels[outside] - levels[inside])

    bottom = crossing(start, start - 1) if start > 0 else levels[start]
    top = crossing(stop, stop + 1) if stop < points - 1 else levels[stop]
    return float(top - bottom)


def eye_figures(time, pulse, noise_rms_v, ui=40e-12, ber=1e-12, beyond=(0.0, 0.0)):
    """PRBS-31 statistical eye at 25 Gb/s.

    noise_rms_v is the output noise from .noise, since devices are silent in an ngspice transient. beyond holds
    the mean and variance of the sum of the pulse's cursors past the end of its record, in V and V squared.
    The noiseless eye leaves out noise_rms_v alone.
    """
    time, pulse = check_inputs(time, pulse, noise_rms_v, ui, ber)
    beyond = check_beyond(beyond)
    noise_rms_v = float(noise_rms_v)
    phases, _, log_ber = ber_grid(time, pulse, noise_rms_v, ui, ber, beyond=beyond)
    width, centre = horizontal_opening(phases, log_ber, ber)
    _, _, clean = ber_grid(time, pulse, 0.0, ui, ber, beyond=beyond)
    clean_width, clean_centre = horizontal_opening(phases, clean, ber)

    # the centre falls back to the noiseless eye, then to the peak
    if centre is None:
        centre = clean_centre if clean_centre is not None else 0.0
    main, voltages, probabilities, shift, sigma = _levels_at(time, pulse, peak_time(time, pulse) + centre * ui, ui,
                                                             noise_rms_v, beyond)
    height = vertical_opening(main, voltages, probabilities, sigma, ber, shift=shift)
    return {
        "eye_ui_1e12": width,
        "eye_height_mv_1e12": 1e3 * height,
        "eye_ui_noiseless": clean_width,
        "eye_centre_ui": centre,
    }


def plot_eye(path, time, pulse, noise_rms_v, ui=40e-12, title="PRBS-31 statistical eye", beyond=(0.0, 0.0)):
    """Write a PNG of the BER contours at 1e-3, 1e-6, 1e-9 and 1e-12."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phases, levels, log_ber = ber_grid(time, pulse, noise_rms_v, ui, beyond=beyond)
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    contour = axes.contour(phases, 1e3 * levels, log_ber.T, levels=sorted(math.log10(value) for value in CONTOURS),
                           cmap="viridis")
    axes.clabel(contour, fmt=lambda value: f"1e{value:.0f}", fontsize=7)
    axes.set_xlabel("phase from pulse peak (UI)")
    axes.set_ylabel("threshold (mV)")
    axes.set_title(title, fontsize=9)
    figure.text(0.01, 0.01, f"noise {1e3 * float(noise_rms_v):.2f} mV rms from .noise, since devices are silent in a transient",
                fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)
