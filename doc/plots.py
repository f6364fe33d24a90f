import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import eye  # noqa: E402
from model import eye as model_eye_module  # noqa: E402
from model import offset_yield  # noqa: E402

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


def parameters(deck):
    values = {}
    for line in Path(deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=([-+\w.]+)", line):
                values[name] = value
    return values


def enable_edge(deck):
    """Rise time of en and its high level, from the deck's en source."""
    for line in Path(deck).read_text().splitlines():
        match = re.match(r"ven\s+\S+\s+\S+\s+pulse\(\s*0\s+\{dvdd\}\s+(\S+)", line, re.I)
        if match:
            return number(match[1]), float(parameters(deck)["dvdd"])
    raise SystemExit(f"{deck}: no en pulse source")


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise SystemExit(f"not a number: {text}")
    return float(match[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}[match[2]]


def wake(runs, corner, output):
    folder = runs / "system" / corner
    table = np.loadtxt(folder / "system.txt")
    time, value, ready = table[:, 0], table[:, 1], table[:, 3]
    rise, high = enable_edge(folder / "run.sp")
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 3.5), gridspec_kw={"height_ratios": [1, 2, 1]})
    axes[0].plot([0, rise * 1e9, rise * 1e9, time[-1] * 1e9], [0, 0, high, high], color="tab:green", linewidth=0.8)
    axes[0].set_ylabel("en (V)")
    axes[1].plot(time * 1e9, value * 1e3, color="tab:blue", linewidth=0.3)
    axes[1].set_ylabel("outp - outn (mV)")
    axes[2].plot(time * 1e9, ready, color="tab:red", linewidth=0.8)
    axes[2].set_ylabel("ready (V)")
    axes[2].set_xlabel("time (ns)")
    axes[2].set_xlim(0, time[-1] * 1e9)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(f"Wake from power-down to data, {run_corner(folder / 'run.sp')}", fontsize=10)
    figure.tight_layout(pad=0.4)
    figure.savefig(output, dpi=100)


def input_resistance(runs, corner, output):
    folders = sorted(folder for folder in (runs / "zin").glob(f"{corner}*") if (folder / "zin.txt").exists())
    if not folders:
        raise FileNotFoundError(f"no zin.txt under {runs / 'zin'} at {corner}, the zin bench of that run wrote none")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for folder in folders:
        table = np.loadtxt(folder / "zin.txt")
        settings = dict(re.findall(r"(dac_code|temp)_([-\d.]+)", folder.name))
        temperature = settings.get("temp", "27").removesuffix(".0")
        axis.plot(table[:, 0] / 1e9, table[:, 1], linewidth=0.8, label=f"code {settings.get('dac_code', '32')}, {temperature} C")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("Re{Zin} (Ohm)")
    axis.set_xlim(table[0, 0] / 1e9, table[-1, 0] / 1e9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Input resistance, {run_corner(folders[0] / 'run.sp', temperature=False)}", fontsize=10)
    figure.tight_layout(pad=0.4)
    figure.savefig(output, dpi=100)


def noise_density(runs, output, code=63, temperature=85):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        folder = runs / "noise" / f"{corner}_dac_code_{code}_temp_{temperature}"
        table = np.loadtxt(folder / "noise.txt")
        axis.loglog(table[:, 0], table[:, 1] * 1e12, linewidth=0.8, label=run_corner(folder / "run.sp", temperature=False))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/sqrt(Hz))")
    axis.set_xlim(1e6, 15e9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Input-referred noise density from .noise, code {code}, {temperature} C", fontsize=10)
    figure.tight_layout(pad=0.4)
    figure.savefig(output, dpi=100)


def model_curves(runs, corner):
    folders = sorted((runs / "model").glob(f"{corner}*"))
    if not folders or not (folders[0] / "model_curves.npz").exists():
        raise SystemExit(f"no model_curves.npz under {runs / 'model'} at {corner}")
    curves = np.load(folders[0] / "model_curves.npz")
    return folders[0], {name: curves[name] for name in curves.files}


def model_eye(runs, output, corner="tt"):
    _, curves = model_curves(runs, corner)
    title = f"PRBS-31 eye of the model, 200 uA pp at 25 Gb/s, {corner}"
    model_eye_module.plot_eye(output, curves["time"], curves["pulse"], float(curves["noise_rms_v"]), title=title)


def model_offsets(runs, output, corner="tt"):
    _, curves = model_curves(runs, corner)
    residual = curves["residual_mv"]
    figures = {"untrimmed_mv": curves["untrimmed_mv"], "residual_mv": residual, "draws": residual.size,
               "yield_pct": 100.0 * np.mean(np.abs(residual) <= 12.0)}
    offset_yield.plot_offsets(output, figures, title=f"Output offset of the model, {corner}")


def run_corner(deck, temperature=True):
    """Corner named on the title line of a sign-off deck."""
    title = Path(deck).read_text().splitlines()[0]
    if not title.startswith("* run at "):
        raise SystemExit(f"{deck}: no corner on the title line")
    parts = title.removeprefix("* run at ").split(", ")
    return ", ".join(part for part in parts if temperature or not part.endswith(" C"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's curves from the sign-off run's bench folders")
    parser.add_argument("--runs", default="build/signoff/tia/spec")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    runs, out = Path(args.runs), Path(args.out)
    response(runs, out / "ac_response.png")
    eye_diagram(runs, out / "eye_tt.png")
    wake(runs, "tt", out / "wake_tt.png")

    noise_density(runs, out / "noise_density.png")
    model_eye(runs, out / "model_eye_tt.png")
    model_offsets(runs, out / "model_offsets_tt.png")

    # a run from before the zin bench wrote its curve has none to draw, so the others are drawn first
    missing = []
    for corner in CORNERS:
        try:
            input_resistance(runs, corner, out / f"zin_{corner}.png")
        except FileNotFoundError as error:
            missing.append(str(error))
    if missing:
        raise SystemExit("\n".join(missing))


if __name__ == "__main__":
    main()
