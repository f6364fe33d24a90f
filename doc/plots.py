"""Draw the datasheet's curves from the sign-off run's bench folders."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import eye  # noqa: E402

CORNERS = {"tt": ("tt, 2.5 V, 27 C", ""), "ss": ("ss, 2.375 V, 0 C", "_temp_0"), "ff": ("ff, 2.625 V, 85 C", "_temp_85")}


def response(runs, output):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner, (label, own_temperature) in CORNERS.items():
        folder = runs / "ac" / corner
        table = np.loadtxt(folder / "ac.txt" if (folder / "ac.txt").exists() else runs / "ac" / (corner + own_temperature) / "ac.txt")
        axis.semilogx(table[:, 0], table[:, 1], label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dB Ohm)")
    axis.set_xlim(1e7, 1e11)
    axis.set_ylim(30, 56)
    axis.axhline(48, color="grey", linestyle=":", linewidth=1)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def eye_diagram(runs, output, period=40e-12, start=130e-9, bits=254, skip=16):
    time, (value, _) = eye.read_wave(runs / "system" / "tt" / "system.txt", 2)
    pattern = eye.prbs7(bits)[skip:]
    first = start + skip * period
    _, _, delay, threshold = eye.eye(time, value, pattern, first, period, np.linspace(0, 4 * period, 161))
    figure, axis = plt.subplots(figsize=(6, 3.6))
    centre = first + delay
    for index in range(1, len(pattern) - 1):
        window = (time >= centre + (index - 0.5) * period) & (time <= centre + (index + 1.5) * period)
        axis.plot((time[window] - centre - index * period) / period, value[window] * 1e3, color="tab:blue", linewidth=0.4)
    axis.axhline(threshold * 1e3, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("time (UI)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_xlim(-0.5, 1.5)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/tia/spec")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    runs, out = Path(args.runs), Path(args.out)
    response(runs, out / "ac_response.png")
    eye_diagram(runs, out / "eye_tt.png")


if __name__ == "__main__":
    main()
