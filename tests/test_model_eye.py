import math

import numpy as np
import pytest

from model import eye

UI = 40e-12
STEP = 0.05e-12
AMPLITUDE = 0.07


def shaped_pulse(levels, start=200e-12, length=40 * UI):
    """Pulse that holds levels[k] over the k-th UI after start, with 0.05 ps edges."""
    time = np.arange(0.0, length, STEP)
    pulse = np.zeros_like(time)
    for index, level in enumerate(levels):
        pulse[(time >= start + index * UI) & (time < start + (index + 1) * UI)] = level
    return time, pulse


def rectangle(width_ui, start=200e-12):
    time = np.arange(0.0, 40 * UI, STEP)
    return time, np.where((time >= start) & (time < start + width_ui * UI), AMPLITUDE, 0.0)


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def threshold_span(high, low, sigma, ber):
    """Thresholds between levels low and high with 0.5 Q((high - t) / sigma) + 0.5 Q((t - low) / sigma) at ber."""
    def ratio(level):
        return 0.5 * q((high - level) / sigma) + 0.5 * q((level - low) / sigma)

    def edge(inside, outside):
        for _ in range(200):
            middle = 0.5 * (inside + outside)
            if ratio(middle) <= ber:
                inside = middle
            else:
                outside = middle
        return inside

    centre = 0.5 * (high + low)
    return edge(centre, high) - edge(centre, low)


def test_q_function_matches_erfc():
    for x in (0.0, 1.0, -1.5, 3.0, 7.034, 9.5):
        assert eye.q_function(x) == pytest.approx(q(x), rel=2e-7)


def test_rectangle_is_open_one_ui_without_noise():
    figures = eye.eye_figures(*rectangle(1.0), 0.0)
    assert figures["eye_ui_noiseless"] == pytest.approx(1.0, abs=1.5 / eye.POINTS_PER_UI)
    assert figures["eye_ui_1e12"] == figures["eye_ui_noiseless"]
    assert figures["eye_height_mv_1e12"] == pytest.approx(1e3 * AMPLITUDE, rel=1e-3)


@pytest.mark.parametrize("width", [0.7, 1.3])
def test_short_and_long_rectangles_open_seven_tenths(width):
    # a 1.3 UI pulse overlaps its neighbours for 0.3 UI, a 0.7 UI pulse is absent for 0.3 UI
    figures = eye.eye_figures(*rectangle(width), 0.0)
    assert figures["eye_ui_noiseless"] == pytest.approx(0.7, abs=1.5 / eye.POINTS_PER_UI)


@pytest.mark.parametrize("post", [0.01, -0.01, 0.025, -0.025])
def test_post_cursor_closes_the_height_by_its_size(post):
    figures = eye.eye_figures(*shaped_pulse([AMPLITUDE, post]), 0.0)
    assert figures["eye_height_mv_1e12"] == pytest.approx(1e3 * (AMPLITUDE - abs(post)), rel=1e-3)


@pytest.mark.parametrize("cursors", [[0.004, 0.012], [0.012, 0.004], [-0.012, 0.004], [0.004, -0.012]])
def test_every_post_cursor_counts_in_either_order(cursors):
    figures = eye.eye_figures(*shaped_pulse([AMPLITUDE] + cursors), 0.0)
    assert figures["eye_height_mv_1e12"] == pytest.approx(1e3 * (AMPLITUDE - 0.016), rel=1e-3)


def test_distant_post_cursor_counts():
    time, pulse = shaped_pulse([AMPLITUDE] + [0.0] * 9 + [-0.008])
    figures = eye.eye_figures(time, pulse, 0.0)
    assert figures["eye_height_mv_1e12"] == pytest.approx(1e3 * (AMPLITUDE - 0.008), rel=1e-3)


def test_pre_cursor_counts_as_well():
    time, pulse = shaped_pulse([0.01, AMPLITUDE])
    figures = eye.eye_figures(time, pulse, 0.0)
    assert figures["eye_height_mv_1e12"] == pytest.approx(1e3 * (AMPLITUDE - 0.01), rel=1e-3)


def test_noise_gives_q_at_the_centre():
    sigma = 0.005
    time, pulse = rectangle(1.0)
    moment = eye.peak_time(time, pulse) + 0.5 * UI
    main, voltages, probabilities, shift, total = eye._levels_at(time, pulse, moment, UI, sigma)
    assert shift == 0.0 and total == sigma
    ratio = eye.error_ratio(main, voltages, probabilities, AMPLITUDE / 2, sigma)[0]
    assert ratio == pytest.approx(q(AMPLITUDE / 2 / sigma), rel=1e-5)
    off_centre = eye.error_ratio(main, voltages, probabilities, AMPLITUDE / 4, sigma)[0]
    assert off_centre == pytest.approx(0.5 * q(AMPLITUDE * 0.75 / sigma) + 0.5 * q(AMPLITUDE * 0.25 / sigma), rel=1e-5)


