import numpy as np
import pytest

from measure import compression


def bent_curve():
    pin = np.arange(-20.0, 2.0, 0.5)
    gain = np.where(pin < -10.0, 20.0, 20.0 - (pin + 10.0))
    return pin, gain


def test_p1db_on_a_bent_curve():
    pin, gain = bent_curve()
    assert compression.p1db_input(pin, gain) == pytest.approx(-9.0, abs=1e-9)


def test_p1db_interpolates_between_levels():
    pin = np.array([-20.0, -12.0, -8.0, -4.0])
    gain = np.array([20.0, 20.0, 19.5, 18.5])
    assert compression.p1db_input(pin, gain) == pytest.approx(-6.0, abs=1e-9)
    gain = np.array([20.0, 20.0, 19.0, 18.0])
    assert compression.p1db_input(pin, gain) == pytest.approx(-8.0, abs=1e-9)


def test_expansion_before_compression():
    pin = np.array([-20.0, -15.0, -10.0, -5.0, 0.0])
    gain = np.array([20.0, 20.5, 20.2, 19.4, 18.0])
    assert compression.p1db_input(pin, gain) == pytest.approx(-5.0 + 5.0 * 0.4 / 1.4, abs=1e-9)


def test_no_compression_fails():
    with pytest.raises(ValueError):
        compression.p1db_input([-20.0, -10.0, 0.0], [20.0, 19.8, 19.5])


def test_gain_curve_needs_rising_levels():
    with pytest.raises(ValueError):
        compression.gain_curve([-10.0, -12.0, -8.0], [5.0, 4.0, 6.0])


def test_spread_in_both_orders():
    assert compression.spread_pct([1.0, 1.2, 1.1]) == pytest.approx(100 * 0.1 / 1.1)
    assert compression.spread_pct([1.2, 1.1, 1.0]) == pytest.approx(100 * 0.1 / 1.1)
    assert compression.spread_pct([1.0, 1.0, 1.6]) == pytest.approx(100 * 0.4 / 1.2)


def test_vce_max_takes_the_interpolated_level():
    pin = np.array([-10.0, -8.0, -6.0, -4.0])
    peaks = np.array([[1.0, 1.1], [1.2, 1.3], [1.4, 1.5], [1.9, 1.6]])
    assert compression.vce_max(pin, peaks, -7.0) == pytest.approx(1.4)
    assert compression.vce_max(pin, peaks[:, ::-1], -7.0) == pytest.approx(1.4)
    assert compression.vce_max(pin, peaks, -5.0) == pytest.approx(1.65)


def test_vce_max_ignores_levels_past_p1db():
    pin = np.array([-10.0, -8.0, -6.0])
    peaks = np.array([[1.0], [1.2], [2.5]])
    assert compression.vce_max(pin, peaks, -8.0) == pytest.approx(1.2)


def test_at_level_outside_sweep_fails():
    with pytest.raises(ValueError):
        compression.at_level([-10.0, -8.0], [1.0, 2.0], -7.0)


def test_pae():
    assert compression.pae_pct(10.0, 0.0, 0.09) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        compression.pae_pct(10.0, 0.0, 0.0)
