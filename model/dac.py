import numpy as np

BITS = 6


class OffsetDac:
    """Binary-weighted trim DAC seen at the output: one step per unit of each bit, and the half step."""

    def __init__(self, unit_steps, half_step, full_scale, offset_at_32=None):
        self.unit_steps = np.asarray(unit_steps, dtype=float)
        if self.unit_steps.shape != (BITS,):
            raise ValueError(f"the DAC needs {BITS} unit steps, bit 0 first")
        self.half_step = float(half_step)
        self.full_scale = float(full_scale)
        self.offset_at_32 = offset_at_32

    @classmethod
    def from_offsets(cls, offsets):
        """Build from output offsets at codes 0, 31, 32, 32 plus each lower bit, 63 and the half step at 32.

        The units are weighed around code 32, where the search runs, since the lane's gain is not the
        same across the DAC's full scale. Bit 5's step is the rise from 31 to 32 plus the lower bits."""
        needed = [0, 31, 32, 63, "half"] + [32 + (1 << bit) for bit in range(BITS - 1)]
        missing = [code for code in needed if code not in offsets]
        if missing:
            raise ValueError(f"no output offset for code {missing[0]}")
        lower = [offsets[32 + (1 << bit)] - offsets[32] for bit in range(BITS - 1)]
        steps = lower + [offsets[32] - offsets[31] + sum(lower)]
        return cls(steps, offsets["half"] - offsets[32], offsets[63] - offsets[0], offsets[32])

    @property
    def lsb(self):
        """Mean step of the units around code 32."""
        return float(np.sum(self.unit_steps)) / (2 ** BITS - 1)

    def weights(self):
        return 2.0 ** np.arange(BITS)

    def unit_errors_lsb(self):
        """Each bit's step less its ideal weight, in LSB."""
        return self.unit_steps / self.lsb - self.weights()

    def largest_unit_error_lsb(self):
        return float(np.max(np.abs(self.unit_errors_lsb())))

    def output(self, code, half=False):
        """Output offset relative to code 0, from the unit steps alone."""
        bits = [(code >> bit) & 1 for bit in range(BITS)]
        return float(np.dot(bits, self.unit_steps) + (self.half_step if half else 0.0))

    def dnl_lsb(self):
        levels = np.array([self.output(code) for code in range(2 ** BITS)])
        return np.diff(levels) / self.lsb - 1
