import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.dac import OffsetDac
from model.lane import MID_HZ, Lane
from model.stages import bandwidth_hz, fit_stage

DECKS = Path("benches/model")
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                     r"Unable to open input file|measure .* failed|failed!", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DRAWS = 8
CODES = (0, 31, 32, 33, 34, 36, 40, 48, 63)
COMPARATOR_SPAN_MV = 11.5


class SimulationFailed(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DVDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationFailed(f"{missing[0]} is not set; run the bench through signoff")
    return {name: os.environ[name] for name in names}


def write_core(folder, root):
    # The netlist already holds every leaf cell, extracted where drawn, so the core's own includes are dropped.
    lines = (root / "cells/tia_core.spice").read_text().splitlines()
    path = folder / "tia_core.spice"
    path.write_text("\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n")
    return path


def mismatch_header(settings, folder, seed):
    """The corner's header with the kit's mismatch sections and a seed of its own, for one draw."""
    text = Path(settings["SIGNOFF_HEADER"]).read_text()
    text, count = re.subn(r"(?m)^(\.lib \S+ (?:mos|res|cap|hbt)_[a-z]+)$", r"\1_mismatch", text)
    text, seeds = re.subn(r"(?m)^(\.option .*)\bseed=\d+", rf"\g<1>seed={seed}", text)
    if count != 5 or seeds != 1:
        raise SimulationFailed("the header does not hold the five model sections and one seed that a draw replaces")
    path = folder / f"header_draw{seed}.spice"
    path.write_text(text)
    return path


def write_deck(name, folder, root, settings, core, header=None, label=None):
    lines = (root / DECKS / f"{name}.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip() == ".include $ROOT/cells/tia_core.spice":
            line = f".include {core}"
        body.append(line.replace("$ROOT", str(root)).replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$SIGNOFF_DVDD", settings["SIGNOFF_DVDD"]))
    text = [lines[0], f".include {header or settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}"] + body
    path = folder / f"{label or name}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(name, folder, root, settings, core, header=None, label=None):
    deck = write_deck(name, folder, root, settings, core, header, label)
    log = folder / f"{label or name}.log"
    notes = folder / f"{label or name}.err"

    # ngspice writes its convergence notes to stderr unbuffered, which can split a printed value in a shared log
    with open(log, "w") as handle, open(notes, "w") as errors:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=errors)
    text = log.read_text()
    found = FAILURE.search(text) or FAILURE.search(notes.read_text())
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationFailed(f"ngspice failed on {deck.name}: {reason}; see {log}")
    return text


def read_table(path, vectors, complex_values):
    """Columns that wrdata wrote: the scale, then each vector (real and imaginary parts if complex)."""
    if not path.exists():
        raise SimulationFailed(f"{path} was not written")
    width = 3 if complex_values else 2
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != width * vectors or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise SimulationFailed(f"{path} does not hold {vectors} vectors of finite numbers")
    frequency = table[:, 0]
    if complex_values:
        return frequency, [table[:, width * k + 1] + 1j * table[:, width * k + 2] for k in range(vectors)]
    return frequency, [table[:, width * k + 1] for k in range(vectors)]


def read_printed(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
    if not found:
        raise SimulationFailed(f"no value of {name} in the log")
    return float(found[-1])


def build_lane(folder, root, settings):
    core = write_core(folder, root)

    # stages inside the core
    simulate("stages", folder, root, settings, core)
    frequency, (input_v, middle_v, output_v) = read_table(folder / "stages.txt", 3, True)
    input_stage, input_error = fit_stage(frequency, input_v, "input")
    gain_stage, gain_error = fit_stage(frequency, middle_v / input_v, "gain")
    output_stage, output_error = fit_stage(frequency, output_v / middle_v, "output")

    # noise
    simulate("noise", folder, root, settings, core)
    noise_frequency, (output_noise, _) = read_table(folder / "noise.txt", 2, False)

    # dac
    dac = OffsetDac.from_offsets(read_offsets(simulate("dac", folder, root, settings, core)))

    # dac and untrimmed offset under mismatch, fixed seeds
    draws = []
    for seed in range(1, DRAWS + 1):
        header = mismatch_header(settings, folder, seed)
        draws.append(OffsetDac.from_offsets(read_offsets(
            simulate("dac", folder, root, settings, core, header, f"dac_draw{seed}"))))

    # comparator trip point under mismatch, the same seeds
    trips = []
    for seed in range(1, DRAWS + 1):
        header = mismatch_header(settings, folder, seed)
        trip = read_printed(simulate("comparator", folder, root, settings, core, header, f"comparator_draw{seed}"),
                            "comparator_offset_mv")
        if not -COMPARATOR_SPAN_MV < trip < COMPARATOR_SPAN_MV:
            raise SimulationFailed(f"comparator draw {seed} trips at {trip:.2f} mV, outside the deck's staircase")
        trips.append(trip)

    lane = Lane(input_stage, gain_stage, output_stage, dac, noise_frequency, output_noise)
    core_bw = bandwidth_hz(frequency, output_v, MID_HZ)
    fits = {"input": input_error, "gain": gain_error, "output": output_error}
    return lane, core_bw, draws, trips, fits


def read_offsets(text):
    offsets = {code: read_printed(text, f"offset_{code}") for code in CODES}
    offsets["half"] = read_printed(text, "offset_half")
    return offsets


def optional(module):
    try:
        return importlib.import_module(module)
    except ModuleNotFoundError as error:
        if error.name != module:
            raise
        return None


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    root = Path.cwd()
    try:
        lane, core_bw, draws, trips, fits = build_lane(folder, root, settings)
    except (SimulationFailed, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    model_bw = lane.bandwidth_hz()
    figures = {
        "bw_ghz": model_bw / 1e9,
        "core_bw_ghz": core_bw / 1e9,
        "bw_error_pct": 100 * abs(model_bw - core_bw) / core_bw,
        "zt_dbohm": lane.zt_dbohm(),
        "noise_ua": lane.input_noise_rms_a() * 1e6,
        "output_noise_mv": lane.output_noise_rms_v() * 1e3,
        "lsb_mv": lane.dac.lsb * 1e3,
        "half_step_lsb": lane.dac.half_step / lane.dac.lsb,
        "unit_error_lsb": lane.dac.largest_unit_error_lsb(),
        "dnl_lsb": float(np.max(np.abs(lane.dac.dnl_lsb()))),
    }
    for name, error in fits.items():
        figures[f"{name}_fit_error_pct"] = 100 * error
    for stage in lane.stages:
        print(f"{stage.name} stage: gain {stage.gain.real:.4g}, poles (GHz) "
              f"{', '.join(f'{value / 1e9:.3g}' for value in stage.pole_frequencies_hz())}", file=sys.stderr)

    params = yield_parameters(draws, trips)
    figures["untrimmed_mean_mv"] = params["offset_mean_mv"]
    figures["untrimmed_sigma_mv"] = params["offset_sigma_mv"]
    figures["unit_sigma_lsb"] = max(params["unit_sigma_mv"]) / (lane.dac.lsb * 1e3)
    figures["comparator_sigma_mv"] = params["comparator_sigma_mv"]
    curves = {"noise_rms_v": lane.output_noise_rms_v()}

    eye = optional("model.eye")
    if eye is not None:
        time, pulse = lane.pulse_response(ui=40e-12, amplitude=200e-6, step=1e-12)
        figures.update(eye.eye_figures(time, pulse, lane.output_noise_rms_v(), ui=40e-12))
        curves.update(time=time, pulse=pulse)

    offset_yield = optional("model.offset_yield")
    if offset_yield is not None:
        results = offset_yield.yield_figures(params, draws=1000, seed=1)
        figures.update({name: value for name, value in results.items() if np.ndim(value) == 0})
        curves.update({name: value for name, value in results.items() if np.ndim(value) > 0})

    # for the datasheet's curves
    np.savez(folder / "model_curves.npz", **curves)

    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"error: {name} is not a finite number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


def yield_parameters(draws, trips):
    """Offset-yield inputs from the mismatch draws. The untrimmed offset is the output at code 32."""
    untrimmed = np.array([dac.offset_at_32 for dac in draws]) * 1e3
    steps = np.array([dac.unit_steps for dac in draws]) * 1e3
    joint = np.column_stack([untrimmed, steps])
    return {
        "offset_mean_mv": float(np.mean(untrimmed)),
        "offset_sigma_mv": float(np.std(untrimmed, ddof=1)),
        "unit_steps_mv": [float(value) for value in np.mean(steps, axis=0)],
        "unit_sigma_mv": [float(value) for value in np.std(steps, axis=0, ddof=1)],
        # the offset and the steps move together over the draws, mostly through the shared reference
        "correlation": np.corrcoef(joint, rowvar=False).tolist(),
        # the search's model takes the half unit as the amount by which it lowers the output
        "half_step_mv": -float(np.mean([dac.half_step for dac in draws]) * 1e3),
        "comparator_sigma_mv": float(np.std(trips, ddof=1)),
    }


if __name__ == "__main__":
    sys.exit(main())
