import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wave(path, columns):
    """Read an ngspice wrdata file: a time column before every vector. Returns time and the vectors."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[1] != 2 * columns or table.shape[0] < 10:
        raise MeasureError(f"{path}: expected {columns} vectors and at least 10 points, found shape {table.shape}")
    time = table[:, 0]
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: not every value is a finite number")
    if np.any(np.diff(time) <= 0) or any(np.any(table[:, 2 * k] != time) for k in range(columns)):
        raise MeasureError(f"{path}: time does not rise steadily")
    return time, [table[:, 2 * k + 1] for k in range(columns)]


def prbs7(count, seed=0x7F):
    """PRBS-7 (x^7 + x^6 + 1), the first bits from a register of all ones."""
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state >> 6 & 1)
        state = (state << 1 | new) & 0x7F
    return bits


def sample(time, value, moments):
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise MeasureError(f"the waveform covers {time[0]:.4g} to {time[-1]:.4g} s, not {moments[0]:.4g} to {moments[-1]:.4g} s")
    return np.interp(moments, time, value)


def settled_levels(bits, centres):
    """Zero and one levels at the last bit of every run of four or more equal bits."""
    levels = {0: [], 1: []}
    run = 0
    for index, bit in enumerate(bits):
        run = run + 1 if index and bits[index - 1] == bit else 1
        last = index + 1 == len(bits) or bits[index + 1] != bit
        if run >= 4 and last:
            levels[bit].append(centres[index])
    if not levels[0] or not levels[1]:
        raise MeasureError("the pattern has no run of four equal bits of each kind, so no settled level")
    return float(np.median(levels[0])), float(np.median(levels[1]))


def eye(time, value, bits, start, period, delays, phases=200):
    """Slice halfway between the settled levels; return errors at the eye's centre, its width in UI, and the delay."""
    bits = np.asarray(bits)
    best = None
    for delay in delays:
        centres = sample(time, value, start + delay + (np.arange(len(bits)) + 0.5) * period)
        score = abs(np.corrcoef(centres, bits)[0, 1]) if np.std(centres) > 0 else 0.0
        if best is None or score > best[0]:
            best = (score, delay)
    delay = best[1]
    centres = sample(time, value, start + delay + (np.arange(len(bits)) + 0.5) * period)
    zero, one = settled_levels(list(bits), centres)
    if not one > zero:
        raise MeasureError(f"the one level {one:.4g} is not above the zero level {zero:.4g}: sign or pattern is wrong")
    threshold = (zero + one) / 2
    offsets = (np.arange(2 * phases + 1) - phases) / phases
    errors = []
    for offset in offsets:
        moments = start + delay + (np.arange(len(bits)) + 0.5 + offset) * period
        errors.append(int(np.sum((sample(time, value, moments) > threshold) != (bits == 1))))
    errors = np.asarray(errors)
    if not (errors == 0).any():
        return int(errors.min()), 0.0, delay, threshold
    longest, run, end = 0, 0, 0
    for index, good in enumerate(errors == 0):
        run = run + 1 if good else 0
        if run > longest:
            longest, end = run, index
    centre = end - (longest - 1) // 2
    return int(errors[centre]), min(longest, phases) / phases, delay + offsets[centre] * period, threshold


def wake(time, output, ready, enable_at, until, band, logic_high):
    """Time from enable until ready has risen and the dark output stays within the band after it."""
    high = np.nonzero((ready > logic_high / 2) & (time >= enable_at))[0]
    if not len(high):
        raise MeasureError("ready never rose")
    ready_at = time[high[0]]
    window = (time >= ready_at) & (time <= until)
    if time[-1] < until or not window.any():
        raise MeasureError(f"the dark window ends at {until:.4g} s, after the run or before ready")
    outside = np.nonzero(window & (np.abs(output) > band))[0]
    if len(outside) and time[outside[-1]] >= until - (until - ready_at) * 0.05:
        raise MeasureError(f"the dark output is still {output[outside[-1]] * 1e3:.3g} mV at the end of the dark window")
    settled_at = time[outside[-1]] if len(outside) else ready_at
    return max(ready_at, settled_at) - enable_at


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit errors, horizontal eye opening and wake time of the system bench's output")
    parser.add_argument("wave", help="wrdata file: time and outp - outn, time and ready")
    parser.add_argument("--bits", type=int, required=True, help="PRBS-7 bits sent")
    parser.add_argument("--start", type=float, required=True, help="time of the first bit's leading edge at the source, s")
    parser.add_argument("--period", type=float, required=True, help="unit interval, s")
    parser.add_argument("--skip", type=int, default=0, help="bits to leave out at the start while the data path fills")
    parser.add_argument("--enable", type=float, required=True, help="time of en's rising edge, s")
    parser.add_argument("--dark-end", type=float, required=True, help="end of the dark window before the data, s")
    parser.add_argument("--band", type=float, default=0.012, help="dark output band after ready, V")
    parser.add_argument("--logic", type=float, default=1.2, help="logic high level of ready, V")
    args = parser.parse_args(argv)
    try:
        time, (output, ready) = read_wave(args.wave, 2)
        bits = prbs7(args.bits)
        delays = np.linspace(0, 4 * args.period, 161)
        start = args.start + args.skip * args.period
        errors, width, delay, threshold = eye(time, output, bits[args.skip:], start, args.period, delays)
        wake_s = wake(time, output, ready, args.enable, args.dark_end, args.band, args.logic)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors}")
    print(f"eye_ui = {width:.4f}")
    print(f"wake_ns = {wake_s * 1e9:.3f}")
    print(f"data_delay_ps = {delay * 1e12:.2f}")
    print(f"slice_mv = {threshold * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
