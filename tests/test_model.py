import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bench
from model.dac import CODES, WEIGHING, WEIGHTS, OffsetDac
from model.lane import Lane
from model.stages import Stage, bandwidth_hz, cascade, fit_error, fit_rational, fit_stage

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "model"
FREQUENCY = np.logspace(7, 11, 801)


def poles_response(frequency, *poles_hz):
    value = np.ones(len(frequency), dtype=complex)
    for pole in poles_hz:
        value /= 1 + 1j * frequency / pole
    return value


def single_pole(name, gain, pole_hz):
    return Stage.from_poles(name, gain, [-2 * np.pi * pole_hz])


# bandwidth

def test_single_pole_bandwidth():
    assert bandwidth_hz(FREQUENCY, 300 * poles_response(FREQUENCY, 10e9)) == pytest.approx(10e9, rel=0.01)


def test_two_equal_poles_bandwidth():
    expected = 10e9 * np.sqrt(np.sqrt(2) - 1)
    assert bandwidth_hz(FREQUENCY, poles_response(FREQUENCY, 10e9, 10e9)) == pytest.approx(expected, rel=0.01)


def test_two_poles_bandwidth_closed_form():
    first, second = 10e9, 30e9
    a = first ** 2 + second ** 2
    expected = np.sqrt((-a + np.sqrt(a ** 2 + 4 * first ** 2 * second ** 2)) / 2)
    assert bandwidth_hz(FREQUENCY, poles_response(FREQUENCY, first, second)) == pytest.approx(expected, rel=0.01)


def test_bandwidth_in_db():
    level = 20 * np.log10(np.abs(poles_response(FREQUENCY, 10e9)))
    assert bandwidth_hz(FREQUENCY, level, in_db=True) == pytest.approx(10e9, rel=0.01)


def test_bandwidth_rejects_bad_input():
    response = poles_response(FREQUENCY, 10e9)
    with pytest.raises(ValueError):
        bandwidth_hz(FREQUENCY[:-1], response)
    garbled = response.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        bandwidth_hz(FREQUENCY, garbled)
    with pytest.raises(ValueError):
        bandwidth_hz(FREQUENCY[::-1], response)
    with pytest.raises(ValueError):
        bandwidth_hz(FREQUENCY, np.ones(len(FREQUENCY)))
    with pytest.raises(ValueError):
        bandwidth_hz([], [])


# stages and their fits

def test_stage_from_poles():
    stage = Stage.from_poles("known", -250.0, [-2 * np.pi * 12e9, -2 * np.pi * 40e9])
    assert stage.gain == pytest.approx(-250.0)
    assert stage.response([12e9])[0] == pytest.approx(-250.0 / ((1 + 1j) * (1 + 0.3j)))
    with pytest.raises(ValueError):
        Stage("unstable", [2 * np.pi * 1e9], [1.0])


def test_fit_recovers_two_poles():
    known = Stage.from_poles("known", -250.0, [-2 * np.pi * 12e9, -2 * np.pi * 40e9])
    fitted = fit_rational(FREQUENCY, known.response(FREQUENCY), poles=2)
    assert fitted.gain == pytest.approx(-250.0, rel=1e-6)
    assert fitted.pole_frequencies_hz() == pytest.approx([12e9, 40e9], rel=1e-6)


def test_fit_recovers_complex_poles_and_a_doublet():
    # a peaked pair, a slow doublet below the band's middle, and a real pole
    pair = 2 * np.pi * 20e9 * np.exp(1j * np.array([0.75, -0.75]) * np.pi)
    poles = np.concatenate([pair, [-2 * np.pi * 60e6, -2 * np.pi * 70e9]])
    residues = [1e13 * (3 + 2j), 1e13 * (3 - 2j), -2e9, 4e13]
    known = Stage("known", poles, residues)
    fitted, error = fit_stage(FREQUENCY, known.response(FREQUENCY), "known")
    assert error < 1e-6
    assert fitted.response(FREQUENCY) == pytest.approx(known.response(FREQUENCY), rel=1e-6)


def test_fit_error_reads_the_largest_relative_error():
    known = single_pole("known", 100.0, 20e9)
    response = known.response(FREQUENCY)
    response[400] *= 1.02
    assert fit_error(known, FREQUENCY, response) == pytest.approx(1 - 1 / 1.02, rel=1e-9)


