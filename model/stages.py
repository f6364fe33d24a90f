import numpy as np

# frequency scale of the fits, so the polynomial coefficients stay near one
SCALE_HZ = 10e9


class Stage:
    """A rational transfer function, gain * prod(1 - s/z) / prod(1 - s/p), with s in rad/s."""

    def __init__(self, name, gain, poles, zeros=()):
        self.name = name
        self.gain = gain
        self.poles = np.asarray(poles, dtype=complex)
        self.zeros = np.asarray(zeros, dtype=complex)

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        value = np.full(s.shape, self.gain, dtype=complex)
        for zero in self.zeros:
            value *= 1 - s / zero
        for pole in self.poles:
            value /= 1 - s / pole
        return value

    def __mul__(self, other):
        return Stage(f"{self.name}*{other.name}", self.gain * other.gain, np.concatenate([self.poles, other.poles]),
                     np.concatenate([self.zeros, other.zeros]))

    def pole_frequencies_hz(self):
        return np.sort(np.abs(self.poles)) / (2 * np.pi)


def cascade(stages):
    total = stages[0]
    for stage in stages[1:]:
        total = total * stage
    return total


def _checked(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.size < 3 or response.shape != frequency.shape:
        raise ValueError("frequency and response must be vectors of the same length, three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("frequency or response holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must be positive and rising")
    return frequency, response


def bandwidth_hz(frequency, response, mid_hz=1e8, in_db=False):
    """Frequency where the response first falls 3 dB below its value at mid_hz, interpolated in log frequency."""
    frequency, response = _checked(frequency, response)
    if in_db:
        level = np.asarray(response, dtype=float)
    else:
        magnitude = np.abs(response)
        if np.any(magnitude <= 0):
            raise ValueError("response has a zero magnitude")
        level = 20 * np.log10(magnitude)
    if not frequency[0] <= mid_hz < frequency[-1]:
        raise ValueError(f"mid-band frequency {mid_hz:g} Hz is outside the sweep")
    log_f = np.log10(frequency)
    edge = np.interp(np.log10(mid_hz), log_f, level) - 3
    above = np.flatnonzero(frequency > mid_hz)
    below = above[level[above] < edge]
    if below.size == 0:
        raise ValueError("the response never falls 3 dB below its mid-band value")
    index = below[0]
    fraction = (level[index - 1] - edge) / (level[index - 1] - level[index])
    return 10 ** (log_f[index - 1] + fraction * (log_f[index] - log_f[index - 1]))


def fit_rational(frequency, response, poles, zeros, iterations=30, name="stage"):
    """Least-squares fit of a rational function by Sanathanan-Koerner iteration, weighted for relative error."""
    frequency, response = _checked(frequency, response)
    if zeros > poles:
        raise ValueError("a stage needs at least as many poles as zeros")
    s = 2j * np.pi * frequency / (2 * np.pi * SCALE_HZ)
    denominator = np.ones_like(s)
    weight = 1 / np.abs(response)
    for _ in range(iterations):
        scale = weight / np.abs(denominator)
        # numerator n0..nm, denominator 1 + d1 s + ... + dn s^n
        columns = [s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.column_stack(columns) * scale[:, None]
        target = response * scale
        stacked = np.vstack([matrix.real, matrix.imag])
        solution = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator = solution[:zeros + 1]
        denominator_coefficients = np.concatenate([[1.0], solution[zeros + 1:]])
        denominator = np.polyval(denominator_coefficients[::-1], s)
    pole_roots = np.roots(denominator_coefficients[::-1]) * 2 * np.pi * SCALE_HZ
    zero_roots = np.roots(numerator[::-1]) * 2 * np.pi * SCALE_HZ if zeros else np.array([])
    return Stage(name, numerator[0], pole_roots, zero_roots)


def fit_error(stage, frequency, response):
    """Largest relative error of a fitted stage over the sweep."""
    return float(np.max(np.abs(stage.response(frequency) / response - 1)))


def fit_stage(frequency, response, name, orders=((1, 0), (2, 0), (2, 1), (3, 1), (3, 2), (4, 2), (4, 3), (5, 3), (5, 4), (6, 4)),
              tolerance=0.01):
    """The lowest order of the list whose stable fit is within tolerance, else the stable fit of least error."""
    best = None
    for poles, zeros in orders:
        stage = fit_rational(frequency, response, poles, zeros, name=name)
        if np.any(stage.poles.real >= 0) or not np.isfinite(stage.gain):
            continue
        error = fit_error(stage, frequency, response)
        if best is None or error < best[1]:
            best = stage, error
        if error <= tolerance:
            break
    if best is None:
        raise ValueError(f"no stable rational fit for {name}")
    return best
