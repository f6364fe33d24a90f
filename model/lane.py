"""Behavioural model of the lane: input stage, gain stage and output stage in cascade, the offset DAC and the noise.

The bench hands the figures on as follows. eye_figures(time, pulse, noise_rms_v, ui=40e-12) of model.eye takes
the pulse response from Lane.pulse_response and the output noise from Lane.output_noise_rms_v.
yield_figures(params, draws=1000, seed=1) of model.offset_yield takes a dict with the keys offset_mean_mv,
offset_sigma_mv, unit_steps_mv (6 values, bit 0 first), unit_sigma_mv (6 values), half_step_mv and
comparator_sigma_mv. Both return a dict of figures.
"""
import numpy as np

from model.stages import bandwidth_hz, cascade

MID_HZ = 1e8


class Lane:

    def __init__(self, input_stage, gain_stage, output_stage, dac=None, noise_frequency=None, output_noise=None):
        self.stages = [input_stage, gain_stage, output_stage]
        self.dac = dac
        self.noise_frequency = None if noise_frequency is None else np.asarray(noise_frequency, dtype=float)
        self.output_noise = None if output_noise is None else np.asarray(output_noise, dtype=float)

    def transimpedance(self, frequency):
        """Zt(f) in Ohm, from the photocurrent to outp - outn."""
        return cascade(self.stages).response(frequency)

    def zt_dbohm(self):
        return float(20 * np.log10(np.abs(self.transimpedance(np.array([MID_HZ]))[0])))

    def bandwidth_hz(self, start=1e7, stop=1e11, points=4001):
        frequency = np.logspace(np.log10(start), np.log10(stop), points)
        return bandwidth_hz(frequency, self.transimpedance(frequency), MID_HZ)

    def output_noise_rms_v(self, start=1e6, stop=15e9):
        """Differential output noise, integrated over the band from the core's own spectrum."""
        if self.output_noise is None:
            raise ValueError("the lane has no noise spectrum")
        band = (self.noise_frequency >= start) & (self.noise_frequency <= stop)
        if np.count_nonzero(band) < 3:
            raise ValueError("the noise spectrum has too few points in the band")
        return float(np.sqrt(np.trapezoid(self.output_noise[band] ** 2, self.noise_frequency[band])))

    def input_noise_density(self):
        """Input-referred noise current density in A/sqrt(Hz), the output noise over the model's |Zt|."""
        return self.output_noise / np.abs(self.transimpedance(self.noise_frequency))

    def input_noise_rms_a(self, start=1e6, stop=15e9):
        return self.output_noise_rms_v(start, stop) / np.abs(self.transimpedance(np.array([MID_HZ]))[0])

    def pulse_response(self, ui=40e-12, amplitude=200e-6, step=1e-12, length=16e-9):
        """Differential output for one rectangular photocurrent pulse of one UI above the dark level.

        The pulse is filtered by Zt(f) on an FFT grid, so the result is periodic in length. The window is kept
        long against the slowest pole so that the wrapped tail is negligible.
        """
        count = int(round(length / step))
        time = np.arange(count) * step
        current = np.where(time < ui - step / 2, amplitude, 0.0)
        frequency = np.fft.rfftfreq(count, step)
        zt = np.empty(frequency.shape, dtype=complex)
        zt[1:] = self.transimpedance(frequency[1:])
        zt[0] = cascade(self.stages).gain
        return time, np.fft.irfft(np.fft.rfft(current) * zt, count)