def test_fit_that_misses_its_tolerance_raises():
    # a ripple of 3 % that repeats every half decade cannot be followed by three poles
    response = poles_response(FREQUENCY, 20e9) * (1 + 0.03 * np.sin(4 * np.pi * np.log10(FREQUENCY)))
    with pytest.raises(ValueError, match="tolerance"):
        fit_stage(FREQUENCY, response, "rippled", orders=range(2, 4))
    fitted, error = fit_stage(FREQUENCY, response, "rippled", orders=range(2, 4), tolerance=0.05)
    assert 0.01 < error <= 0.05


def test_cascade_is_the_product():
    first = Stage("first", [-2 * np.pi * 26e9 * (1 + 0.5j), -2 * np.pi * 26e9 * (1 - 0.5j)], [3e13 + 1e13j, 3e13 - 1e13j])
    second = single_pole("second", -1.5, 16e9)
    third = Stage.from_poles("third", 0.99, [-2 * np.pi * 12e9, -2 * np.pi * 90e9])
    product = first.response(FREQUENCY) * second.response(FREQUENCY) * third.response(FREQUENCY)
    assert cascade([first, second, third]).response(FREQUENCY) == pytest.approx(product, rel=1e-9)
    assert cascade([first, second, third]).gain == pytest.approx(first.gain * second.gain * third.gain, rel=1e-9)
    assert Lane(first, second, third).transimpedance(FREQUENCY) == pytest.approx(product, rel=1e-9)
    with pytest.raises(ValueError):
        cascade([second, single_pole("again", 2.0, 16e9)])


# lane

def flat(name):
    return single_pole(name, 1.0, 5e12 * (1 + len(name) / 100))


def test_pulse_through_one_pole():
    gain, pole, ui, amplitude = 500.0, 5e9, 40e-12, 200e-6
    lane = Lane(single_pole("pole", gain, pole), flat("unit"), flat("unity"))
    time, pulse = lane.pulse_response(ui=ui, amplitude=amplitude, step=1e-12, length=2e-9)
    tau = 1 / (2 * np.pi * pole)
    expected = np.where(time < ui, 1 - np.exp(-time / tau), (np.exp(ui / tau) - 1) * np.exp(-time / tau))
    assert pulse == pytest.approx(gain * amplitude * expected, abs=5e-3 * gain * amplitude)
    assert np.sum(pulse) * 1e-12 == pytest.approx(gain * amplitude * ui, rel=2e-3)


def test_pulse_tail_of_one_slow_pole():
    gain, pole, ui, amplitude = 500.0, 20e6, 40e-12, 200e-6
    lane = Lane(single_pole("slow", gain, pole), flat("unit"), flat("unity"))
    after = 4e-9
    mean, variance = lane.pulse_tail(after, ui, amplitude, phases=1)
    tau = 1 / (2 * np.pi * pole)
    first = gain * amplitude * (np.exp(ui / tau) - 1) * np.exp(-after / tau)
    ratio = np.exp(-ui / tau)
    assert mean == pytest.approx(first / (1 - ratio) / 2, rel=1e-3)
    assert variance == pytest.approx(first ** 2 / (1 - ratio ** 2) / 4, rel=1e-3)


def noise_lane(density, pole_hz=None, stop=100e9):
    frequency = np.logspace(6, np.log10(stop), 801)
    noise = np.full(frequency.size, density)
    if pole_hz is not None:
        noise = density / np.sqrt(1 + (frequency / pole_hz) ** 2)
    return Lane(single_pole("input", -250.0, 30e9), flat("gain"), flat("output"), frequency, noise)


def test_white_noise_through_one_pole():
    # sigma squared is S pi fp / 2 for a pole far inside the band
    density, pole = 20e-9, 1e9
    lane = noise_lane(density, pole)
    expected = density ** 2 * pole * (np.arctan(100e9 / pole) - np.arctan(1e6 / pole))
    assert lane.output_noise_rms_v(stop=100e9) ** 2 == pytest.approx(expected, rel=1e-3)
    assert lane.output_noise_rms_v(stop=100e9) ** 2 == pytest.approx(density ** 2 * np.pi * pole / 2, rel=0.01)


