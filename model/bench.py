import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import eye, offset_yield
from model.comparator import decision_noise_v
from model.dac import CODES, WEIGHING, WEIGHTS, OffsetDac
from model.lane import EYE_NOISE_STOP_HZ, Lane
from model.stages import fit_stage

DECKS = Path("benches/model")
STAGES = ("input", "gain", "output")
LANE_DECK = Path("benches/ac.sp")
STEP_DECK = Path("benches/step.sp")
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                     r"Unable to open input file|measure .* failed|failed!", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# seeds are tried in order until the DAC has this many draws with an operating point
DAC_DRAWS = 20
DAC_SEEDS = 30
COMPARATOR_DRAWS = 8
COMPARATOR_SPAN_MV = 11.5
PULSE_UI = 40e-12
PULSE_AMPLITUDE = 200e-6
YIELD_DRAWS = 1000
LANE_FIGURES = (
    "bw_ghz", "lane_bw_ghz", "bw_error_pct", "input_fit_error_pct", "gain_fit_error_pct", "output_fit_error_pct",
    "zt_dbohm", "noise_ua", "output_noise_mv", "eye_noise_mv", "eye_ui_1e12", "eye_height_mv_1e12",
    "eye_ui_noiseless", "lsb_mv", "half_step_lsb", "unit_error_lsb", "largest_gap_lsb",
)
TRIM_FIGURES = (
    "dac_draws", "dac_draws_failed", "untrimmed_mean_mv", "untrimmed_sigma_mv", "unit_sigma_lsb",
    "comparator_sigma_mv", "comparator_noise_mv", "decision_noise_mv", "strobe_error_mv", "offset_yield_pct",
    "residual_p999_mv", "untrimmed_p999_mv", "settling_cost_mv", "comparator_noise_cost_mv",
    "comparator_offset_cost_mv", "dac_spread_cost_mv",
)


class SimulationFailed(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DVDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationFailed(f"{missing[0]} is not set; run the bench through signoff")
    return {name: os.environ[name] for name in names}


def parts(root, part):
    """Every deck that a part of the bench runs, in the order it runs them; a missing one stops the bench before it
    starts. The lane part fits the stages and weighs the DAC, the trim part draws the search's yield."""
    if part == "lane":
        decks = [root / LANE_DECK]
        for stage in STAGES:
            decks += [root / f"benches/{stage}_stage.sp", root / DECKS / f"{stage}_stage.sp"]
        decks += [root / DECKS / "noise.sp", root / DECKS / "dac.sp"]
    elif part == "trim":
        decks = [root / DECKS / f"{name}.sp" for name in ("noise", "dac", "comparator", "comparator_noise")]
        decks.append(root / STEP_DECK)
    else:
        raise SimulationFailed(f"no part {part!r} of the model bench; lane or trim")
    missing = [str(deck.relative_to(root)) for deck in decks if not deck.is_file()]
    if missing:
        raise SimulationFailed(f"the model's deck {missing[0]} is missing")
    return decks


def write_core(folder, root):
    # the netlist already holds every leaf cell, extracted where drawn, so the core's own includes are dropped
    lines = (root / "cells/tia_core.spice").read_text().splitlines()
    path = folder / "tia_core.spice"
    path.write_text("\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n")
    return path


def netlist_cells(settings):
    text = Path(settings["SIGNOFF_NETLIST"]).read_text()
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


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


def circuit_lines(lines, root, core, cells):
    """A deck's lines with the netlist's own cells left out and the core in the bench's folder."""
    kept = []
    for line in lines:
        found = re.match(r"\s*\.include\s+\$ROOT/cells/(\w+)\.spice\s*$", line, re.I)
        if found and found.group(1).lower() == "tia_core":
            line = f".include {core}"
        elif found and found.group(1).lower() in cells:
            continue
        kept.append(line)
    return kept


def write_deck(source, folder, root, settings, core, cells, header=None, label=None, control=None, values=None):
    """Write a deck for the bench's folder. With control, the circuit of source up to its .control is run with the
    title and control section of the deck control. values holds the deck's own placeholders and what replaces them."""
    lines = source.read_text().splitlines()
    title, body = lines[0], lines[1:]
    if control is not None:
        marks = [index for index, line in enumerate(body) if line.strip().lower().startswith(".control")]
        if not marks:
            raise SimulationFailed(f"{source.name} has no .control section to end its circuit")
        own = control.read_text().splitlines()
        title, body = own[0], body[:marks[0]] + own[1:]
    text = [title, f".include {header or settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}"]
    values = dict(values or {}, **{"$ROOT": str(root), "$PDK_ROOT": os.environ["PDK_ROOT"],
                                   "$SIGNOFF_DVDD": settings["SIGNOFF_DVDD"]})
    for line in circuit_lines(body, root, core, cells):
        for name, value in values.items():
            line = line.replace(name, value)
        text.append(line)
    path = folder / f"{label or source.stem}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def run_deck(deck, folder):
    log = folder / f"{deck.stem}.log"
    notes = folder / f"{deck.stem}.err"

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
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationFailed(f"{path} is not a table of numbers: {error}") from None
    if table.shape[1] != width * vectors or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise SimulationFailed(f"{path} does not hold {vectors} vectors of finite numbers")
    frequency = table[:, 0]
    if complex_values:
        return frequency, [table[:, width * k + 1] + 1j * table[:, width * k + 2] for k in range(vectors)]
    return frequency, [table[:, width * k + 1] for k in range(vectors)]


def read_printed(text, name):
    # print writes "name = value"; meas may follow the value with its trig, targ or at
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})(?:\s+\w+=.*)?\s*$", text)
    if not found:
        raise SimulationFailed(f"no value of {name} in the log")
    value = float(found[-1])
    if not np.isfinite(value):
        raise SimulationFailed(f"{name} is not a finite number")
    return value


