import numpy as np

from model.eye import tail_statistics
from model.stages import bandwidth_hz, cascade

MID_HZ = 1e8
# the noise row's band, and the eye's, which takes the whole of what the lane passes
NOISE_STOP_HZ = 15e9
EYE_NOISE_STOP_HZ = 100e9
TAIL_CURSORS = 4096
TAIL_PHASES = 8


class Lane:

    def __init__(self, input_stage, gain_stage, output_stage, noise_frequency=None, output_noise=None):
        self.stages = [input_stage, gain_stage, output_stage]
        self.whole = cascade(self.stages)
        self.noise_frequency = None if noise_frequency is None else np.asarray(noise_frequency, dtype=float)
        self.output_noise = None if output_noise is None else np.asarray(output_noise, dtype=float)

    def transimpedance(self, frequency):
        """Zt(f) in Ohm, from the photocurrent to outp - outn."""
        return self.whole.response(frequency)

    def zt_dbohm(self):
        return float(20 * np.log10(np.abs(self.transimpedance(np.array([MID_HZ]))[0])))

    def bandwidth_hz(self, start=1e7, stop=1e11, points=4001):
        frequency = np.logspace(np.log10(start), np.log10(stop), points)
        return bandwidth_hz(frequency, self.transimpedance(frequency), MID_HZ)

    def output_noise_rms_v(self, start=1e6, stop=NOISE_STOP_HZ):
        """Differential output noise integrated over the band, from the lane's own spectrum."""
        if self.output_noise is None:
            raise ValueError("the lane has no noise spectrum")
        if start < self.noise_frequency[0] * (1 - 1e-9) or stop > self.noise_frequency[-1] * (1 + 1e-9):
            raise ValueError(f"the noise spectrum does not reach from {start:g} to {stop:g} Hz")
        inside = (self.noise_frequency > start) & (self.noise_frequency < stop)
        if np.count_nonzero(inside) < 3:
            raise ValueError("the noise spectrum has too few points in the band")

        # the band's edges fall between the sweep's points
        frequency = np.concatenate([[start], self.noise_frequency[inside], [stop]])
        power = np.interp(np.log(frequency), np.log(self.noise_frequency), self.output_noise ** 2)
        return float(np.sqrt(np.trapezoid(power, frequency)))

    def input_noise_density(self):
        """Input-referred noise current density in A/sqrt(Hz), the output noise over the model's |Zt|."""
        return self.output_noise / np.abs(self.transimpedance(self.noise_frequency))

    def input_noise_rms_a(self, start=1e6, stop=NOISE_STOP_HZ):
        return self.output_noise_rms_v(start, stop) / np.abs(self.transimpedance(np.array([MID_HZ]))[0])

    def _after_pulse(self, time, ui, amplitude):
        # every pole's share of the output once a pulse from 0 to ui has ended, as two decays that never overflow
        time = np.asarray(time, dtype=float)
        poles = self.whole.poles
        decays = np.exp(np.outer(time, poles)) - np.exp(np.outer(time - ui, poles))
        return np.real(decays @ (amplitude * self.whole.residues / poles))

    def pulse_response(self, ui=40e-12, amplitude=200e-6, step=1e-12, length=4e-9):
        """Differential output for one rectangular photocurrent pulse of one UI above the dark level, exact in time
        from the cascade's poles and residues."""
        time = np.arange(int(round(length / step)) + 1) * step
        poles, residues = self.whole.poles, self.whole.residues
        during = time < ui
        pulse = np.empty(time.size)
        rise = np.exp(np.outer(time[during], poles)) - 1
        pulse[during] = amplitude * np.real(rise @ (residues / poles))
        pulse[~during] = self._after_pulse(time[~during], ui, amplitude)
        return time, pulse

    def pulse_tail(self, after, ui=40e-12, amplitude=200e-6, cursors=TAIL_CURSORS, phases=TAIL_PHASES):
        """Mean and variance of the sum of the pulse's cursors from time after onward, each 0 or its value with equal
        chance, at the phase within one UI that gives the largest variance.

        The cursors are summed one by one for a count of them, and the largest that the rest can reach, the
        geometric sums of each pole's decays, is added to the variance as if it were one more cursor."""
        poles = self.whole.poles
        weight = np.abs(amplitude * self.whole.residues / poles)
        ratio = np.exp(poles.real * ui)
        worst = (0.0, 0.0)
        for offset in np.arange(phases) * ui / phases:
            moments = after + offset + ui * np.arange(cursors)
            mean, variance = tail_statistics(self._after_pulse(moments, ui, amplitude))
            rest = moments[-1] + ui
            reach = float(np.sum(weight * (np.exp(poles.real * rest) + np.exp(poles.real * (rest - ui))) / (1 - ratio)))
            variance += reach ** 2 / 4
            if variance >= worst[1]:
                worst = (mean, variance)
        return worst