def test_noise_bands_of_the_row_and_the_eye():
    density = 10e-9
    lane = noise_lane(density)
    assert lane.output_noise_rms_v() == pytest.approx(density * np.sqrt(15e9 - 1e6), rel=1e-3)
    assert lane.output_noise_rms_v(stop=100e9) == pytest.approx(density * np.sqrt(100e9 - 1e6), rel=1e-3)
    assert lane.input_noise_rms_a() == pytest.approx(density * np.sqrt(15e9 - 1e6) / 250.0, rel=1e-3)


def test_noise_that_stops_short_of_the_band_raises():
    lane = noise_lane(10e-9, stop=15e9)
    with pytest.raises(ValueError):
        lane.output_noise_rms_v(stop=100e9)


# dac

def weighted_offsets(unit=8e-3, steps=None, half=-0.5, offset=-1e-3):
    """Output offsets at the bench's codes for bit steps in units, bit 0 first."""
    steps = WEIGHTS if steps is None else np.asarray(steps, dtype=float)

    def level(code):
        bits = np.array([(code >> bit) & 1 for bit in range(6)])
        return offset + unit * (np.dot(bits, steps) - steps[5])

    offsets = {code: level(code) for code in CODES}
    offsets["half"] = offsets[32] + unit * half
    return offsets


def test_dac_weighs_each_bit_against_its_design():
    dac = OffsetDac.from_offsets(weighted_offsets())
    assert dac.unit_steps == pytest.approx(8e-3 * WEIGHTS)
    assert dac.lsb == pytest.approx(8e-3)
    assert dac.largest_unit_error_lsb() == pytest.approx(0.0, abs=1e-9)
    assert dac.half_step / dac.lsb == pytest.approx(-0.5)
    assert dac.largest_gap_lsb() == pytest.approx(1.0)


def test_doubled_bit_two_is_caught():
    # bit 2 at bit 3's size carries six units in place of three
    steps = WEIGHTS.copy()
    steps[2] = 6.0
    dac = OffsetDac.from_offsets(weighted_offsets(steps=steps))
    lsb = 8e-3 * 46 / 43
    assert dac.lsb == pytest.approx(lsb)
    assert np.argmax(np.abs(dac.unit_errors_lsb())) == 2
    assert dac.largest_unit_error_lsb() == pytest.approx(6 * 8e-3 / lsb - 3)


def test_heavy_bit_five_reads_as_its_own():
    steps = WEIGHTS.copy()
    steps[5] = 20.5
    errors = OffsetDac.from_offsets(weighted_offsets(steps=steps)).unit_errors_lsb()
    assert np.argmax(np.abs(errors)) == 5
    assert errors[5] == pytest.approx(20.5 / (43.5 / 43) - 20)


def test_dead_bit_zero_opens_a_gap():
    steps = WEIGHTS.copy()
    steps[0] = 0.0
    assert OffsetDac.from_offsets(weighted_offsets(steps=steps)).largest_gap_lsb() == pytest.approx(2 * 43 / 42)


def test_dac_needs_every_code():
    offsets = weighted_offsets()
    del offsets[36]
    with pytest.raises(ValueError):
        OffsetDac.from_offsets(offsets)


# reading the decks' output

def test_mismatch_header(tmp_path):
    lines = [f".lib /kit/models/corner{part}.lib {section}" for part, section in
             [("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ"),
              ("DIO", "dio_tt")]]
    header = tmp_path / "header.spice"
    header.write_text("* tt\n" + "\n".join(lines) + "\n.option seed=1 method=gear\n.temp 27\n")
    text = bench.mismatch_header({"SIGNOFF_HEADER": str(header)}, tmp_path, 3).read_text()
    assert text.count("_mismatch") == 5 and "dio_tt_mismatch" not in text
    assert ".option seed=3 method=gear" in text
    header.write_text("* tt\n.option seed=1\n")
    with pytest.raises(bench.SimulationFailed):
        bench.mismatch_header({"SIGNOFF_HEADER": str(header)}, tmp_path, 2)