def read_offsets(text, codes=CODES, half=True):
    offsets = {code: read_printed(text, f"offset_{code}") for code in codes}
    if half:
        offsets["half"] = read_printed(text, "offset_half")
    return offsets


def read_step(text):
    """The lane's error at each strobe of a search that steps down at every trial and one that steps up, in mV,
    signed as the output at the strobe less the settled output."""
    down = [read_printed(text, f"down_error_mv_{trial}") for trial in range(1, offset_yield.TRIALS + 1)]
    up = [read_printed(text, f"up_error_mv_{trial}") for trial in range(1, offset_yield.TRIALS + 1)]
    return {"down_error_mv": down, "up_error_mv": up, "strobe_error_mv": read_printed(text, "strobe_error_mv")}


def draw_fault(offsets, nominal):
    """Why a mismatch draw cannot be used, or None. A bit whose step is off its weight by half or more is taken for
    a level shifter or latch that the operating point left in the wrong state, as a step nearly missing or
    doubled, which mismatch alone does not make."""
    steps = OffsetDac.from_offsets(offsets).unit_steps / nominal.lsb
    for bit, (step, weight) in enumerate(zip(steps, WEIGHTS)):
        if abs(step - weight) >= weight / 2:
            return (f"bit {bit} steps {step:.2f} LSB against its weight of {weight:g}, a state that mismatch does "
                    f"not make")
    return None