def test_noise_narrows_the_height_as_expected():
    sigma = 0.004
    figures = eye.eye_figures(*rectangle(1.0), sigma)
    expected = threshold_span(AMPLITUDE, 0.0, sigma, 1e-12)
    assert figures["eye_height_mv_1e12"] == pytest.approx(1e3 * expected, rel=2e-3)
    assert figures["eye_ui_noiseless"] == pytest.approx(1.0, abs=1.5 / eye.POINTS_PER_UI)


def test_noise_narrows_a_sloped_eye():
    # edges of 20 ps leave the rectangle's noiseless opening at exactly 1 UI
    time = np.arange(0.0, 40 * UI, STEP)
    pulse = AMPLITUDE * np.clip(np.minimum((time - 200e-12) / 20e-12, (240e-12 + 20e-12 - time) / 20e-12), 0.0, 1.0)
    quiet = eye.eye_figures(time, pulse, 0.0)
    noisy = eye.eye_figures(time, pulse, 0.004)
    assert quiet["eye_ui_noiseless"] == pytest.approx(1.0, abs=1.5 / eye.POINTS_PER_UI)
    assert noisy["eye_ui_1e12"] < quiet["eye_ui_1e12"] - 0.1
    assert noisy["eye_ui_noiseless"] == quiet["eye_ui_noiseless"]


def test_cursors_past_the_span_are_summed():
    # forty post-cursors of 0.5 mV beyond the span add 10 mV to both levels and a sigma of 1.58 mV
    time, pulse = shaped_pulse([AMPLITUDE] + [0.0] * 30 + [0.0005] * 40, length=80 * UI)
    figures = eye.eye_figures(time, pulse, 0.0)
    sigma = math.sqrt(40 * 0.0005 ** 2 / 4)
    assert figures["eye_height_mv_1e12"] == pytest.approx(1e3 * threshold_span(AMPLITUDE, 0.0, sigma, 1e-12), rel=2e-3)
    twice = eye.eye_figures(*shaped_pulse([AMPLITUDE] + [0.0] * 30 + [0.001] * 40, length=80 * UI), 0.0)
    assert twice["eye_height_mv_1e12"] == pytest.approx(
        1e3 * threshold_span(AMPLITUDE, 0.0, 2 * sigma, 1e-12), rel=2e-3)


def test_tail_statistics():
    assert eye.tail_statistics([0.002, -0.004]) == pytest.approx((-0.001, (0.002 ** 2 + 0.004 ** 2) / 4))


def test_cursors_past_the_record_add_their_variance_alone():
    sigma = 0.004
    shifted = eye.eye_figures(*rectangle(1.0), 0.0, beyond=(0.01, sigma ** 2))
    plain = eye.eye_figures(*rectangle(1.0), sigma)
    assert shifted["eye_height_mv_1e12"] == pytest.approx(plain["eye_height_mv_1e12"], rel=1e-3)
    assert shifted["eye_height_mv_1e12"] == pytest.approx(1e3 * threshold_span(AMPLITUDE, 0.0, sigma, 1e-12), rel=2e-3)


@pytest.mark.parametrize("beyond", [(0.0, -1e-6), (float("nan"), 0.0), (0.0,), "wide", (0.0, float("inf"))])
def test_bad_tail_raises(beyond):
    with pytest.raises(ValueError):
        eye.eye_figures(*rectangle(1.0), 0.001, beyond=beyond)


def test_closed_eye_reads_zero():
    figures = eye.eye_figures(*shaped_pulse([AMPLITUDE, AMPLITUDE]), 0.0)
    assert figures["eye_ui_noiseless"] == 0.0
    assert figures["eye_height_mv_1e12"] == 0.0


def test_negative_pulse_is_not_an_eye():
    time, pulse = rectangle(1.0)
    assert eye.eye_figures(time, -pulse, 0.0)["eye_ui_noiseless"] == 0.0


def test_grid_shape_and_contours(tmp_path):
    phases, levels, log_ber = eye.ber_grid(*rectangle(1.0), 0.003)
    assert log_ber.shape == (phases.size, levels.size)
    assert phases[0] == -1.0 and phases[-1] == 1.0
    path = tmp_path / "eye.png"
    eye.plot_eye(path, *rectangle(1.0), 0.003)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("bad", [
    dict(time=None),
    dict(pulse=None),
    dict(pulse="pulse"),
    dict(pulse=[1.0, 2.0]),
    dict(time=np.zeros(10)),
    dict(pulse=np.full(16000, np.nan)),
    dict(noise_rms_v=float("nan")),
    dict(noise_rms_v=-0.001),
    dict(noise_rms_v="loud"),
    dict(ui=0.0),
    dict(ui=float("inf")),
    dict(ber=0.0),
    dict(ber=0.7),
    dict(time=np.arange(0.0, 30e-12, 1e-12), pulse=np.zeros(30)),
])
def test_bad_input_raises(bad):
    time, pulse = rectangle(1.0)
    arguments = dict(time=time, pulse=pulse, noise_rms_v=0.001, ui=UI, ber=1e-12)
    arguments.update(bad)
    if "pulse" in bad and isinstance(bad["pulse"], np.ndarray) and bad["pulse"].size == 16000:
        arguments["pulse"] = np.where(np.arange(time.size) == 5000, np.nan, pulse)
    with pytest.raises(ValueError):
        eye.eye_figures(**arguments)
