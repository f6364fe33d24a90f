import numpy as np

# frequency scale of the fits, so that poles and residues stay near one
SCALE_HZ = 10e9
ORDERS = range(2, 13)
TOLERANCE = 0.01


class Stage:
    """A strictly proper rational response, the sum of residue / (s - pole), with s in rad/s."""

    def __init__(self, name, poles, residues):
        self.name = name
        self.poles = np.asarray(poles, dtype=complex)
        self.residues = np.asarray(residues, dtype=complex)
        if self.poles.shape != self.residues.shape or self.poles.ndim != 1 or self.poles.size == 0:
            raise ValueError(f"{name} needs one residue for each of at least one pole")
        if np.any(self.poles.real >= 0):
            raise ValueError(f"{name} has a pole that is not in the left half plane")

    @classmethod
    def from_poles(cls, name, gain, poles):
        """An all-pole stage of the given DC gain."""
        poles = np.asarray(poles, dtype=complex)
        residues = [gain * np.prod(-poles) / np.prod(pole - np.delete(poles, index))
                    for index, pole in enumerate(poles)]
        return cls(name, poles, residues)

    def at(self, s):
        s = np.asarray(s, dtype=complex)
        return np.sum(self.residues / (s[..., None] - self.poles), axis=-1)

    def response(self, frequency):
        return self.at(2j * np.pi * np.asarray(frequency, dtype=float))

    @property
    def gain(self):
        return float(self.at(np.zeros(1))[0].real)

    def pole_frequencies_hz(self):
        return np.sort(np.abs(self.poles)) / (2 * np.pi)


def cascade(stages):
    """The product of the stages as one sum of poles and residues; no pole may be shared between stages."""
    poles, residues = [], []
    for index, stage in enumerate(stages):
        others = stages[:index] + stages[index + 1:]
        for pole, residue in zip(stage.poles, stage.residues):
            for other in others:
                if np.min(np.abs(other.poles - pole)) < 1e-9 * abs(pole):
                    raise ValueError(f"{stage.name} and {other.name} share a pole")
                residue = residue * other.at(np.array([pole]))[0]
            poles.append(pole)
            residues.append(residue)
    return Stage("*".join(stage.name for stage in stages), poles, residues)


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


# vector fitting, after Gustavsen and Semlyen, Rational Approximation of Frequency Domain Responses by
# Vector Fitting, with the poles in units of SCALE_HZ radians

def _starting_poles(low, high, count):
    # lightly damped pairs spread in log frequency over the sweep, and one real pole if the count is odd
    poles = []
    for centre in np.logspace(np.log10(low), np.log10(high), count // 2):
        poles += [complex(-centre / 100, centre), complex(-centre / 100, -centre)]
    if count % 2:
        poles.append(complex(-np.sqrt(low * high), 0.0))
    return np.array(poles)


def _tidy(poles):
    # an unstable pole is mirrored into the left half plane, and each pair is listed upper member first
    poles = np.where(poles.real > 0, -poles.conjugate(), poles)
    tidy = []
    for pole in sorted(poles, key=lambda value: (abs(value), -value.imag)):
        if abs(pole.imag) > 1e-9 * abs(pole):
            if pole.imag > 0:
                tidy += [pole, pole.conjugate()]
        else:
            tidy.append(complex(pole.real, 0.0))
    return np.array(tidy)


def _basis(s, poles):
    columns, paired = [], []
    index = 0
    while index < len(poles):
        pole = poles[index]
        if pole.imag != 0:
            columns += [1 / (s - pole) + 1 / (s - pole.conjugate()), 1j / (s - pole) - 1j / (s - pole.conjugate())]
            paired += [True, True]
            index += 2
        else:
            columns.append(1 / (s - pole.real))
            paired.append(False)
            index += 1
    return np.column_stack(columns), paired


def _solve(matrix, target):
    stacked = np.vstack([matrix.real, matrix.imag])
    return np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)[0]


def _relocate(s, response, poles, weight):
    basis, paired = _basis(s, poles)
    count = len(poles)
    sigma = _solve(np.hstack([basis, -response[:, None] * basis]) * weight[:, None], response * weight)[count:]
    state = np.zeros((count, count))
    column = np.zeros(count)
    index = 0
    while index < count:
        pole = poles[index]
        if paired[index]:
            state[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            column[index:index + 2] = [2, 0]
            index += 2
        else:
            state[index, index] = pole.real
            column[index] = 1
            index += 1
    return _tidy(np.linalg.eigvals(state - np.outer(column, sigma)))


def _residues(s, response, poles, weight):
    basis, paired = _basis(s, poles)
    solution = _solve(basis * weight[:, None], response * weight)
    residues = []
    index = 0
    while index < len(poles):
        if paired[index]:
            residue = solution[index] + 1j * solution[index + 1]
            residues += [residue, residue.conjugate()]
            index += 2
        else:
            residues.append(complex(solution[index], 0.0))
            index += 1
    return np.array(residues)


def fit_rational(frequency, response, poles, name="stage", iterations=30):
    """Strictly proper fit with the given number of poles, weighted for relative error."""
    frequency, response = _checked(frequency, response)
    if isinstance(poles, bool) or not isinstance(poles, (int, np.integer)) or poles < 1:
        raise ValueError(f"the number of poles must be a positive whole number: {poles!r}")
    if np.any(np.abs(response) == 0):
        raise ValueError("response has a zero magnitude")
    s = 1j * frequency / SCALE_HZ
    weight = 1 / np.abs(response)
    scaled = _starting_poles(frequency[0] / SCALE_HZ, frequency[-1] / SCALE_HZ, poles)
    for _ in range(iterations):
        scaled = _relocate(s, response, scaled, weight)
    residues = _residues(s, response, scaled, weight)
    return Stage(name, scaled * 2 * np.pi * SCALE_HZ, residues * 2 * np.pi * SCALE_HZ)


def fit_error(stage, frequency, response):
    """Largest relative error of a fitted stage over the sweep, magnitude and phase together."""
    return float(np.max(np.abs(stage.response(frequency) / response - 1)))


def fit_stage(frequency, response, name, orders=ORDERS, tolerance=TOLERANCE):
    """The fit of fewest poles within half the tolerance, for margin, else the best within the tolerance. A response
    that no order fits within the tolerance raises ValueError."""
    frequency, response = _checked(frequency, response)
    best = None
    for poles in orders:
        try:
            stage = fit_rational(frequency, response, poles, name)
        except (ValueError, np.linalg.LinAlgError):
            continue
        error = fit_error(stage, frequency, response)
        if best is None or error < best[1]:
            best = stage, error
        if error <= tolerance / 2:
            return stage, error
    if best is not None and best[1] <= tolerance:
        return best
    found = "no fit" if best is None else f"{100 * best[1]:.2f} % at best"
    raise ValueError(f"the {name} stage's fit misses its {100 * tolerance:g} % tolerance ({found}, "
                     f"{orders[0]} to {orders[-1]} poles)")
