import numpy as np
import pytest

from measure import rf

CASES = __file__.rsplit("/", 1)[0] + "/cases"


def sine(amplitude, degrees, cycles=30, points=200):
    time = np.linspace(0, cycles / rf.CARRIER_HZ, cycles * points + 1)
    return time, amplitude * np.cos(2 * np.pi * rf.CARRIER_HZ * time + np.radians(degrees))


def test_phasor_amplitude_and_phase():
    time, value = sine(0.3, 30.0)
    start, stop = rf.cycle_window(time, 24)
    result = rf.phasor(time, value + 0.7, start, stop)
    assert abs(result) == pytest.approx(0.3, rel=1e-3)
    assert np.degrees(np.angle(result)) == pytest.approx(30.0, abs=0.1)


def test_phasor_sign_of_phase():
    time, value = sine(0.3, -45.0)
    start, stop = rf.cycle_window(time, 24)
    assert np.degrees(np.angle(rf.phasor(time, value, start, stop))) == pytest.approx(-45.0, abs=0.1)


def test_phasor_rejects_part_cycle():
    time, value = sine(0.3, 0.0)
    with pytest.raises(ValueError):
        rf.phasor(time, value, 0.0, 10.5 / rf.CARRIER_HZ)


def test_window_longer_than_record():
    time, _ = sine(0.3, 0.0, cycles=10)
    with pytest.raises(ValueError):
        rf.cycle_window(time, 24)


def test_power_units():
    assert rf.dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert rf.available_dbm(2.0) == pytest.approx(10.0, abs=1e-9)
    assert rf.available_dbm(1.0) == pytest.approx(rf.dbm(1.0) - 6.0206, abs=1e-3)


def test_zero_power_fails():
    with pytest.raises(ValueError):
        rf.dbm(0.0)


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="unreadable"):
        rf.load_columns(f"{CASES}/level_garbled.txt", ["time", "vce_q2"])


def test_missing_column_fails():
    with pytest.raises(ValueError, match="no column"):
        rf.load_columns(f"{CASES}/level_no_stack.txt", ["time", "vce_q3"])


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text(" time v\n")
    with pytest.raises(ValueError, match="no data"):
        rf.load_columns(str(path), ["time"])


def test_phasor_at_the_bench_time_step():
    time = np.arange(0, 3e-9, 1e-12)
    value = 0.5 * np.cos(2 * np.pi * rf.CARRIER_HZ * time - 0.3)
    start, stop = rf.cycle_window(time, 24)
    result = rf.phasor(time, value, start, stop)
    assert abs(result) == pytest.approx(0.5, rel=2e-4)
    assert np.angle(result) == pytest.approx(-0.3, abs=1e-3)
    assert rf.average(time, value + 0.2, start, stop) == pytest.approx(0.2, abs=1e-4)