def simulate(root, settings, folder, part):
    """Run the part's decks at the corner and return what they measure."""
    parts(root, part)
    core = write_core(folder, root)
    cells = netlist_cells(settings)

    def run(source, header=None, label=None, control=None, values=None):
        deck = write_deck(source, folder, root, settings, core, cells, header, label, control, values)
        return run_deck(deck, folder)

    measured = {}
    if part == "lane":
        measured["lane_bw_hz"] = 1e9 * read_printed(run(root / LANE_DECK, label="lane_ac"), "bw_ghz")

        # each stage on its own bench, its next stage as load
        for stage in STAGES:
            name = f"{stage}_stage"
            run(root / f"benches/{name}.sp", label=f"{name}_fit", control=root / DECKS / f"{name}.sp")
            measured[stage] = read_table(folder / f"{name}.txt", 1, True)

    run(root / DECKS / "noise.sp")
    frequency, (output_noise, _) = read_table(folder / "noise.txt", 2, False)
    measured["noise"] = frequency, output_noise

    # the dac deck sweeps the weighing codes, then the two ends
    text = run(root / DECKS / "dac.sp", values={"$SWEEP_END": str(len(CODES) - 1)})
    measured["dac"] = read_offsets(text)
    if part == "lane":
        return measured

    # the comparator sees the lane's own output common mode at code 32
    common_mode = {"$VCM": f"{read_printed(text, 'common_mode_32'):.4f}"}

    nominal = OffsetDac.from_offsets(measured["dac"])
    measured["dac_draws"], measured["dac_failed"] = [], []
    for seed in range(1, DAC_SEEDS + 1):
        if len(measured["dac_draws"]) == DAC_DRAWS:
            break
        try:
            text = run(root / DECKS / "dac.sp", mismatch_header(settings, folder, seed), f"dac_draw{seed}",
                       values={"$SWEEP_END": str(len(WEIGHING) - 1)})
            offsets = read_offsets(text, WEIGHING, half=False)
        except SimulationFailed as error:
            measured["dac_failed"].append((seed, str(error)))
            continue
        fault = draw_fault(offsets, nominal)
        if fault:
            measured["dac_failed"].append((seed, fault))
        else:
            measured["dac_draws"].append(offsets)

    measured["trips_mv"] = []
    for seed in range(1, COMPARATOR_DRAWS + 1):
        text = run(root / DECKS / "comparator.sp", mismatch_header(settings, folder, seed), f"comparator_draw{seed}",
                   values=common_mode)
        trip = read_printed(text, "comparator_offset_mv")
        if not -COMPARATOR_SPAN_MV < trip < COMPARATOR_SPAN_MV:
            raise SimulationFailed(f"comparator draw {seed} trips at {trip:.2f} mV, outside what the deck's search "
                                   f"can reach")
        measured["trips_mv"].append(trip)

    text = run(root / DECKS / "comparator_noise.sp", values=common_mode)
    frequency, (response,) = read_table(folder / "comparator_response.txt", 1, True)
    noise_frequency, (noise,) = read_table(folder / "comparator_noise.txt", 1, False)
    if noise_frequency.shape != frequency.shape or not np.allclose(noise_frequency, frequency):
        raise SimulationFailed("the comparator's noise and response are not on one frequency grid")
    measured["comparator"] = frequency, noise, response, 1e-9 * read_printed(text, "integration_ns")

    measured["step"] = read_step(run(root / STEP_DECK, label="step"))
    return measured


def yield_parameters(draws, trips, decision_noise_mv, step, half_step_mv):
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
        "half_step_mv": float(half_step_mv),
        "comparator_sigma_mv": float(np.std(trips, ddof=1)),
        "decision_noise_mv": float(decision_noise_mv),
        "down_error_mv": list(step["down_error_mv"]),
        "up_error_mv": list(step["up_error_mv"]),
    }


def build_lane(measured):
    """Lane figures and curves: the cascade of the stage fits against the lane, the eye and the DAC's weights. A fit
    outside its tolerance raises ValueError."""
    figures, fits = {}, []
    for stage in STAGES:
        frequency, (response,) = measured[stage]
        fit, error = fit_stage(frequency, response, stage)
        fits.append(fit)
        figures[f"{stage}_fit_error_pct"] = 100 * error
    noise_frequency, output_noise = measured["noise"]
    lane = Lane(*fits, noise_frequency, output_noise)

    figures["bw_ghz"] = lane.bandwidth_hz() / 1e9
    figures["lane_bw_ghz"] = measured["lane_bw_hz"] / 1e9
    figures["bw_error_pct"] = 100 * abs(figures["bw_ghz"] / figures["lane_bw_ghz"] - 1)
    figures["zt_dbohm"] = lane.zt_dbohm()
    figures["noise_ua"] = lane.input_noise_rms_a() * 1e6
    figures["output_noise_mv"] = lane.output_noise_rms_v() * 1e3
    eye_noise = lane.output_noise_rms_v(stop=EYE_NOISE_STOP_HZ)
    figures["eye_noise_mv"] = eye_noise * 1e3

    time, pulse = lane.pulse_response(PULSE_UI, PULSE_AMPLITUDE)
    # the first cursor past the record lies within one UI of its end, whatever the phase
    beyond = lane.pulse_tail(time[-1] + time[1] - time[0], PULSE_UI, PULSE_AMPLITUDE)
    shape = eye.eye_figures(time, pulse, eye_noise, PULSE_UI, beyond=beyond)
    figures.update({name: shape[name] for name in ("eye_ui_1e12", "eye_height_mv_1e12", "eye_ui_noiseless")})

    dac = OffsetDac.from_offsets(measured["dac"])
    figures["lsb_mv"] = dac.lsb * 1e3
    figures["half_step_lsb"] = dac.half_step / dac.lsb
    figures["unit_error_lsb"] = dac.largest_unit_error_lsb()
    figures["largest_gap_lsb"] = dac.largest_gap_lsb()

    curves = {"time": time, "pulse": pulse, "noise_rms_v": eye_noise, "beyond": np.array(beyond)}
    notes = [f"{fit.name} stage: {len(fit.poles)} poles, gain {fit.gain:.4g}, "
             f"fit error {figures[f'{fit.name}_fit_error_pct']:.3g} %" for fit in fits]
    return figures, curves, notes


