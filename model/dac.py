import numpy as np

BITS = 6
# units of 20 uA for bits 0 to 5; the sink of 20 units is on while bit 5 is low, so code 32 is zero current
WEIGHTS = np.array([1.0, 2.0, 3.0, 6.0, 11.0, 20.0])
MIDSCALE = 32
# codes that weigh each bit around code 32, where the search runs, and the two ends
WEIGHING = (31, 32, 33, 34, 36, 40, 48)
ENDS = (0, 63)
CODES = WEIGHING + ENDS


class OffsetDac:
    """Sub-binary trim DAC seen at the output: the step of each bit, and the step that the half unit makes."""

    def __init__(self, unit_steps, half_step, full_scale, offset_at_32=None):
        self.unit_steps = np.asarray(unit_steps, dtype=float)
        if self.unit_steps.shape != (BITS,) or not np.all(np.isfinite(self.unit_steps)):
            raise ValueError(f"the DAC needs {BITS} finite bit steps, bit 0 first")
        self.half_step = None if half_step is None else float(half_step)
        self.full_scale = None if full_scale is None else float(full_scale)
        self.offset_at_32 = offset_at_32

    @classmethod
    def from_offsets(cls, offsets):
        """Build from output offsets at the WEIGHING codes and, if given, at code 32 with the half unit on
        ("half") and at the ENDS for the full scale.

        The bits are weighed around code 32, since the lane's gain is not the same across the DAC's full scale.
        Bit 5's step is the rise from 31 to 32 plus the steps of the lower bits."""
        needed = list(WEIGHING)
        missing = [code for code in needed if code not in offsets]
        if missing:
            raise ValueError(f"no output offset for code {missing[0]}")
        lower = [offsets[MIDSCALE + (1 << bit)] - offsets[MIDSCALE] for bit in range(BITS - 1)]
        steps = lower + [offsets[MIDSCALE] - offsets[31] + sum(lower)]
        full_scale = offsets[63] - offsets[0] if all(code in offsets for code in ENDS) else None
        half = offsets["half"] - offsets[MIDSCALE] if "half" in offsets else None
        return cls(steps, half, full_scale, offsets[MIDSCALE])

    @property
    def lsb(self):
        """Mean step of one unit around code 32."""
        return float(np.sum(self.unit_steps) / np.sum(WEIGHTS))

    def unit_errors_lsb(self):
        """Each bit's step less its designed weight, in LSB."""
        return self.unit_steps / self.lsb - WEIGHTS

    def largest_unit_error_lsb(self):
        return float(np.max(np.abs(self.unit_errors_lsb())))

    def output(self, code, half=False):
        """Output offset relative to code 0, from the bit steps alone."""
        bits = [(code >> bit) & 1 for bit in range(BITS)]
        return float(np.dot(bits, self.unit_steps) + (self.half_step if half else 0.0))

    def largest_gap_lsb(self):
        """Widest gap between neighbouring output levels of all 64 codes, in LSB; one for an ideal DAC."""
        levels = np.sort([self.output(code) for code in range(2 ** BITS)])
        return float(np.max(np.diff(levels)) / self.lsb)
