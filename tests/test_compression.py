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


def test_deviation_in_both_orders():
    assert compression.deviation_pct([0.357, 0.408, 0.481]) == pytest.approx(
        [(v / 0.41533333 - 1) * 100 for v in (0.357, 0.408, 0.481)], abs=1e-4)
    assert compression.deviation_pct([0.481, 0.408, 0.357])[0] == pytest.approx((0.481 / 0.41533333 - 1) * 100, abs=1e-4)
    with pytest.raises(ValueError):
        compression.deviation_pct([1.0])
    with pytest.raises(ValueError):
        compression.deviation_pct([1.0, np.nan, 1.0])
    with pytest.raises(ValueError):
        compression.deviation_pct([-1.0, 0.5, 0.2])


def test_phase_against_a_reference_in_both_orders():
    q1 = 0.36 * np.exp(1j * np.radians(10.0))
    lagging = [q1, 0.41 * np.exp(1j * np.radians(-37.0)), 0.48 * np.exp(1j * np.radians(-38.0))]
    assert compression.phase_against_deg(lagging, q1) == pytest.approx([0.0, -47.0, -48.0])
    leading = [0.41 * np.exp(1j * np.radians(57.0)), q1]
    assert compression.phase_against_deg(leading, q1) == pytest.approx([47.0, 0.0])
    assert compression.phase_against_deg([np.exp(1j * np.radians(-170.0))], np.exp(1j * np.radians(170.0))) == pytest.approx([20.0])
    with pytest.raises(ValueError):
        compression.phase_against_deg([1.0, 0.0], 1.0)


def test_phase_at_level_unwraps_across_levels():
    pin = np.array([-10.0, -8.0])
    phase = np.array([[0.0, 170.0], [0.0, -170.0]])
    assert compression.phase_at_level(pin, phase, -9.0) == pytest.approx([0.0, 180.0]) or \
        compression.phase_at_level(pin, phase, -9.0) == pytest.approx([0.0, -180.0])
    assert compression.phase_at_level(pin, phase, -8.5)[1] == pytest.approx(-175.0)


def test_phase_spread_takes_every_pair():
    assert compression.phase_spread_deg([0.0, -47.0, -48.0]) == pytest.approx(48.0)
    assert compression.phase_spread_deg([0.0, 8.0, -8.0]) == pytest.approx(16.0)
    assert compression.phase_spread_deg([0.0, 175.0, -175.0]) == pytest.approx(175.0)
    with pytest.raises(ValueError):
        compression.phase_spread_deg([3.0])
