import numpy as np


def _integrated(frequency, density_squared, integration_s, points=200001):
    # a decision integrates its input over integration_s, which weighs the spectrum by sinc squared; the sweep's
    # points are too far apart for its lobes, so the density is carried onto a fine linear grid
    fine = np.linspace(frequency[0], frequency[-1], points)
    density = np.interp(np.log(fine), np.log(frequency), density_squared)
    return float(np.trapezoid(density * np.sinc(fine * integration_s) ** 2, fine))


def decision_noise_v(frequency, output_noise, response, integration_s, lane_frequency=None, lane_noise=None):
    """rms noise of one decision referred to the comparator's input, in V: an estimate from .noise, since the
    devices are silent in an ngspice transient.

    output_noise is the comparator's own noise density at the node that it integrates (V/sqrt(Hz)), response that
    node's response to the differential input, both from the integration phase's operating point. Both are referred
    to the input by the response at the lowest frequency, as the integrated node carries the signal's dc value.
    lane_noise is the lane's differential output noise density, which reaches that node through the response.
    Returns the comparator's own part and the total."""
    frequency = np.asarray(frequency, dtype=float)
    output_noise = np.asarray(output_noise, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.size < 3 or output_noise.shape != frequency.shape or \
            response.shape != frequency.shape:
        raise ValueError("frequency, noise and response must be vectors of one length, three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(output_noise)) and np.all(np.isfinite(response))):
        raise ValueError("the comparator's noise or response holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(output_noise < 0):
        raise ValueError("frequency must be positive and rising, and noise densities at or above zero")
    if not (np.isfinite(integration_s) and integration_s > 0):
        raise ValueError(f"the integration time must be positive: {integration_s!r}")
    gain = abs(response[0])
    if gain == 0:
        raise ValueError("the comparator's response is zero at the lowest frequency")

    own = _integrated(frequency, output_noise ** 2, integration_s) / gain ** 2
    total = own
    if lane_noise is not None:
        lane_frequency = np.asarray(lane_frequency, dtype=float)
        lane_noise = np.asarray(lane_noise, dtype=float)
        if lane_frequency.shape != lane_noise.shape or lane_frequency.size < 3 or \
                not np.all(np.isfinite(lane_noise)) or np.any(lane_noise < 0):
            raise ValueError("the lane's noise is not a spectrum of finite densities")
        if lane_frequency[0] > frequency[0] * (1 + 1e-9) or lane_frequency[-1] < frequency[-1] * (1 - 1e-9):
            raise ValueError("the lane's noise does not cover the comparator's sweep")
        density = np.interp(np.log(frequency), np.log(lane_frequency), lane_noise)
        total += _integrated(frequency, density ** 2 * np.abs(response) ** 2, integration_s) / gain ** 2
    return float(np.sqrt(own)), float(np.sqrt(total))