def build_trim(measured):
    """Trim figures and curves: the offset yield of the search over the DAC's and the comparator's draws, with the
    lane's settling at each strobe."""
    figures = {}
    noise_frequency, output_noise = measured["noise"]
    dac = OffsetDac.from_offsets(measured["dac"])
    draws = [OffsetDac.from_offsets(offsets) for offsets in measured["dac_draws"]]
    if len(draws) < DAC_DRAWS:
        failed = "; ".join(f"seed {seed}: {reason}" for seed, reason in measured["dac_failed"])
        raise ValueError(f"only {len(draws)} of the DAC's draws can be used, {DAC_DRAWS} are needed ({failed})")
    figures["dac_draws"] = len(draws)
    figures["dac_draws_failed"] = len(measured["dac_failed"])

    frequency, noise, response, integration = measured["comparator"]
    own, decision = decision_noise_v(frequency, noise, response, integration, noise_frequency, output_noise)
    figures["comparator_noise_mv"] = own * 1e3
    figures["decision_noise_mv"] = decision * 1e3
    step = measured["step"]
    figures["strobe_error_mv"] = max(abs(value) for value in step["down_error_mv"] + step["up_error_mv"])

    # the search's model takes the half unit as the amount by which it lowers the output
    params = yield_parameters(draws, measured["trips_mv"], decision * 1e3, step, -dac.half_step * 1e3)
    figures["untrimmed_mean_mv"] = params["offset_mean_mv"]
    figures["untrimmed_sigma_mv"] = params["offset_sigma_mv"]
    figures["unit_sigma_lsb"] = max(params["unit_sigma_mv"]) / (dac.lsb * 1e3)
    figures["comparator_sigma_mv"] = params["comparator_sigma_mv"]

    results = offset_yield.yield_figures(params, draws=YIELD_DRAWS, seed=1)
    for name in ("offset_yield_pct", "residual_p999_mv", "untrimmed_p999_mv"):
        figures[name] = results[name]
    for name in offset_yield.CONTRIBUTORS:
        figures[f"{name}_cost_mv"] = results[f"{name}_cost_mv"]

    curves = {"untrimmed_mv": results["untrimmed_mv"], "residual_mv": results["residual_mv"]}
    notes = [f"step bench: largest error at a strobe {step['strobe_error_mv']:.3g} mV as it prints it"]
    notes += [f"DAC draw with seed {seed} left out: {reason}" for seed, reason in measured["dac_failed"]]
    notes.append(f"comparator noise {own * 1e3:.3g} mV rms, {decision * 1e3:.3g} mV with the lane's own noise at its "
                 f"input: an estimate from .noise over an integration of {integration * 1e12:.0f} ps, since ngspice's "
                 f"devices are silent in a transient")
    return figures, curves, notes


PARTS = {"lane": (build_lane, LANE_FIGURES), "trim": (build_trim, TRIM_FIGURES)}


def checked(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"the model gives no figure {missing[0]}")
    for name in names:
        if not np.isfinite(figures[name]):
            raise ValueError(f"{name} is not a finite number")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 1 or argv[0] not in PARTS:
            raise SimulationFailed("give the part of the model bench to run: lane or trim")
        part = argv[0]
        build, names = PARTS[part]
        settings = environment()
        folder = Path(settings["SIGNOFF_DIR"])
        measured = simulate(Path.cwd(), settings, folder, part)
        figures, curves, notes = build(measured)
        checked(figures, names)
    except (SimulationFailed, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    np.savez(folder / "model_curves.npz", **curves)
    for note in notes:
        print(note, file=sys.stderr)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"model bench CPU: {used.ru_utime + used.ru_stime:.0f} s in ngspice, "
          f"{own.ru_utime + own.ru_stime:.0f} s in the model", file=sys.stderr)
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
