import numpy as np
import pytest

from measure import eye as measure

PERIOD = 40e-12


def nrz(bits, start, delay, low, high, rise=10e-12, late_rise=0.0, early_fall=0.0, step=0.5e-12):
    """Piecewise-linear NRZ with each rising edge late and each falling edge early by the given times."""
    corners_t, corners_v = [0.0], [low if bits[0] == 0 else high]
    level = corners_v[0]
    for index, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            edge = start + delay + index * PERIOD + (late_rise if target == high else -early_fall)
            corners_t += [edge, edge + rise]
            corners_v += [level, target]
            level = target
    end = start + delay + (len(bits) + 6) * PERIOD
    corners_t.append(end)
    corners_v.append(level)
    time = np.arange(0, end, step)
    return time, np.interp(time, corners_t, corners_v)


def write(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_clean_eye_known_delay_and_threshold():
    bits = measure.prbs7(127)
    time, value = nrz(bits, 1e-9, 23e-12, 0.0, 0.1)
    errors, width, delay, threshold = measure.eye(time, value, bits, 1e-9, PERIOD, np.linspace(0, 160e-12, 161))
    assert errors == 0
    assert delay == pytest.approx(28e-12, abs=0.5e-12)  # eye centre: edge start 23 ps, 10 ps ramp, half a UI
    assert threshold == pytest.approx(0.05, abs=1e-6)
    assert width == pytest.approx(1.0, abs=0.01)


def test_edge_spread_narrows_the_eye():
    bits = measure.prbs7(127)
    time, value = nrz(bits, 1e-9, 23e-12, 0.0, 0.1, late_rise=6e-12, early_fall=2e-12)
    errors, width, _, _ = measure.eye(time, value, bits, 1e-9, PERIOD, np.linspace(0, 160e-12, 161))
    assert errors == 0
    assert width == pytest.approx((40 - 8) / 40, abs=0.011)


def test_one_sided_signal_is_sliced_halfway():
    bits = measure.prbs7(127)
    time, value = nrz(bits, 1e-9, 10e-12, 0.002, 0.012)  # a zero at +2 mV reads as a one if sliced at 0 V
    errors, width, _, threshold = measure.eye(time, value, bits, 1e-9, PERIOD, np.linspace(0, 160e-12, 161))
    assert threshold == pytest.approx(0.007, abs=1e-6)
    assert errors == 0
    assert width > 0.9


def test_inverted_signal_fails():
    bits = measure.prbs7(127)
    time, value = nrz(bits, 1e-9, 10e-12, 0.1, 0.0)
    with pytest.raises(measure.MeasureError, match="not above"):
        measure.eye(time, value, bits, 1e-9, PERIOD, np.linspace(0, 160e-12, 161))


def test_closed_eye_counts_errors():
    bits = measure.prbs7(127)
    sent = list(bits)
    for index in (40, 41, 90):
        sent[index] = 1 - sent[index]
    time, value = nrz(sent, 1e-9, 10e-12, 0.0, 0.1)
    errors, width, _, _ = measure.eye(time, value, bits, 1e-9, PERIOD, np.linspace(0, 160e-12, 161))
    assert errors == 3
    assert width == 0.0


def test_wake_takes_the_later_of_ready_and_settling():
    time = np.linspace(0, 200e-9, 20001)
    ready = np.where(time > 104e-9, 1.2, 0.0)
    late = np.where(time < 110e-9, 0.03, 0.004)
    early = np.where(time < 90e-9, 0.03, 0.004)
    assert measure.wake(time, late, ready, 2e-9, 150e-9, 0.012, 1.2) == pytest.approx(108e-9, abs=0.02e-9)
    assert measure.wake(time, early, ready, 2e-9, 150e-9, 0.012, 1.2) == pytest.approx(102e-9, abs=0.02e-9)


def test_wake_fails_when_the_trim_is_wrong():
    time = np.linspace(0, 200e-9, 20001)
    ready = np.where(time > 104e-9, 1.2, 0.0)
    stuck = np.full_like(time, -0.015)
    with pytest.raises(measure.MeasureError, match="still"):
        measure.wake(time, stuck, ready, 2e-9, 150e-9, 0.012, 1.2)
    with pytest.raises(measure.MeasureError, match="never rose"):
        measure.wake(time, stuck, np.zeros_like(time), 2e-9, 150e-9, 0.012, 1.2)


def test_main_reads_a_bench_file(tmp_path, capsys):
    bits = measure.prbs7(127)
    time, value = nrz(bits, 120e-9, 15e-12, -0.002, 0.06)
    value = np.where(time < 120e-9, 0.001, value)
    ready = np.where(time > 100e-9, 1.2, 0.0)
    write(tmp_path / "system.txt", time[::2], value[::2], ready[::2])
    code = measure.main([str(tmp_path / "system.txt"), "--bits", "127", "--start", "120e-9", "--period", "40e-12",
                         "--enable", "1e-9", "--dark-end", "119e-9"])
    printed = capsys.readouterr().out
    assert code == 0
    assert "bit_errors = 0" in printed
    assert "wake_ns = 99.0" in printed


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n", "0 0 0 0\n" * 5 + "x y z w\n" * 20, "0 nan 0 1\n" * 30])
def test_missing_or_garbled_files_fail(tmp_path, text, capsys):
    path = tmp_path / "system.txt"
    path.write_text(text)
    assert measure.main([str(path), "--bits", "127", "--start", "0", "--period", "40e-12", "--enable", "0", "--dark-end", "1e-9"]) == 1
    assert "error:" in capsys.readouterr().err
    assert measure.main([str(tmp_path / "absent.txt"), "--bits", "127", "--start", "0", "--period", "40e-12",
                         "--enable", "0", "--dark-end", "1e-9"]) == 1
