import numpy as np
import pytest

from model.dac import OffsetDac
from model.lane import Lane
from model.stages import Stage, bandwidth_hz, cascade, fit_rational, fit_stage

FREQUENCY = np.logspace(7, 11, 801)


def poles_response(frequency, *poles_hz):
    value = np.ones(len(frequency), dtype=complex)
    for pole in poles_hz:
        value /= 1 + 1j * frequency / pole
    return value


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


# rational fit

def test_fit_recovers_two_poles():
    known = Stage("known", -250.0, [-2 * np.pi * 12e9, -2 * np.pi * 40e9])
    fitted = fit_rational(FREQUENCY, known.response(FREQUENCY), poles=2, zeros=0)
    assert fitted.gain.real == pytest.approx(-250.0, rel=1e-6)
    assert np.sort(fitted.pole_frequencies_hz()) == pytest.approx([12e9, 40e9], rel=1e-6)


def test_fit_recovers_complex_poles_and_zero():
    pair = 2 * np.pi * 20e9 * np.exp(1j * np.array([0.75, -0.75]) * np.pi)
    known = Stage("known", 3.0, pair, [-2 * np.pi * 50e9])
    fitted, error = fit_stage(FREQUENCY, known.response(FREQUENCY), "known")
    assert error < 1e-6
    assert fitted.response(FREQUENCY) == pytest.approx(known.response(FREQUENCY), rel=1e-6)


# cascade

def test_cascade_is_the_product():
    first = Stage("first", -270.0, [-2 * np.pi * 26e9, -2 * np.pi * 70e9], [-2 * np.pi * 90e9])
    second = Stage("second", -1.5, [-2 * np.pi * 16e9])
    third = Stage("third", 0.99, [-2 * np.pi * 12e9, -2 * np.pi * 90e9], [-2 * np.pi * 30e9])
    product = first.response(FREQUENCY) * second.response(FREQUENCY) * third.response(FREQUENCY)
    assert cascade([first, second, third]).response(FREQUENCY) == pytest.approx(product, rel=1e-12)
    lane = Lane(first, second, third)
    assert lane.transimpedance(FREQUENCY) == pytest.approx(product, rel=1e-12)


def test_pulse_response_area():
    stage = Stage("pole", 500.0, [-2 * np.pi * 20e9])
    lane = Lane(stage, Stage("unit", 1.0, []), Stage("unit", 1.0, []))
    time, pulse = lane.pulse_response(ui=40e-12, amplitude=200e-6, step=1e-12)
    assert np.sum(pulse) * 1e-12 == pytest.approx(500.0 * 200e-6 * 40e-12, rel=1e-3)
    assert time[1] - time[0] == pytest.approx(1e-12)


# dac

def test_dac_unit_errors():
    # bit 5 is 0.63 LSB heavy and bit 2 weighs 4, so the mean step is 1.01
    offsets = {0: -32.0, 31: -1.63, 32: 0.0, 63: 31.0, "half": -0.505}
    offsets.update({32 + (1 << bit): float(1 << bit) for bit in range(5)})
    dac = OffsetDac.from_offsets(offsets)
    assert dac.unit_steps[5] == pytest.approx(32.63)
    assert dac.lsb == pytest.approx(63.63 / 63)
    assert dac.largest_unit_error_lsb() == pytest.approx(32.63 / (63.63 / 63) - 32)
    assert dac.half_step / dac.lsb == pytest.approx(-0.5)

    # a heavy bit 2 is caught and no other
    offsets[36] = 8.0
    errors = OffsetDac.from_offsets(offsets).unit_errors_lsb()
    assert np.argmax(np.abs(errors)) == 2


def test_dac_needs_every_code():
    with pytest.raises(ValueError):
        OffsetDac.from_offsets({0: 0.0, 63: 63.0, "half": -0.5})


# mismatch header

def test_mismatch_header(tmp_path):
    from model.bench import SimulationFailed, mismatch_header
    lines = [f".lib /kit/models/corner{part}.lib {section}" for part, section in
             [("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("HBT", "hbt_typ"),
              ("DIO", "dio_tt")]]
    header = tmp_path / "header.spice"
    header.write_text("* tt\n" + "\n".join(lines) + "\n.option seed=1 method=gear\n.temp 27\n")
    text = mismatch_header({"SIGNOFF_HEADER": str(header)}, tmp_path, 3).read_text()
    assert text.count("_mismatch") == 5 and "dio_tt_mismatch" not in text
    assert ".option seed=3 method=gear" in text
    header.write_text("* tt\n.option seed=1\n")
    with pytest.raises(SimulationFailed):
        mismatch_header({"SIGNOFF_HEADER": str(header)}, tmp_path, 2)
