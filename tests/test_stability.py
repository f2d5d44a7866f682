import numpy as np
import pytest

from measure import stability


def test_rollett_known_value():
    s = np.array([[[0.0, 0.1], [2.0, 0.0]]])
    k, delta = stability.rollett(s)
    assert k[0] == pytest.approx(2.6)
    assert delta[0] == pytest.approx(0.2)
    k_swapped, _ = stability.rollett(s[:, ::-1, ::-1])
    assert k_swapped[0] == pytest.approx(2.6)


def test_rollett_flags_a_reflective_port():
    s = np.array([[[1.1, 0.1], [2.0, 0.2]]])
    k, _ = stability.rollett(s)
    assert k[0] < 1


def test_rollett_shape_fails():
    with pytest.raises(ValueError):
        stability.rollett(np.zeros((3, 2)))


def probe_runs(gain, z_load, z_source):
    """Break-point answers of a loop whose driver is -gain*v_b behind z_source."""
    g = 1 / z_load
    y = 1 / z_source
    d = g + (1 + gain) * y
    vb_voltage = y / d
    iv_voltage = g * vb_voltage
    vb_current = 1 / d
    iv_current = -(1 + gain) * y * vb_current
    return vb_voltage, iv_voltage, vb_current, iv_current


def test_loop_gain_recovers_a_loaded_loop():
    gain, z_load, z_source = 40.0 * np.exp(-0.5j), 1500.0 + 200j, 300.0
    loop = stability.loop_gain(*probe_runs(gain, z_load, z_source))
    assert loop == pytest.approx(gain * z_load / (z_load + z_source))


def test_margins_of_two_poles():
    frequency = np.logspace(3, 10, 2000)
    loop = 1000 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e8))
    ugf, margin = stability.margins(frequency, loop)
    exact = np.abs(1000 / ((1 + 1j * ugf / 1e4) * (1 + 1j * ugf / 1e8)))
    assert exact == pytest.approx(1.0, rel=1e-3)
    assert ugf == pytest.approx(1e7, rel=0.02)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(ugf / 1e4) + np.arctan(ugf / 1e8)), abs=0.2)


def test_margins_reject_positive_feedback():
    frequency = np.logspace(3, 10, 200)
    with pytest.raises(ValueError, match="positive feedback"):
        stability.margins(frequency, -100 / (1 + 1j * frequency / 1e5))


def test_margins_need_gain():
    frequency = np.logspace(3, 10, 200)
    with pytest.raises(ValueError):
        stability.margins(frequency, 0.5 / (1 + 1j * frequency / 1e5))
