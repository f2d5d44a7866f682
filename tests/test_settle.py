import numpy as np
import pytest

from measure import settle


def test_exponential_rise():
    time = np.linspace(0, 500e-9, 50001)
    edge, tau = 20e-9, 10e-9
    value = np.where(time < edge, 0.0, 1.0 - np.exp(-(time - edge) / tau))
    assert settle.settling_time(time, value, edge, 1.0) == pytest.approx(tau * np.log(20), rel=1e-3)


def test_overshoot_counts_until_it_stays_inside():
    time = np.linspace(0, 500e-9, 50001)
    edge = 0.0
    value = 1.0 + 0.2 * np.exp(-time / 20e-9)
    assert settle.settling_time(time, value, edge, 1.0) == pytest.approx(20e-9 * np.log(4), rel=1e-3)


def test_falling_value():
    time = np.linspace(0, 500e-9, 50001)
    value = 2.0 + 2.0 * np.exp(-time / 10e-9)
    assert settle.settling_time(time, value, 0.0, 2.0) == pytest.approx(10e-9 * np.log(20), rel=1e-3)


def test_not_settled_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        settle.settling_time(time, np.sin(time * 1e9) + 2.0, 0.0, 1.0)


def test_edges():
    time = np.linspace(0, 10, 1001)
    value = np.interp(time, [0, 2, 3, 6, 7, 10], [0, 0, 1, 1, 0, 0])
    assert settle.edge_time(time, value, 0.5) == pytest.approx(2.5)
    assert settle.edge_time(time, value, 0.5, rising=False) == pytest.approx(6.5)


def test_moved_in_both_directions():
    assert settle.moved_pct(0.19, 0.19 * 1.004) == pytest.approx(0.4)
    assert settle.moved_pct(0.19 * 1.004, 0.19) == pytest.approx(0.4 / 1.004)
    with pytest.raises(ValueError):
        settle.moved_pct(0.0, 0.1)