def test_read_printed_takes_print_and_meas_lines():
    text = "bw_ghz = 2.7431190000e+01\ndelay_ns            =  2.380000e+00 targ=  6.8e-08 trig=  6.6e-08\n"
    assert bench.read_printed(text, "bw_ghz") == pytest.approx(27.43119)
    assert bench.read_printed(text, "delay_ns") == pytest.approx(2.38)
    with pytest.raises(bench.SimulationFailed):
        bench.read_printed(text, "bw")
    with pytest.raises(bench.SimulationFailed):
        bench.read_printed("gain = nan\n", "gain")


def test_step_errors_are_read_by_direction():
    step = bench.read_step((CASES / "step.log").read_text())
    assert step["down_error_mv"] == pytest.approx([1.08, 7.94, 5.40, 3.69, 2.58, 1.85])
    assert step["up_error_mv"] == pytest.approx([0.99, -6.12, -4.31, -2.95, -1.77, -1.02])
    assert step["strobe_error_mv"] == pytest.approx(7.94)


@pytest.mark.parametrize("case", ["step_garbled.log", "step_missing.log"])
def test_garbled_or_short_step_log_fails(case):
    with pytest.raises(bench.SimulationFailed):
        bench.read_step((CASES / case).read_text())


def test_a_draw_with_a_bit_missing_or_doubled_is_left_out():
    nominal = OffsetDac.from_offsets(weighted_offsets())
    assert bench.draw_fault(weighted_offsets(steps=WEIGHTS * 1.1), nominal) is None
    missing = WEIGHTS.copy()
    missing[1] = 0.2
    assert "bit 1" in bench.draw_fault(weighted_offsets(steps=missing), nominal)
    doubled = WEIGHTS.copy()
    doubled[4] = 22.0
    assert "bit 4" in bench.draw_fault(weighted_offsets(steps=doubled), nominal)


def project(tmp_path, leave_out=None):
    for deck in [bench.LANE_DECK, bench.STEP_DECK] + [Path(f"benches/{stage}_stage.sp") for stage in bench.STAGES]:
        if deck != leave_out:
            (tmp_path / deck).parent.mkdir(parents=True, exist_ok=True)
            (tmp_path / deck).write_text("title\n.end\n")
    for deck in (ROOT / bench.DECKS).glob("*.sp"):
        if deck.relative_to(ROOT) != leave_out:
            (tmp_path / bench.DECKS).mkdir(parents=True, exist_ok=True)
            (tmp_path / bench.DECKS / deck.name).write_text(deck.read_text())
    return tmp_path


def test_every_deck_is_there(tmp_path):
    root = project(tmp_path)
    assert len(bench.parts(root, "lane")) == 9
    assert len(bench.parts(root, "trim")) == 5


def test_an_unknown_part_stops_the_bench(tmp_path, capsys):
    with pytest.raises(bench.SimulationFailed, match="no part 'eye'"):
        bench.parts(project(tmp_path), "eye")
    assert bench.main([]) == 1
    assert bench.main(["lane", "trim"]) == 1
    assert "lane or trim" in capsys.readouterr().err


@pytest.mark.parametrize("part, leave_out", [("trim", bench.STEP_DECK), ("lane", bench.LANE_DECK),
                                             ("lane", Path("benches/gain_stage.sp")),
                                             ("lane", bench.DECKS / "output_stage.sp"),
                                             ("trim", bench.DECKS / "comparator_noise.sp"),
                                             ("lane", bench.DECKS / "dac.sp"), ("trim", bench.DECKS / "dac.sp")])
def test_missing_deck_stops_the_bench(tmp_path, part, leave_out, monkeypatch, capsys):
    root = project(tmp_path, leave_out)
    with pytest.raises(bench.SimulationFailed, match=leave_out.name):
        bench.parts(root, part)
    monkeypatch.chdir(root)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DVDD"):
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main([part]) == 1
    assert leave_out.name in capsys.readouterr().err


def test_missing_module_stops_the_bench():
    run = subprocess.run([sys.executable, "-c", "import sys; sys.modules['model.offset_yield'] = None; "
                          "import runpy; runpy.run_module('model.bench', run_name='__main__')"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0 and "offset_yield" in run.stderr


def test_stage_deck_takes_its_circuit_from_the_stage_bench(tmp_path):
    source = tmp_path / "stage.sp"
    source.write_text("stage bench\n.include $ROOT/cells/tia_gain.spice\n.include $ROOT/cells/tia_core.spice\n"
                      ".include $ROOT/cells/offset_cal_logic.spice\nr1 a 0 1k\n.control\nac dec 1 1 10\n.endc\n.end\n")
    control = tmp_path / "control.sp"
    control.write_text("model deck\n.control\nwrdata out.txt v(a)\n.endc\n.end\n")
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DVDD": "1.2"}
    deck = bench.write_deck(source, tmp_path, Path("/project"), settings, tmp_path / "core.spice", {"tia_gain"},
                            label="stage_fit", control=control).read_text().splitlines()
    assert deck == ["model deck", ".include header.spice", ".include cells.spice", f".include {tmp_path / 'core.spice'}",
                    ".include /project/cells/offset_cal_logic.spice", "r1 a 0 1k", ".control",
                    "wrdata out.txt v(a)", ".endc", ".end"]
    source.write_text("no control\nr1 a 0 1k\n.end\n")
    with pytest.raises(bench.SimulationFailed):
        bench.write_deck(source, tmp_path, Path("/project"), settings, tmp_path / "core.spice", set(), control=control)


# figures from what the decks measure, each with a known answer

STAGE_POLES_HZ = {"input": 30e9, "gain": 33e9, "output": 36e9}
STAGE_GAINS = {"input": -250.0, "gain": -1.5, "output": 0.95}
LANE_BW_HZ = 20e9
NOISE_DENSITY = 4e-9
COMPARATOR_NOISE = 4e-8
INTEGRATION_S = 0.5e-9
TRIPS_MV = [2.0, -1.0, 3.5, -2.5, 0.5, -3.0, 1.5, -1.0]
DOWN_MV = [0.5, 3.0, 2.0, 1.5, 1.0, 0.5]
UP_MV = [0.4, -2.5, -2.0, -1.0, -0.8, -0.2]


def draw_offsets(index):
    # draws spread in offset and in every bit's size, and two that found no operating point
    rng = np.random.default_rng(index)
    unit = 8e-3 * (1 + 0.02 * rng.standard_normal())
    steps = WEIGHTS + 0.05 * rng.standard_normal(6)
    offsets = weighted_offsets(unit=unit, steps=steps, offset=5e-3 + 20e-3 * rng.standard_normal())
    return {code: offsets[code] for code in WEIGHING}


@pytest.fixture(scope="module")
def synthetic():
    frequency = np.logspace(7, 11, 161)
    measured = {"lane_bw_hz": LANE_BW_HZ}
    for stage, pole in STAGE_POLES_HZ.items():
        measured[stage] = frequency, [single_pole(stage, STAGE_GAINS[stage], pole).response(frequency)]
    noise_frequency = np.logspace(6, 11, 201)
    measured["noise"] = noise_frequency, np.full(noise_frequency.size, NOISE_DENSITY)
    steps = WEIGHTS.copy()
    steps[3] = 6.3
    measured["dac"] = weighted_offsets(steps=steps, half=-0.45)
    measured["dac_draws"] = [draw_offsets(index) for index in range(20)]
    measured["dac_failed"] = [(4, "no operating point"), (9, "no operating point")]
    measured["trips_mv"] = TRIPS_MV
    measured["comparator"] = (noise_frequency, np.full(noise_frequency.size, COMPARATOR_NOISE),
                              np.full(noise_frequency.size, 2.0 + 0j), INTEGRATION_S)
    measured["step"] = {"down_error_mv": DOWN_MV, "up_error_mv": UP_MV, "strobe_error_mv": 3.0}
    figures, curves, notes = bench.build_lane(measured)
    trim_figures, trim_curves, trim_notes = bench.build_trim(measured)
    figures.update(trim_figures)
    curves.update(trim_curves)
    notes += trim_notes
    return measured, figures, curves, notes


def product(frequency):
    value = np.ones(frequency.size, dtype=complex)
    for stage, pole in STAGE_POLES_HZ.items():
        value *= STAGE_GAINS[stage] / (1 + 1j * frequency / pole)
    return value


def expected_yield(measured, decision_noise_mv):
    from model import offset_yield
    draws = [OffsetDac.from_offsets(offsets) for offsets in measured["dac_draws"]]
    params = {
        "offset_mean_mv": np.mean([1e3 * dac.offset_at_32 for dac in draws]),
        "offset_sigma_mv": np.std([1e3 * dac.offset_at_32 for dac in draws], ddof=1),
        "unit_steps_mv": np.mean([1e3 * dac.unit_steps for dac in draws], axis=0),
        "unit_sigma_mv": np.std([1e3 * dac.unit_steps for dac in draws], axis=0, ddof=1),
        "correlation": np.corrcoef([[1e3 * dac.offset_at_32] + list(1e3 * dac.unit_steps) for dac in draws],
                                   rowvar=False),
        "half_step_mv": -1e3 * OffsetDac.from_offsets(measured["dac"]).half_step,
        "comparator_sigma_mv": np.std(TRIPS_MV, ddof=1),
        "decision_noise_mv": decision_noise_mv,
        "down_error_mv": DOWN_MV,
        "up_error_mv": UP_MV,
    }
    return offset_yield.yield_figures(params, draws=1000, seed=1), params


def test_every_figure_is_given(synthetic):
    _, figures, _, _ = synthetic
    assert bench.checked(figures, bench.LANE_FIGURES + bench.TRIM_FIGURES) is figures


def test_bandwidth_figures(synthetic):
    _, figures, _, _ = synthetic
    fine = np.logspace(7, 11, 20001)
    expected = bandwidth_hz(fine, product(fine)) / 1e9
    assert figures["bw_ghz"] == pytest.approx(expected, rel=1e-3)
    assert figures["lane_bw_ghz"] == pytest.approx(20.0)
    assert figures["bw_error_pct"] == pytest.approx(100 * abs(expected / 20.0 - 1), rel=1e-2)
    for stage in bench.STAGES:
        assert 0 <= figures[f"{stage}_fit_error_pct"] < 1e-3


def test_fit_error_figures_read_the_fits(synthetic):
    measured, _, _, _ = synthetic
    rippled = dict(measured)
    frequency, (response,) = measured["gain"]
    response = response * (1 + 0.004 * np.sin(4 * np.pi * np.log10(frequency)))
    rippled["gain"] = frequency, [response]
    figures, _, _ = bench.build_lane(rippled)
    _, error = fit_stage(frequency, response, "gain")
    assert figures["gain_fit_error_pct"] == pytest.approx(100 * error)
    assert 0.2 < figures["gain_fit_error_pct"] <= 1.0
    assert figures["input_fit_error_pct"] < 1e-3


def test_transimpedance_and_noise_figures(synthetic):
    _, figures, _, _ = synthetic
    zt = abs(product(np.array([1e8]))[0])
    assert figures["zt_dbohm"] == pytest.approx(20 * math.log10(zt), abs=0.01)
    assert figures["output_noise_mv"] == pytest.approx(1e3 * NOISE_DENSITY * math.sqrt(15e9 - 1e6), rel=1e-3)
    assert figures["eye_noise_mv"] == pytest.approx(1e3 * NOISE_DENSITY * math.sqrt(100e9 - 1e6), rel=1e-3)
    assert figures["noise_ua"] == pytest.approx(1e6 * NOISE_DENSITY * math.sqrt(15e9 - 1e6) / zt, rel=1e-3)


def test_eye_takes_the_noise_to_100_ghz(synthetic):
    from model import eye
    _, figures, curves, _ = synthetic
    assert float(curves["noise_rms_v"]) == pytest.approx(1e-3 * figures["eye_noise_mv"])
    noisy = eye.eye_figures(curves["time"], curves["pulse"], float(curves["noise_rms_v"]), beyond=curves["beyond"])
    for name in ("eye_ui_1e12", "eye_height_mv_1e12", "eye_ui_noiseless"):
        assert figures[name] == pytest.approx(noisy[name])

    # the 15 GHz noise would leave a taller eye
    narrow = eye.eye_figures(curves["time"], curves["pulse"], 1e-3 * figures["output_noise_mv"],
                             beyond=curves["beyond"])
    assert narrow["eye_height_mv_1e12"] > figures["eye_height_mv_1e12"] + 5.0

    # a pulse of 356 Ohm times 200 uA through poles near 30 GHz opens most of a UI and most of 71 mV
    assert 0.5 < figures["eye_ui_noiseless"] <= 1.0
    assert 0.3 * 71.25 < figures["eye_height_mv_1e12"] < 71.25 - 2 * 7.03 * figures["eye_noise_mv"]


def test_dac_figures(synthetic):
    _, figures, _, _ = synthetic
    lsb = 8e-3 * 43.3 / 43
    assert figures["lsb_mv"] == pytest.approx(1e3 * lsb)
    assert figures["half_step_lsb"] == pytest.approx(-0.45 * 8e-3 / lsb)
    assert figures["unit_error_lsb"] == pytest.approx(6.3 * 8e-3 / lsb - 6)
    assert figures["largest_gap_lsb"] == pytest.approx(8e-3 / lsb, rel=1e-6)
    assert figures["dac_draws"] == 20 and figures["dac_draws_failed"] == 2


def test_draw_figures(synthetic):
    measured, figures, _, _ = synthetic
    results, params = expected_yield(measured, figures["decision_noise_mv"])
    assert figures["untrimmed_mean_mv"] == pytest.approx(params["offset_mean_mv"])
    assert figures["untrimmed_sigma_mv"] == pytest.approx(params["offset_sigma_mv"])
    assert 10 < figures["untrimmed_sigma_mv"] < 30
    lsb_mv = 1e3 * 8e-3 * 43.3 / 43
    assert figures["unit_sigma_lsb"] == pytest.approx(max(params["unit_sigma_mv"]) / lsb_mv)
    assert figures["comparator_sigma_mv"] == pytest.approx(np.std(TRIPS_MV, ddof=1))


def test_comparator_noise_figures(synthetic):
    _, figures, _, _ = synthetic
    # white noise integrated over 0.5 ns is S / (2 T), referred to the input by the response's gain of 2
    own = COMPARATOR_NOISE / 2.0 / math.sqrt(2 * INTEGRATION_S)
    both = math.sqrt(COMPARATOR_NOISE ** 2 + (2.0 * NOISE_DENSITY) ** 2) / 2.0 / math.sqrt(2 * INTEGRATION_S)
    # the sweep stops at 100 GHz, which leaves out about 2 % of the white noise's variance
    assert figures["comparator_noise_mv"] == pytest.approx(1e3 * own, rel=0.02)
    assert figures["decision_noise_mv"] == pytest.approx(1e3 * both, rel=0.02)


def test_yield_figures(synthetic):
    measured, figures, _, _ = synthetic
    results, _ = expected_yield(measured, figures["decision_noise_mv"])
    assert figures["strobe_error_mv"] == pytest.approx(3.0)
    for name in ("offset_yield_pct", "residual_p999_mv", "untrimmed_p999_mv", "settling_cost_mv",
                 "comparator_noise_cost_mv", "comparator_offset_cost_mv", "dac_spread_cost_mv"):
        assert figures[name] == pytest.approx(results[name], rel=1e-2, abs=0.05), name


def test_too_few_dac_draws_stop_the_bench(synthetic):
    measured, _, _, _ = synthetic
    short = dict(measured, dac_draws=measured["dac_draws"][:19])
    with pytest.raises(ValueError, match="only 19 .* seed 9: no operating point"):
        bench.build_trim(short)


def test_a_stage_outside_its_tolerance_stops_the_bench(synthetic):
    measured, _, _, _ = synthetic
    frequency, (response,) = measured["input"]
    rippled = dict(measured, input=(frequency, [response * (1 + 0.05 * np.sin(8 * np.pi * np.log10(frequency)))]))
    with pytest.raises(ValueError, match="input stage's fit misses"):
        bench.build_lane(rippled)


def test_missing_or_unfinite_figure_fails(synthetic):
    _, figures, _, _ = synthetic
    short = dict(figures)
    del short["eye_height_mv_1e12"]
    with pytest.raises(ValueError, match="eye_height_mv_1e12"):
        bench.checked(short, bench.LANE_FIGURES)
    with pytest.raises(ValueError, match="bw_error_pct"):
        bench.checked(dict(figures, bw_error_pct=float("nan")), bench.LANE_FIGURES)
    with pytest.raises(ValueError, match="offset_yield_pct"):
        bench.checked(dict(figures, offset_yield_pct=float("inf")), bench.TRIM_FIGURES)


def test_notes_say_the_comparator_noise_is_an_estimate(synthetic):
    _, _, _, notes = synthetic
    assert any("estimate from .noise" in note for note in notes)
    assert sum("left out" in note for note in notes) == 2
